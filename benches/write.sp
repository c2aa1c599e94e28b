bosun-sram write: row 0 of one column, 0 over 1 then 1 over 0

.param margin=0
.param tap={margin > 0.5 ? 0.6 : 0.75}
.csparam half={vdd/2}
.csparam near_high={vdd-0.05}
.csparam precharged={tap*vdd-0.005}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* precharge level, a source behind 100 ohm standing in for the precharge generator
vprecharge vpc_source 0 {tap*vdd}
rpc vpc_source vpc 100

* control edges, 50 ps into sg13g2 buffers
* Write 0 over 1 opens at 2 ns and write 1 over 0 at 12 ns. Precharge ends 1.25 ns
* before each cycle opens, as it does in both modes.
vpre_in pre_in 0 pwl(0 0 0.7n 0 0.75n {vdd} 6.2n {vdd} 6.25n 0 10.7n 0 10.75n {vdd})
vwl_in wl_in 0 pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0)
vwd_in wd_in 0 pwl(0 0 11n 0 11.05n {vdd})
vlow low_in 0 0
xbuf_pre pre_n pre_in vdd vss sg13g2_buf_4
xbuf_wen wen wl_in vdd vss sg13g2_buf_4
xbuf_wd wd wd_in vdd vss sg13g2_buf_4
xbuf_rwl rwl0 wl_in vdd vss sg13g2_buf_4
xbuf_wwl wwl0 wl_in vdd vss sg13g2_buf_4
xbuf_off wl_off low_in vdd vss sg13g2_buf_4

* estimated word-line load: 15 more access gates and 42 um of wire per line
cload_rwl0 rwl0 0 12f
cload_wwl0 wwl0 0 12f

* estimated sense-amplifier input on BL
cload_bl bl 0 3f

* read current of a cell holding 0, fast-mode bit line, QB forced high
xbuf_read rwl_read high_in vdd vss sg13g2_buf_4
vhigh high_in 0 {vdd}
vread read_bl 0 {0.75*vdd}
xread rwl_read wl_off read_bl vdd vdd vss bosun_cell
vforce_read xread.qb vdd 0

* column under test
* With no SAE in the cycle the sense amplifier's latch holds the bit line's dummy on while
* PRE_N is high and off while it is low, so an inverter of PRE_N stands in for it.
xhold hold pre_n vdd vss sg13g2_inv_1
xcol rwl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wwl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n hold wen wd vpc bl vdd vss bosun_column

* cells hold a checkerboard, row 0 holds 1
.ic v(bl)={tap*vdd} v(xcol.blb)={vdd}
+ v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)={0}
+ v(xcol.xcell1.q)={0} v(xcol.xcell1.qb)={vdd}
+ v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)={0}
+ v(xcol.xcell3.q)={0} v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)={0}
+ v(xcol.xcell5.q)={0} v(xcol.xcell5.qb)={vdd}
+ v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)={0}
+ v(xcol.xcell7.q)={0} v(xcol.xcell7.qb)={vdd}
+ v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)={0}
+ v(xcol.xcell9.q)={0} v(xcol.xcell9.qb)={vdd}
+ v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)={0}
+ v(xcol.xcell11.q)={0} v(xcol.xcell11.qb)={vdd}
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)={0}
+ v(xcol.xcell13.q)={0} v(xcol.xcell13.qb)={vdd}
+ v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)={0}
+ v(xcol.xcell15.q)={0} v(xcol.xcell15.qb)={vdd}

.control
save v(wwl0) v(wen) v(pre_n) v(bl) v(xcol.blb) v(xcol.xcell0.q) v(xcol.xcell0.qb) i(vread)
tran 5p 16n

* write time, WWL at 50% to the storage nodes crossing
let difference = v(xcol.xcell0.q) - v(xcol.xcell0.qb)
meas tran fall_time trig v(wwl0) val=$&half rise=1 targ difference val=0 fall=1
meas tran rise_time trig v(wwl0) val=$&half rise=2 targ difference val=0 rise=1
let write_fall_ns = fall_time * 1e9
let write_rise_ns = rise_time * 1e9
let write_ns = write_fall_ns
if write_rise_ns > write_fall_ns
  let write_ns = write_rise_ns
end

* write driver, WEN at 50% to each line within 50 mV of its rail
meas tran bl_low trig v(wen) val=$&half rise=1 targ v(bl) val=0.05 fall=1
meas tran bl_high trig v(wen) val=$&half rise=2 targ v(bl) val=$&near_high rise=1
meas tran blb_low trig v(wen) val=$&half rise=2 targ v(xcol.blb) val=0.05 fall=1
let driver_ns = bl_low * 1e9
if bl_high * 1e9 > driver_ns
  let driver_ns = bl_high * 1e9
end
if blb_low * 1e9 > driver_ns
  let driver_ns = blb_low * 1e9
end

* precharge from the written 0 to within 5 mV of VPC
meas tran precharge_time trig v(pre_n) val=$&half fall=1 targ v(bl) val=$&precharged rise=1 td=6n
let precharge_ns = precharge_time * 1e9

meas tran read_current find i(vread) at=1.5n
let read_ua = -read_current * 1e6

print write_ns write_rise_ns write_fall_ns driver_ns precharge_ns read_ua
.endc

.end
