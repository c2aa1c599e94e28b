* startup: precharge generators in both modes from VDD ramps of 10 ns, 1 us and 100 us, bias start-up included

.include spice/bosun_pregen.spice

.option klu

* supply and MODE ramp together, one run for each ramp time
.param ramp=1u
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src VDD 1
vmode_margin margin_src 0 pwl(0 0 {ramp} {vdd})
rmode_margin margin_src MODE_MARGIN 1k
vmode_fast fast_src 0 0
rmode_fast fast_src MODE_FAST 1k

xfast MODE_FAST VPC_FAST VREF_FAST VDD 0 bosun_pregen
xmargin MODE_MARGIN VPC_MARGIN VREF_MARGIN VDD 0 bosun_pregen

* precharge stays on during reset, so every column loads VPC
* (25 fF stands for a column's BL beside its precharge switch, with its sense amplifier: 30.6 fF
* on the extracted column at tt from the bl_cap bench, less 9 fF in the switch, plus 3 fF)
vpre pre_src 0 0
rpre pre_src PRE_N 1k
.subckt column_load PRE_N VPC VDD
* the bit line's dummy is off while precharge is on
xswitch PRE_N VDD VPC BL VDD bosun_precharge_switch
cbl BL 0 25f
.ends column_load
xload_fast0 PRE_N VPC_FAST VDD column_load
xload_fast1 PRE_N VPC_FAST VDD column_load
xload_fast2 PRE_N VPC_FAST VDD column_load
xload_fast3 PRE_N VPC_FAST VDD column_load
xload_fast4 PRE_N VPC_FAST VDD column_load
xload_fast5 PRE_N VPC_FAST VDD column_load
xload_fast6 PRE_N VPC_FAST VDD column_load
xload_fast7 PRE_N VPC_FAST VDD column_load
xload_fast8 PRE_N VPC_FAST VDD column_load
xload_fast9 PRE_N VPC_FAST VDD column_load
xload_fast10 PRE_N VPC_FAST VDD column_load
xload_fast11 PRE_N VPC_FAST VDD column_load
xload_fast12 PRE_N VPC_FAST VDD column_load
xload_fast13 PRE_N VPC_FAST VDD column_load
xload_fast14 PRE_N VPC_FAST VDD column_load
xload_fast15 PRE_N VPC_FAST VDD column_load
xload_margin0 PRE_N VPC_MARGIN VDD column_load
xload_margin1 PRE_N VPC_MARGIN VDD column_load
xload_margin2 PRE_N VPC_MARGIN VDD column_load
xload_margin3 PRE_N VPC_MARGIN VDD column_load
xload_margin4 PRE_N VPC_MARGIN VDD column_load
xload_margin5 PRE_N VPC_MARGIN VDD column_load
xload_margin6 PRE_N VPC_MARGIN VDD column_load
xload_margin7 PRE_N VPC_MARGIN VDD column_load
xload_margin8 PRE_N VPC_MARGIN VDD column_load
xload_margin9 PRE_N VPC_MARGIN VDD column_load
xload_margin10 PRE_N VPC_MARGIN VDD column_load
xload_margin11 PRE_N VPC_MARGIN VDD column_load
xload_margin12 PRE_N VPC_MARGIN VDD column_load
xload_margin13 PRE_N VPC_MARGIN VDD column_load
xload_margin14 PRE_N VPC_MARGIN VDD column_load
xload_margin15 PRE_N VPC_MARGIN VDD column_load

.save v(VDD) v(VPC_FAST) v(VPC_MARGIN) v(xfast.xloop.vtap) v(xmargin.xloop.vtap)

* each run goes on 7 us past the end of its ramp
.control
set wr_singlescale
set wr_vecnames

alterparam ramp=10n
reset
tran 1n 7.01u 0 5n
let vtap_fast = v(xfast.xloop.vtap)
let vtap_margin = v(xmargin.xloop.vtap)
wrdata startup_10ns.txt v(VDD) v(VPC_FAST) vtap_fast v(VPC_MARGIN) vtap_margin

alterparam ramp=1u
reset
tran 2n 8u 0 5n
let vtap_fast = v(xfast.xloop.vtap)
let vtap_margin = v(xmargin.xloop.vtap)
wrdata startup_1us.txt v(VDD) v(VPC_FAST) vtap_fast v(VPC_MARGIN) vtap_margin

alterparam ramp=100u
reset
tran 20n 107u 0 20n
let vtap_fast = v(xfast.xloop.vtap)
let vtap_margin = v(xmargin.xloop.vtap)
wrdata startup_100us.txt v(VDD) v(VPC_FAST) vtap_fast v(VPC_MARGIN) vtap_margin
.endc
.end
