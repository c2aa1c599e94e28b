bosun-sram snm: read butterflies of the cell, bit line held at precharge

.param margin=1
* a precharge_fraction above zero overrides the mode's tap, for the SNM sweep
.param precharge_fraction=0
.param mode_tap={margin > 0.5 ? 0.6 : 0.75}
.param tap={precharge_fraction > 0 ? precharge_fraction : mode_tap}
.csparam supply={vdd}
.csparam precharge_v={tap*vdd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* precharge level, a source behind 100 ohm standing in for the precharge generator
vprecharge vpc_source 0 {tap*vdd}
rpc vpc_source vpc 100

* word lines and precharge enable through sg13g2 buffers
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbuf_rwl rwl high_in vdd vss sg13g2_buf_4
xbuf_wwl wwl low_in vdd vss sg13g2_buf_4
xbuf_pre pre_n low_in vdd vss sg13g2_buf_4

* open loop
* The loop is broken with two copies of the cell. In xforward the swept source forces Q
* and QB answers through the right inverter. In xbackward it forces QB and Q answers
* through the left inverter, loaded by the access device on the held bit line. Each
* copy keeps its own mismatch, which is as independent as the devices of one cell.
* BLB is tied to VDD. While the cell reads 0, BL sags below VPC through the switch
* (about 95 mV at tt in margin mode), and the post prints the lowest BL.
xforward rwl wwl bl_forward vdd vdd vss bosun_cell
xprecharge_forward pre_n vpc bl_forward vdd bosun_precharge_switch
xbackward rwl wwl bl_backward vdd vdd vss bosun_cell
xprecharge_backward pre_n vpc bl_backward vdd bosun_precharge_switch
vsweep sweep 0 0
vforce_q xforward.q sweep 0
vforce_qb xbackward.qb sweep 0

.control
save v(sweep) v(xforward.qb) v(xbackward.q) v(bl_backward)
set wr_vecnames
set wr_singlescale

* mode precharge
dc vsweep 0 $&supply 2m
wrdata butterfly_tap.txt v(xforward.qb) v(xbackward.q) v(bl_backward)

* VDD precharge on the same devices
alter vprecharge dc = $&supply
dc vsweep 0 $&supply 2m
wrdata butterfly_vdd.txt v(xforward.qb) v(xbackward.q) v(bl_backward)

print precharge_v supply
.endc

.end
