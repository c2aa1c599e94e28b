bosun-sram write: row 0 of one column, 0 over 1 then 1 over 0

.param margin=0
.param tap={margin > 0.5 ? 0.6 : 0.75}
.csparam half={vdd/2}
.csparam near_high={vdd-0.05}
.csparam precharged={tap*vdd-0.005}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice
.include build/xschem/bosun_wl_driver.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* precharge level, a source behind 100 ohm standing in for the precharge generator
vprecharge vpc_source 0 {tap*vdd}
rpc vpc_source vpc 100

* clock front of the macro at the low end of the duty range
* The word lines and the write drivers take CLK's high half through the macro's array-edge
* gates, so the write has that half (1.125 ns at 45%) and the word lines and WEN keep the
* macro's own offsets.
.param duty = 0.45
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {duty * 2.5n - 50p} 2.5n)
xclk_drv clk clk_src vdd vss sg13g2_buf_4
xclk_in clk_pin clk vdd vss sg13g2_buf_2

* sequencer outputs, settled while CLK is low
* Write 0 over 1 opens at 2.5 ns and write 1 over 0 at 12.5 ns. The windows and the row
* select rise after the falling edge before each cycle and fall after the one that ends its
* CLK high half; precharge ends at that first falling edge, as it does in both modes.
vwindow_in window_in 0 pwl(0 0 1.7n 0 1.75n {vdd} 4.2n {vdd} 4.25n 0 11.7n 0 11.75n {vdd} 14.2n {vdd} 14.25n 0)
vpre_in pre_in 0 pwl(0 0 1.6n 0 1.65n {vdd} 6.7n {vdd} 6.75n 0 11.6n 0 11.65n {vdd})
vwd_in wd_in 0 pwl(0 0 11.7n 0 11.75n {vdd})
vlow low_in 0 0
xbuf_window window window_in vdd vss sg13g2_buf_1
xbuf_pre pre_n pre_in vdd vss sg13g2_buf_16
xbuf_wd wd wd_in vdd vss sg13g2_buf_2
xbuf_off wl_off low_in vdd vss sg13g2_buf_4

* array-edge gates and their drivers, as in the macro
xgate_rwl rwl_gated clk_pin window vdd vss sg13g2_and2_2
xgate_wwl wwl_gated clk_pin window vdd vss sg13g2_and2_2
xbuf_rwl_en rwl_en rwl_gated vdd vss sg13g2_buf_8
xbuf_wwl_en wwl_en wwl_gated vdd vss sg13g2_buf_8
xbuf_wen wen wwl_gated vdd vss sg13g2_buf_4
crwl_en rwl_en 0 6f
cwwl_en wwl_en 0 6f

* row 0 selected, the 15 other row drivers on the enables
xwl0 window rwl_en wwl_en wl_off rwl0 wwl0 wwl_h0 vdd vss bosun_wl_driver
xwl1 wl_off rwl_en wwl_en wl_off rwl1 wwl_l1 wwl_h1 vdd vss bosun_wl_driver
xwl2 wl_off rwl_en wwl_en wl_off rwl2 wwl_l2 wwl_h2 vdd vss bosun_wl_driver
xwl3 wl_off rwl_en wwl_en wl_off rwl3 wwl_l3 wwl_h3 vdd vss bosun_wl_driver
xwl4 wl_off rwl_en wwl_en wl_off rwl4 wwl_l4 wwl_h4 vdd vss bosun_wl_driver
xwl5 wl_off rwl_en wwl_en wl_off rwl5 wwl_l5 wwl_h5 vdd vss bosun_wl_driver
xwl6 wl_off rwl_en wwl_en wl_off rwl6 wwl_l6 wwl_h6 vdd vss bosun_wl_driver
xwl7 wl_off rwl_en wwl_en wl_off rwl7 wwl_l7 wwl_h7 vdd vss bosun_wl_driver
xwl8 wl_off rwl_en wwl_en wl_off rwl8 wwl_l8 wwl_h8 vdd vss bosun_wl_driver
xwl9 wl_off rwl_en wwl_en wl_off rwl9 wwl_l9 wwl_h9 vdd vss bosun_wl_driver
xwl10 wl_off rwl_en wwl_en wl_off rwl10 wwl_l10 wwl_h10 vdd vss bosun_wl_driver
xwl11 wl_off rwl_en wwl_en wl_off rwl11 wwl_l11 wwl_h11 vdd vss bosun_wl_driver
xwl12 wl_off rwl_en wwl_en wl_off rwl12 wwl_l12 wwl_h12 vdd vss bosun_wl_driver
xwl13 wl_off rwl_en wwl_en wl_off rwl13 wwl_l13 wwl_h13 vdd vss bosun_wl_driver
xwl14 wl_off rwl_en wwl_en wl_off rwl14 wwl_l14 wwl_h14 vdd vss bosun_wl_driver
xwl15 wl_off rwl_en wwl_en wl_off rwl15 wwl_l15 wwl_h15 vdd vss bosun_wl_driver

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
save v(clk) v(rwl0) v(wwl0) v(wen) v(pre_n) v(bl) v(xcol.blb) v(xcol.xcell0.q) v(xcol.xcell0.qb) i(vread)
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
meas tran precharge_time trig v(pre_n) val=$&half fall=1 targ v(bl) val=$&precharged rise=1 td=6.5n
let precharge_ns = precharge_time * 1e9

meas tran read_current find i(vread) at=1.5n
let read_ua = -read_current * 1e6

print write_ns write_rise_ns write_fall_ns driver_ns precharge_ns read_ua
.endc

.end
