bosun-sram snm: read butterflies of the cell, bit line held at precharge and at its floating level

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
* The bit line's dummy is on, as in a read; it carries no DC current.
xprecharge_forward pre_n vss vpc bl_forward vdd bosun_precharge_switch
xbackward rwl wwl bl_backward vdd vdd vss bosun_cell
xprecharge_backward pre_n vss vpc bl_backward vdd bosun_precharge_switch
vsweep sweep 0 0
vforce_q xforward.q sweep 0
vforce_qb xbackward.qb sweep 0

* floating bit line after precharge
* The column, its sense amplifier and the PRE_N buffer come after the butterfly cells,
* so that each mismatch sample draws the same devices for the cells as before. The
* transient opens the column's switch, and the DC sweeps solve this part as well.
* Word lines are off and every cell holds 1, so no read current moves BL.
vcolumn_precharge column_vpc_source 0 {tap*vdd}
rcolumn_precharge column_vpc_source column_vpc 100
xcolumn_switch column_pre_n column_hold column_vpc column_bl vdd bosun_precharge_switch
* column load: BL of the extracted column less its precharge switch, 22 fF (the bl_cap bench
* gives 30.6 fF at tt with the switch, which holds about 9 fF of it)
ccolumn_bit_line column_bl 0 22f

* sense amplifier with its reference 0.1 VDD below VPC, SAE held low
vcolumn_tap column_tap 0 {(tap - 0.1)*vdd}
rcolumn_ladder column_tap column_vref 15k
ccolumn_decouple column_vref 0 2p
xcolumn_sae column_sae low_in vdd vss sg13g2_buf_1
xsense column_bl column_vref column_pre_n column_sae column_dout column_hold vdd vss bosun_sense_amp
ccolumn_dout column_dout 0 10f

* PRE_N rises at 1 ns, from an sg13g2_buf_16 as in the macro
vcolumn_pre column_pre_source 0 PWL(0 0 1n 0 1.05n {vdd})
xcolumn_pre column_pre_n column_pre_source vdd vss sg13g2_buf_16
* estimated PRE_N load of the other 15 columns and amplifiers (17 fF each) and 16 fF of wire
ccolumn_pre_others column_pre_n 0 274f

.control
save v(sweep) v(xforward.qb) v(xbackward.q) v(bl_backward) v(vpc_source)
save v(column_pre_n) v(column_bl) v(column_vpc) v(column_vref) v(xsense.ref_sample)
set wr_vecnames
set wr_singlescale

* mode precharge
dc vsweep 0 $&supply 2m
wrdata butterfly_tap.txt v(xforward.qb) v(xbackward.q) v(bl_backward)

* VDD precharge on the same devices
alter vprecharge dc = $&supply
dc vsweep 0 $&supply 2m
wrdata butterfly_vdd.txt v(xforward.qb) v(xbackward.q) v(bl_backward)

* kick as PRE_N rises, read 1 ns after its mid-swing, before a word line can rise
tran 2p 3n
wrdata kick.txt v(column_pre_n) v(column_bl) v(column_vpc) v(column_vref) v(xsense.ref_sample)
let kick_edge_s = -1
let kick_bl_v = -1
let kick_vpc_v = -1
let half = $&supply / 2
meas tran kick_edge_s when v(column_pre_n)=$&half rise=1
let sample_t = kick_edge_s + 1n
meas tran kick_bl_v find v(column_bl) at=$&sample_t
meas tran kick_vpc_v find v(column_vpc) at=$&sample_t
let missing = (kick_edge_s lt 0) + (kick_bl_v lt 0) + (kick_vpc_v lt 0)
if missing > 0
  echo "snm: no PRE_N edge or no bit-line sample in the kick transient"
  quit 1
end

* butterflies again with BL held at VPC plus the kick
let float_v = $&precharge_v + kick_bl_v - kick_vpc_v
alter vprecharge dc = $&float_v
dc vsweep 0 $&supply 2m
wrdata butterfly_float.txt v(xforward.qb) v(xbackward.q) v(bl_backward) v(vpc_source)

print precharge_v supply
.endc

.end
