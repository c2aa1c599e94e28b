bosun-sram leakage: 256 cells in hold, bit lines precharged

.param margin=0
.param tap={margin > 0.5 ? 0.6 : 0.75}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice

* supplies
* The array has its own VDD source, so the bench's buffers stay out of the figure.
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vss vss 0 0
vprecharge vpc 0 {tap*vdd}

* word lines, write enable and data held low, precharge on
vlow low_in 0 0
xbuf_wl wl_off low_in vdd_bench vss sg13g2_buf_4
xbuf_pre pre_n low_in vdd_bench vss sg13g2_buf_4
xbuf_wen wen_off low_in vdd_bench vss sg13g2_buf_4
xbuf_wd wd_off low_in vdd_bench vss sg13g2_buf_4

* sixteen columns
* Precharge is on, so the sense amplifiers' latches hold the bit lines' dummies off (HOLD at VDD).
* The figure includes the columns' write drivers, about a fifth of it at ff and 105 C.
xcol0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl0 vdd vss bosun_column
xcol1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl1 vdd vss bosun_column
xcol2 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl2 vdd vss bosun_column
xcol3 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl3 vdd vss bosun_column
xcol4 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl4 vdd vss bosun_column
xcol5 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl5 vdd vss bosun_column
xcol6 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl6 vdd vss bosun_column
xcol7 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl7 vdd vss bosun_column
xcol8 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl8 vdd vss bosun_column
xcol9 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl9 vdd vss bosun_column
xcol10 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl10 vdd vss bosun_column
xcol11 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl11 vdd vss bosun_column
xcol12 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl12 vdd vss bosun_column
xcol13 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl13 vdd vss bosun_column
xcol14 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl14 vdd vss bosun_column
xcol15 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n vdd wen_off wd_off vpc bl15 vdd vss bosun_column

* checkerboard
* Only Q is set. The operating point then finds QB and the floating BLB nodes at
* their own balance, so the transient starts settled.
.ic v(xcol0.xcell0.q)={vdd} v(xcol0.xcell1.q)={0} v(xcol0.xcell2.q)={vdd} v(xcol0.xcell3.q)={0} v(xcol0.xcell4.q)={vdd} v(xcol0.xcell5.q)={0} v(xcol0.xcell6.q)={vdd} v(xcol0.xcell7.q)={0} v(xcol0.xcell8.q)={vdd} v(xcol0.xcell9.q)={0} v(xcol0.xcell10.q)={vdd} v(xcol0.xcell11.q)={0} v(xcol0.xcell12.q)={vdd} v(xcol0.xcell13.q)={0} v(xcol0.xcell14.q)={vdd} v(xcol0.xcell15.q)={0}
.ic v(xcol1.xcell0.q)={0} v(xcol1.xcell1.q)={vdd} v(xcol1.xcell2.q)={0} v(xcol1.xcell3.q)={vdd} v(xcol1.xcell4.q)={0} v(xcol1.xcell5.q)={vdd} v(xcol1.xcell6.q)={0} v(xcol1.xcell7.q)={vdd} v(xcol1.xcell8.q)={0} v(xcol1.xcell9.q)={vdd} v(xcol1.xcell10.q)={0} v(xcol1.xcell11.q)={vdd} v(xcol1.xcell12.q)={0} v(xcol1.xcell13.q)={vdd} v(xcol1.xcell14.q)={0} v(xcol1.xcell15.q)={vdd}
.ic v(xcol2.xcell0.q)={vdd} v(xcol2.xcell1.q)={0} v(xcol2.xcell2.q)={vdd} v(xcol2.xcell3.q)={0} v(xcol2.xcell4.q)={vdd} v(xcol2.xcell5.q)={0} v(xcol2.xcell6.q)={vdd} v(xcol2.xcell7.q)={0} v(xcol2.xcell8.q)={vdd} v(xcol2.xcell9.q)={0} v(xcol2.xcell10.q)={vdd} v(xcol2.xcell11.q)={0} v(xcol2.xcell12.q)={vdd} v(xcol2.xcell13.q)={0} v(xcol2.xcell14.q)={vdd} v(xcol2.xcell15.q)={0}
.ic v(xcol3.xcell0.q)={0} v(xcol3.xcell1.q)={vdd} v(xcol3.xcell2.q)={0} v(xcol3.xcell3.q)={vdd} v(xcol3.xcell4.q)={0} v(xcol3.xcell5.q)={vdd} v(xcol3.xcell6.q)={0} v(xcol3.xcell7.q)={vdd} v(xcol3.xcell8.q)={0} v(xcol3.xcell9.q)={vdd} v(xcol3.xcell10.q)={0} v(xcol3.xcell11.q)={vdd} v(xcol3.xcell12.q)={0} v(xcol3.xcell13.q)={vdd} v(xcol3.xcell14.q)={0} v(xcol3.xcell15.q)={vdd}
.ic v(xcol4.xcell0.q)={vdd} v(xcol4.xcell1.q)={0} v(xcol4.xcell2.q)={vdd} v(xcol4.xcell3.q)={0} v(xcol4.xcell4.q)={vdd} v(xcol4.xcell5.q)={0} v(xcol4.xcell6.q)={vdd} v(xcol4.xcell7.q)={0} v(xcol4.xcell8.q)={vdd} v(xcol4.xcell9.q)={0} v(xcol4.xcell10.q)={vdd} v(xcol4.xcell11.q)={0} v(xcol4.xcell12.q)={vdd} v(xcol4.xcell13.q)={0} v(xcol4.xcell14.q)={vdd} v(xcol4.xcell15.q)={0}
.ic v(xcol5.xcell0.q)={0} v(xcol5.xcell1.q)={vdd} v(xcol5.xcell2.q)={0} v(xcol5.xcell3.q)={vdd} v(xcol5.xcell4.q)={0} v(xcol5.xcell5.q)={vdd} v(xcol5.xcell6.q)={0} v(xcol5.xcell7.q)={vdd} v(xcol5.xcell8.q)={0} v(xcol5.xcell9.q)={vdd} v(xcol5.xcell10.q)={0} v(xcol5.xcell11.q)={vdd} v(xcol5.xcell12.q)={0} v(xcol5.xcell13.q)={vdd} v(xcol5.xcell14.q)={0} v(xcol5.xcell15.q)={vdd}
.ic v(xcol6.xcell0.q)={vdd} v(xcol6.xcell1.q)={0} v(xcol6.xcell2.q)={vdd} v(xcol6.xcell3.q)={0} v(xcol6.xcell4.q)={vdd} v(xcol6.xcell5.q)={0} v(xcol6.xcell6.q)={vdd} v(xcol6.xcell7.q)={0} v(xcol6.xcell8.q)={vdd} v(xcol6.xcell9.q)={0} v(xcol6.xcell10.q)={vdd} v(xcol6.xcell11.q)={0} v(xcol6.xcell12.q)={vdd} v(xcol6.xcell13.q)={0} v(xcol6.xcell14.q)={vdd} v(xcol6.xcell15.q)={0}
.ic v(xcol7.xcell0.q)={0} v(xcol7.xcell1.q)={vdd} v(xcol7.xcell2.q)={0} v(xcol7.xcell3.q)={vdd} v(xcol7.xcell4.q)={0} v(xcol7.xcell5.q)={vdd} v(xcol7.xcell6.q)={0} v(xcol7.xcell7.q)={vdd} v(xcol7.xcell8.q)={0} v(xcol7.xcell9.q)={vdd} v(xcol7.xcell10.q)={0} v(xcol7.xcell11.q)={vdd} v(xcol7.xcell12.q)={0} v(xcol7.xcell13.q)={vdd} v(xcol7.xcell14.q)={0} v(xcol7.xcell15.q)={vdd}
.ic v(xcol8.xcell0.q)={vdd} v(xcol8.xcell1.q)={0} v(xcol8.xcell2.q)={vdd} v(xcol8.xcell3.q)={0} v(xcol8.xcell4.q)={vdd} v(xcol8.xcell5.q)={0} v(xcol8.xcell6.q)={vdd} v(xcol8.xcell7.q)={0} v(xcol8.xcell8.q)={vdd} v(xcol8.xcell9.q)={0} v(xcol8.xcell10.q)={vdd} v(xcol8.xcell11.q)={0} v(xcol8.xcell12.q)={vdd} v(xcol8.xcell13.q)={0} v(xcol8.xcell14.q)={vdd} v(xcol8.xcell15.q)={0}
.ic v(xcol9.xcell0.q)={0} v(xcol9.xcell1.q)={vdd} v(xcol9.xcell2.q)={0} v(xcol9.xcell3.q)={vdd} v(xcol9.xcell4.q)={0} v(xcol9.xcell5.q)={vdd} v(xcol9.xcell6.q)={0} v(xcol9.xcell7.q)={vdd} v(xcol9.xcell8.q)={0} v(xcol9.xcell9.q)={vdd} v(xcol9.xcell10.q)={0} v(xcol9.xcell11.q)={vdd} v(xcol9.xcell12.q)={0} v(xcol9.xcell13.q)={vdd} v(xcol9.xcell14.q)={0} v(xcol9.xcell15.q)={vdd}
.ic v(xcol10.xcell0.q)={vdd} v(xcol10.xcell1.q)={0} v(xcol10.xcell2.q)={vdd} v(xcol10.xcell3.q)={0} v(xcol10.xcell4.q)={vdd} v(xcol10.xcell5.q)={0} v(xcol10.xcell6.q)={vdd} v(xcol10.xcell7.q)={0} v(xcol10.xcell8.q)={vdd} v(xcol10.xcell9.q)={0} v(xcol10.xcell10.q)={vdd} v(xcol10.xcell11.q)={0} v(xcol10.xcell12.q)={vdd} v(xcol10.xcell13.q)={0} v(xcol10.xcell14.q)={vdd} v(xcol10.xcell15.q)={0}
.ic v(xcol11.xcell0.q)={0} v(xcol11.xcell1.q)={vdd} v(xcol11.xcell2.q)={0} v(xcol11.xcell3.q)={vdd} v(xcol11.xcell4.q)={0} v(xcol11.xcell5.q)={vdd} v(xcol11.xcell6.q)={0} v(xcol11.xcell7.q)={vdd} v(xcol11.xcell8.q)={0} v(xcol11.xcell9.q)={vdd} v(xcol11.xcell10.q)={0} v(xcol11.xcell11.q)={vdd} v(xcol11.xcell12.q)={0} v(xcol11.xcell13.q)={vdd} v(xcol11.xcell14.q)={0} v(xcol11.xcell15.q)={vdd}
.ic v(xcol12.xcell0.q)={vdd} v(xcol12.xcell1.q)={0} v(xcol12.xcell2.q)={vdd} v(xcol12.xcell3.q)={0} v(xcol12.xcell4.q)={vdd} v(xcol12.xcell5.q)={0} v(xcol12.xcell6.q)={vdd} v(xcol12.xcell7.q)={0} v(xcol12.xcell8.q)={vdd} v(xcol12.xcell9.q)={0} v(xcol12.xcell10.q)={vdd} v(xcol12.xcell11.q)={0} v(xcol12.xcell12.q)={vdd} v(xcol12.xcell13.q)={0} v(xcol12.xcell14.q)={vdd} v(xcol12.xcell15.q)={0}
.ic v(xcol13.xcell0.q)={0} v(xcol13.xcell1.q)={vdd} v(xcol13.xcell2.q)={0} v(xcol13.xcell3.q)={vdd} v(xcol13.xcell4.q)={0} v(xcol13.xcell5.q)={vdd} v(xcol13.xcell6.q)={0} v(xcol13.xcell7.q)={vdd} v(xcol13.xcell8.q)={0} v(xcol13.xcell9.q)={vdd} v(xcol13.xcell10.q)={0} v(xcol13.xcell11.q)={vdd} v(xcol13.xcell12.q)={0} v(xcol13.xcell13.q)={vdd} v(xcol13.xcell14.q)={0} v(xcol13.xcell15.q)={vdd}
.ic v(xcol14.xcell0.q)={vdd} v(xcol14.xcell1.q)={0} v(xcol14.xcell2.q)={vdd} v(xcol14.xcell3.q)={0} v(xcol14.xcell4.q)={vdd} v(xcol14.xcell5.q)={0} v(xcol14.xcell6.q)={vdd} v(xcol14.xcell7.q)={0} v(xcol14.xcell8.q)={vdd} v(xcol14.xcell9.q)={0} v(xcol14.xcell10.q)={vdd} v(xcol14.xcell11.q)={0} v(xcol14.xcell12.q)={vdd} v(xcol14.xcell13.q)={0} v(xcol14.xcell14.q)={vdd} v(xcol14.xcell15.q)={0}
.ic v(xcol15.xcell0.q)={0} v(xcol15.xcell1.q)={vdd} v(xcol15.xcell2.q)={0} v(xcol15.xcell3.q)={vdd} v(xcol15.xcell4.q)={0} v(xcol15.xcell5.q)={vdd} v(xcol15.xcell6.q)={0} v(xcol15.xcell7.q)={vdd} v(xcol15.xcell8.q)={0} v(xcol15.xcell9.q)={vdd} v(xcol15.xcell10.q)={0} v(xcol15.xcell11.q)={vdd} v(xcol15.xcell12.q)={0} v(xcol15.xcell13.q)={vdd} v(xcol15.xcell14.q)={0} v(xcol15.xcell15.q)={vdd}

.control
save i(vdd) i(vprecharge)
tran 10p 3n
meas tran vdd_current avg i(vdd) from=1n to=3n
meas tran vpc_current avg i(vprecharge) from=1n to=3n
let vdd_leak_na = -vdd_current * 1e9
let vpc_leak_na = -vpc_current * 1e9

* Current that the bit lines return to VPC goes to the generator's sink, not back
* to VDD, so only current drawn from VPC is added.
let array_leak_na = vdd_leak_na
if vpc_leak_na > 0
  let array_leak_na = vdd_leak_na + vpc_leak_na
end
print array_leak_na vdd_leak_na vpc_leak_na
.endc

.end
