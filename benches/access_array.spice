* row 0 at 1 and the rest at 0, written by tools/write_stimulus.py; do not edit
.ic v(xdut.xcore.xcol0.xcell0.q) = {vdd} v(xdut.xcore.xcol0.xcell0.qb) = 0
.ic v(xdut.xcore.xcol0.xcell1.q) = 0 v(xdut.xcore.xcol0.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell2.q) = 0 v(xdut.xcore.xcol0.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell3.q) = 0 v(xdut.xcore.xcol0.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell4.q) = 0 v(xdut.xcore.xcol0.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell5.q) = 0 v(xdut.xcore.xcol0.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell6.q) = 0 v(xdut.xcore.xcol0.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell7.q) = 0 v(xdut.xcore.xcol0.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell8.q) = 0 v(xdut.xcore.xcol0.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell9.q) = 0 v(xdut.xcore.xcol0.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell10.q) = 0 v(xdut.xcore.xcol0.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell11.q) = 0 v(xdut.xcore.xcol0.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell12.q) = 0 v(xdut.xcore.xcol0.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell13.q) = 0 v(xdut.xcore.xcol0.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell14.q) = 0 v(xdut.xcore.xcol0.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol0.xcell15.q) = 0 v(xdut.xcore.xcol0.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell0.q) = {vdd} v(xdut.xcore.xcol1.xcell0.qb) = 0
.ic v(xdut.xcore.xcol1.xcell1.q) = 0 v(xdut.xcore.xcol1.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell2.q) = 0 v(xdut.xcore.xcol1.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell3.q) = 0 v(xdut.xcore.xcol1.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell4.q) = 0 v(xdut.xcore.xcol1.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell5.q) = 0 v(xdut.xcore.xcol1.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell6.q) = 0 v(xdut.xcore.xcol1.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell7.q) = 0 v(xdut.xcore.xcol1.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell8.q) = 0 v(xdut.xcore.xcol1.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell9.q) = 0 v(xdut.xcore.xcol1.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell10.q) = 0 v(xdut.xcore.xcol1.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell11.q) = 0 v(xdut.xcore.xcol1.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell12.q) = 0 v(xdut.xcore.xcol1.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell13.q) = 0 v(xdut.xcore.xcol1.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell14.q) = 0 v(xdut.xcore.xcol1.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol1.xcell15.q) = 0 v(xdut.xcore.xcol1.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell0.q) = {vdd} v(xdut.xcore.xcol2.xcell0.qb) = 0
.ic v(xdut.xcore.xcol2.xcell1.q) = 0 v(xdut.xcore.xcol2.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell2.q) = 0 v(xdut.xcore.xcol2.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell3.q) = 0 v(xdut.xcore.xcol2.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell4.q) = 0 v(xdut.xcore.xcol2.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell5.q) = 0 v(xdut.xcore.xcol2.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell6.q) = 0 v(xdut.xcore.xcol2.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell7.q) = 0 v(xdut.xcore.xcol2.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell8.q) = 0 v(xdut.xcore.xcol2.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell9.q) = 0 v(xdut.xcore.xcol2.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell10.q) = 0 v(xdut.xcore.xcol2.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell11.q) = 0 v(xdut.xcore.xcol2.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell12.q) = 0 v(xdut.xcore.xcol2.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell13.q) = 0 v(xdut.xcore.xcol2.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell14.q) = 0 v(xdut.xcore.xcol2.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol2.xcell15.q) = 0 v(xdut.xcore.xcol2.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell0.q) = {vdd} v(xdut.xcore.xcol3.xcell0.qb) = 0
.ic v(xdut.xcore.xcol3.xcell1.q) = 0 v(xdut.xcore.xcol3.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell2.q) = 0 v(xdut.xcore.xcol3.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell3.q) = 0 v(xdut.xcore.xcol3.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell4.q) = 0 v(xdut.xcore.xcol3.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell5.q) = 0 v(xdut.xcore.xcol3.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell6.q) = 0 v(xdut.xcore.xcol3.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell7.q) = 0 v(xdut.xcore.xcol3.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell8.q) = 0 v(xdut.xcore.xcol3.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell9.q) = 0 v(xdut.xcore.xcol3.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell10.q) = 0 v(xdut.xcore.xcol3.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell11.q) = 0 v(xdut.xcore.xcol3.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell12.q) = 0 v(xdut.xcore.xcol3.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell13.q) = 0 v(xdut.xcore.xcol3.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell14.q) = 0 v(xdut.xcore.xcol3.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol3.xcell15.q) = 0 v(xdut.xcore.xcol3.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell0.q) = {vdd} v(xdut.xcore.xcol4.xcell0.qb) = 0
.ic v(xdut.xcore.xcol4.xcell1.q) = 0 v(xdut.xcore.xcol4.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell2.q) = 0 v(xdut.xcore.xcol4.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell3.q) = 0 v(xdut.xcore.xcol4.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell4.q) = 0 v(xdut.xcore.xcol4.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell5.q) = 0 v(xdut.xcore.xcol4.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell6.q) = 0 v(xdut.xcore.xcol4.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell7.q) = 0 v(xdut.xcore.xcol4.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell8.q) = 0 v(xdut.xcore.xcol4.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell9.q) = 0 v(xdut.xcore.xcol4.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell10.q) = 0 v(xdut.xcore.xcol4.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell11.q) = 0 v(xdut.xcore.xcol4.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell12.q) = 0 v(xdut.xcore.xcol4.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell13.q) = 0 v(xdut.xcore.xcol4.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell14.q) = 0 v(xdut.xcore.xcol4.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol4.xcell15.q) = 0 v(xdut.xcore.xcol4.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell0.q) = {vdd} v(xdut.xcore.xcol5.xcell0.qb) = 0
.ic v(xdut.xcore.xcol5.xcell1.q) = 0 v(xdut.xcore.xcol5.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell2.q) = 0 v(xdut.xcore.xcol5.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell3.q) = 0 v(xdut.xcore.xcol5.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell4.q) = 0 v(xdut.xcore.xcol5.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell5.q) = 0 v(xdut.xcore.xcol5.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell6.q) = 0 v(xdut.xcore.xcol5.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell7.q) = 0 v(xdut.xcore.xcol5.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell8.q) = 0 v(xdut.xcore.xcol5.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell9.q) = 0 v(xdut.xcore.xcol5.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell10.q) = 0 v(xdut.xcore.xcol5.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell11.q) = 0 v(xdut.xcore.xcol5.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell12.q) = 0 v(xdut.xcore.xcol5.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell13.q) = 0 v(xdut.xcore.xcol5.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell14.q) = 0 v(xdut.xcore.xcol5.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol5.xcell15.q) = 0 v(xdut.xcore.xcol5.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell0.q) = {vdd} v(xdut.xcore.xcol6.xcell0.qb) = 0
.ic v(xdut.xcore.xcol6.xcell1.q) = 0 v(xdut.xcore.xcol6.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell2.q) = 0 v(xdut.xcore.xcol6.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell3.q) = 0 v(xdut.xcore.xcol6.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell4.q) = 0 v(xdut.xcore.xcol6.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell5.q) = 0 v(xdut.xcore.xcol6.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell6.q) = 0 v(xdut.xcore.xcol6.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell7.q) = 0 v(xdut.xcore.xcol6.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell8.q) = 0 v(xdut.xcore.xcol6.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell9.q) = 0 v(xdut.xcore.xcol6.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell10.q) = 0 v(xdut.xcore.xcol6.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell11.q) = 0 v(xdut.xcore.xcol6.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell12.q) = 0 v(xdut.xcore.xcol6.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell13.q) = 0 v(xdut.xcore.xcol6.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell14.q) = 0 v(xdut.xcore.xcol6.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol6.xcell15.q) = 0 v(xdut.xcore.xcol6.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell0.q) = {vdd} v(xdut.xcore.xcol7.xcell0.qb) = 0
.ic v(xdut.xcore.xcol7.xcell1.q) = 0 v(xdut.xcore.xcol7.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell2.q) = 0 v(xdut.xcore.xcol7.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell3.q) = 0 v(xdut.xcore.xcol7.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell4.q) = 0 v(xdut.xcore.xcol7.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell5.q) = 0 v(xdut.xcore.xcol7.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell6.q) = 0 v(xdut.xcore.xcol7.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell7.q) = 0 v(xdut.xcore.xcol7.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell8.q) = 0 v(xdut.xcore.xcol7.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell9.q) = 0 v(xdut.xcore.xcol7.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell10.q) = 0 v(xdut.xcore.xcol7.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell11.q) = 0 v(xdut.xcore.xcol7.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell12.q) = 0 v(xdut.xcore.xcol7.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell13.q) = 0 v(xdut.xcore.xcol7.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell14.q) = 0 v(xdut.xcore.xcol7.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol7.xcell15.q) = 0 v(xdut.xcore.xcol7.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell0.q) = {vdd} v(xdut.xcore.xcol8.xcell0.qb) = 0
.ic v(xdut.xcore.xcol8.xcell1.q) = 0 v(xdut.xcore.xcol8.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell2.q) = 0 v(xdut.xcore.xcol8.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell3.q) = 0 v(xdut.xcore.xcol8.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell4.q) = 0 v(xdut.xcore.xcol8.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell5.q) = 0 v(xdut.xcore.xcol8.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell6.q) = 0 v(xdut.xcore.xcol8.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell7.q) = 0 v(xdut.xcore.xcol8.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell8.q) = 0 v(xdut.xcore.xcol8.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell9.q) = 0 v(xdut.xcore.xcol8.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell10.q) = 0 v(xdut.xcore.xcol8.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell11.q) = 0 v(xdut.xcore.xcol8.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell12.q) = 0 v(xdut.xcore.xcol8.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell13.q) = 0 v(xdut.xcore.xcol8.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell14.q) = 0 v(xdut.xcore.xcol8.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol8.xcell15.q) = 0 v(xdut.xcore.xcol8.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell0.q) = {vdd} v(xdut.xcore.xcol9.xcell0.qb) = 0
.ic v(xdut.xcore.xcol9.xcell1.q) = 0 v(xdut.xcore.xcol9.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell2.q) = 0 v(xdut.xcore.xcol9.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell3.q) = 0 v(xdut.xcore.xcol9.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell4.q) = 0 v(xdut.xcore.xcol9.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell5.q) = 0 v(xdut.xcore.xcol9.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell6.q) = 0 v(xdut.xcore.xcol9.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell7.q) = 0 v(xdut.xcore.xcol9.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell8.q) = 0 v(xdut.xcore.xcol9.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell9.q) = 0 v(xdut.xcore.xcol9.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell10.q) = 0 v(xdut.xcore.xcol9.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell11.q) = 0 v(xdut.xcore.xcol9.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell12.q) = 0 v(xdut.xcore.xcol9.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell13.q) = 0 v(xdut.xcore.xcol9.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell14.q) = 0 v(xdut.xcore.xcol9.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol9.xcell15.q) = 0 v(xdut.xcore.xcol9.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell0.q) = {vdd} v(xdut.xcore.xcol10.xcell0.qb) = 0
.ic v(xdut.xcore.xcol10.xcell1.q) = 0 v(xdut.xcore.xcol10.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell2.q) = 0 v(xdut.xcore.xcol10.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell3.q) = 0 v(xdut.xcore.xcol10.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell4.q) = 0 v(xdut.xcore.xcol10.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell5.q) = 0 v(xdut.xcore.xcol10.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell6.q) = 0 v(xdut.xcore.xcol10.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell7.q) = 0 v(xdut.xcore.xcol10.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell8.q) = 0 v(xdut.xcore.xcol10.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell9.q) = 0 v(xdut.xcore.xcol10.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell10.q) = 0 v(xdut.xcore.xcol10.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell11.q) = 0 v(xdut.xcore.xcol10.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell12.q) = 0 v(xdut.xcore.xcol10.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell13.q) = 0 v(xdut.xcore.xcol10.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell14.q) = 0 v(xdut.xcore.xcol10.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol10.xcell15.q) = 0 v(xdut.xcore.xcol10.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell0.q) = {vdd} v(xdut.xcore.xcol11.xcell0.qb) = 0
.ic v(xdut.xcore.xcol11.xcell1.q) = 0 v(xdut.xcore.xcol11.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell2.q) = 0 v(xdut.xcore.xcol11.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell3.q) = 0 v(xdut.xcore.xcol11.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell4.q) = 0 v(xdut.xcore.xcol11.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell5.q) = 0 v(xdut.xcore.xcol11.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell6.q) = 0 v(xdut.xcore.xcol11.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell7.q) = 0 v(xdut.xcore.xcol11.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell8.q) = 0 v(xdut.xcore.xcol11.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell9.q) = 0 v(xdut.xcore.xcol11.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell10.q) = 0 v(xdut.xcore.xcol11.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell11.q) = 0 v(xdut.xcore.xcol11.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell12.q) = 0 v(xdut.xcore.xcol11.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell13.q) = 0 v(xdut.xcore.xcol11.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell14.q) = 0 v(xdut.xcore.xcol11.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol11.xcell15.q) = 0 v(xdut.xcore.xcol11.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell0.q) = {vdd} v(xdut.xcore.xcol12.xcell0.qb) = 0
.ic v(xdut.xcore.xcol12.xcell1.q) = 0 v(xdut.xcore.xcol12.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell2.q) = 0 v(xdut.xcore.xcol12.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell3.q) = 0 v(xdut.xcore.xcol12.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell4.q) = 0 v(xdut.xcore.xcol12.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell5.q) = 0 v(xdut.xcore.xcol12.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell6.q) = 0 v(xdut.xcore.xcol12.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell7.q) = 0 v(xdut.xcore.xcol12.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell8.q) = 0 v(xdut.xcore.xcol12.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell9.q) = 0 v(xdut.xcore.xcol12.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell10.q) = 0 v(xdut.xcore.xcol12.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell11.q) = 0 v(xdut.xcore.xcol12.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell12.q) = 0 v(xdut.xcore.xcol12.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell13.q) = 0 v(xdut.xcore.xcol12.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell14.q) = 0 v(xdut.xcore.xcol12.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol12.xcell15.q) = 0 v(xdut.xcore.xcol12.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell0.q) = {vdd} v(xdut.xcore.xcol13.xcell0.qb) = 0
.ic v(xdut.xcore.xcol13.xcell1.q) = 0 v(xdut.xcore.xcol13.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell2.q) = 0 v(xdut.xcore.xcol13.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell3.q) = 0 v(xdut.xcore.xcol13.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell4.q) = 0 v(xdut.xcore.xcol13.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell5.q) = 0 v(xdut.xcore.xcol13.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell6.q) = 0 v(xdut.xcore.xcol13.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell7.q) = 0 v(xdut.xcore.xcol13.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell8.q) = 0 v(xdut.xcore.xcol13.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell9.q) = 0 v(xdut.xcore.xcol13.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell10.q) = 0 v(xdut.xcore.xcol13.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell11.q) = 0 v(xdut.xcore.xcol13.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell12.q) = 0 v(xdut.xcore.xcol13.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell13.q) = 0 v(xdut.xcore.xcol13.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell14.q) = 0 v(xdut.xcore.xcol13.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol13.xcell15.q) = 0 v(xdut.xcore.xcol13.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell0.q) = {vdd} v(xdut.xcore.xcol14.xcell0.qb) = 0
.ic v(xdut.xcore.xcol14.xcell1.q) = 0 v(xdut.xcore.xcol14.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell2.q) = 0 v(xdut.xcore.xcol14.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell3.q) = 0 v(xdut.xcore.xcol14.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell4.q) = 0 v(xdut.xcore.xcol14.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell5.q) = 0 v(xdut.xcore.xcol14.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell6.q) = 0 v(xdut.xcore.xcol14.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell7.q) = 0 v(xdut.xcore.xcol14.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell8.q) = 0 v(xdut.xcore.xcol14.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell9.q) = 0 v(xdut.xcore.xcol14.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell10.q) = 0 v(xdut.xcore.xcol14.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell11.q) = 0 v(xdut.xcore.xcol14.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell12.q) = 0 v(xdut.xcore.xcol14.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell13.q) = 0 v(xdut.xcore.xcol14.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell14.q) = 0 v(xdut.xcore.xcol14.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol14.xcell15.q) = 0 v(xdut.xcore.xcol14.xcell15.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell0.q) = {vdd} v(xdut.xcore.xcol15.xcell0.qb) = 0
.ic v(xdut.xcore.xcol15.xcell1.q) = 0 v(xdut.xcore.xcol15.xcell1.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell2.q) = 0 v(xdut.xcore.xcol15.xcell2.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell3.q) = 0 v(xdut.xcore.xcol15.xcell3.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell4.q) = 0 v(xdut.xcore.xcol15.xcell4.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell5.q) = 0 v(xdut.xcore.xcol15.xcell5.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell6.q) = 0 v(xdut.xcore.xcol15.xcell6.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell7.q) = 0 v(xdut.xcore.xcol15.xcell7.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell8.q) = 0 v(xdut.xcore.xcol15.xcell8.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell9.q) = 0 v(xdut.xcore.xcol15.xcell9.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell10.q) = 0 v(xdut.xcore.xcol15.xcell10.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell11.q) = 0 v(xdut.xcore.xcol15.xcell11.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell12.q) = 0 v(xdut.xcore.xcol15.xcell12.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell13.q) = 0 v(xdut.xcore.xcol15.xcell13.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell14.q) = 0 v(xdut.xcore.xcol15.xcell14.qb) = {vdd}
.ic v(xdut.xcore.xcol15.xcell15.q) = 0 v(xdut.xcore.xcol15.xcell15.qb) = {vdd}
