bosun-sram model block: write of 1 over 0 into row 0 of the drawn column

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
@PARAMS@

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vpc vpc 0 {tap * vdd}
vref vref 0 {(tap - 0.1) * vdd}
vlow low 0 0

* precharge ends at 0.75 ns; WEN, WD and both word lines of row 0 rise at 2 ns through buffers
vpre_in pre_in 0 pwl(0 0 0.7n 0 0.75n {vdd})
vwl_in wl_in 0 pwl(0 0 2n 0 2.05n {vdd})
xbuf_pre pre_n pre_in vbench 0 sg13g2_buf_4
xbuf_wen wen wl_in vbench 0 sg13g2_buf_4
xbuf_wd wd wl_in vbench 0 sg13g2_buf_4
xbuf_rwl rwl0 wl_in vbench 0 sg13g2_buf_4
xbuf_wwl wwl0 wl_in vbench 0 sg13g2_buf_4
xcol rwl0 low low low low low low low low low low low low low low low
+ wwl0 low low low low low low low low low low low low low low low
+ pre_n hold wen wd vpc bl vdd vss bosun_column
xsa bl vref pre_n low dout hold vdd vss bosun_sense_amp
cdout dout 0 10f
.ic v(xcol.@CELL0_Q@) = 0 v(xcol.@CELL0_QB@) = {vdd}
.ic v(xcol.@CELL1_Q@) = 0 v(xcol.@CELL1_QB@) = {vdd}
.ic v(xcol.@CELL2_Q@) = 0 v(xcol.@CELL2_QB@) = {vdd}
.ic v(xcol.@CELL3_Q@) = 0 v(xcol.@CELL3_QB@) = {vdd}
.ic v(xcol.@CELL4_Q@) = 0 v(xcol.@CELL4_QB@) = {vdd}
.ic v(xcol.@CELL5_Q@) = 0 v(xcol.@CELL5_QB@) = {vdd}
.ic v(xcol.@CELL6_Q@) = 0 v(xcol.@CELL6_QB@) = {vdd}
.ic v(xcol.@CELL7_Q@) = 0 v(xcol.@CELL7_QB@) = {vdd}
.ic v(xcol.@CELL8_Q@) = 0 v(xcol.@CELL8_QB@) = {vdd}
.ic v(xcol.@CELL9_Q@) = 0 v(xcol.@CELL9_QB@) = {vdd}
.ic v(xcol.@CELL10_Q@) = 0 v(xcol.@CELL10_QB@) = {vdd}
.ic v(xcol.@CELL11_Q@) = 0 v(xcol.@CELL11_QB@) = {vdd}
.ic v(xcol.@CELL12_Q@) = 0 v(xcol.@CELL12_QB@) = {vdd}
.ic v(xcol.@CELL13_Q@) = 0 v(xcol.@CELL13_QB@) = {vdd}
.ic v(xcol.@CELL14_Q@) = 0 v(xcol.@CELL14_QB@) = {vdd}
.ic v(xcol.@CELL15_Q@) = 0 v(xcol.@CELL15_QB@) = {vdd}

.csparam half = {vdd / 2}
.options klu method = gear maxord = 2

.control
save v(wwl0) v(xcol.@CELL0_Q@) v(xcol.@CELL0_QB@)
tran 5p 4n
let difference = v(xcol.@CELL0_Q@) - v(xcol.@CELL0_QB@)
meas tran write_s trig v(wwl0) val = $&half rise = 1 targ difference val = 0 rise = 1
let t_write_ns = write_s * 1e9
print t_write_ns
.endc

.end
