* ota_offset: precharge generator VPC against its ladder tap at DC

.include spice/bosun_pregen.spice
.param margin=0

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
vmode mode_src 0 {margin*vdd}
rmode mode_src MODE 1k

xpregen MODE VPC VREF VDD 0 bosun_pregen

* precharge on, every column loads VPC
* (25 fF stands for a column's BL beside its precharge switch, with its sense amplifier: 30.6 fF
* on the extracted column at tt from the bl_cap bench, less 9 fF in the switch, plus 3 fF)
vpre pre_src 0 0
rpre pre_src PRE_N 1k
.subckt column_load PRE_N VPC VDD
* the bit line's dummy is off while precharge is on
xswitch PRE_N VDD VPC BL VDD bosun_precharge_switch
cbl BL 0 25f
.ends column_load
xload0 PRE_N VPC VDD column_load
xload1 PRE_N VPC VDD column_load
xload2 PRE_N VPC VDD column_load
xload3 PRE_N VPC VDD column_load
xload4 PRE_N VPC VDD column_load
xload5 PRE_N VPC VDD column_load
xload6 PRE_N VPC VDD column_load
xload7 PRE_N VPC VDD column_load
xload8 PRE_N VPC VDD column_load
xload9 PRE_N VPC VDD column_load
xload10 PRE_N VPC VDD column_load
xload11 PRE_N VPC VDD column_load
xload12 PRE_N VPC VDD column_load
xload13 PRE_N VPC VDD column_load
xload14 PRE_N VPC VDD column_load
xload15 PRE_N VPC VDD column_load

* The operating point only starts the run. The figure comes from the end of a
* 1 us transient, so a bias or loop that has not settled shows as drift.
.save v(VPC) v(xpregen.xloop.vtap)
.tran 2n 1u 0 10n

.control
run
let vtap = v(xpregen.xloop.vtap)
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(VPC) vtap
.endc
.end
