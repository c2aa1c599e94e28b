* mode_change: precharge generator after MODE changes fast to margin and back, precharge running

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_pregen.spice

.option klu

* MODE edges
* Cycles open every 10 ns, and mode_q moves 0.2 ns after an opening edge. The first request
* after a change is taken 1.28 us after mode_q moves. The change back follows two cycles
* later, so it starts from levels no better settled than that request sees.
.param to_margin=100.2n
.param to_fast={to_margin + 1.3u}

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* MODE, 50 ps into an sg13g2 buffer standing for the mode_q flop, 5 fF of wire
vmode_in mode_in 0 pwl(0 0 {to_margin} 0 {to_margin + 50p} {vdd} {to_fast} {vdd} {to_fast + 50p} 0)
xbuf_mode MODE mode_in VDD VSS sg13g2_buf_1
cwire_mode MODE VSS 5f

* precharge windows per mode, selected by MODE as the sequencer does
* fast: low from 3.75 ns to 8.75 ns of each cycle, margin: from 5 ns to 8.75 ns
vpre_fast pre_fast 0 pulse({vdd} 0 3.75n 50p 50p 4.95n 10n)
vpre_margin pre_margin 0 pulse({vdd} 0 5n 50p 50p 3.7n 10n)
xmux_pre pre_sel pre_fast pre_margin MODE VDD VSS sg13g2_mux2_1
xbuf_pre PRE_N pre_sel VDD VSS sg13g2_buf_8
cwire_pre PRE_N VSS 10f

* BUSY holds requests off, so SAE stays low
vlow low_in 0 0
xbuf_sae SAE low_in VDD VSS sg13g2_buf_8
cwire_sae SAE VSS 10f

xpregen MODE VPC VREF VDD VSS bosun_pregen

* column load: precharge switch, bit line and sense amplifier
* No word line fires while BUSY is high, so the 16 cells are left out and their drains
* stay in the 22 fF (BL of the extracted column at tt from the bl_cap bench, 30.6 fF, less
* the 9 fF of the switch drawn here). The sense
* amplifier brings its reference sample gate and capacitor onto VREF.
.subckt column_load PRE_N SAE VPC VREF VDD VSS
xswitch PRE_N HOLD VPC BL VDD bosun_precharge_switch
cbl BL VSS 22f
xsense BL VREF PRE_N SAE DOUT HOLD VDD VSS bosun_sense_amp
cdout DOUT VSS 10f
.ends column_load

xcolumn0 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn1 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn2 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn3 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn4 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn5 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn6 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn7 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn8 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn9 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn10 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn11 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn12 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn13 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn14 PRE_N SAE VPC VREF VDD VSS column_load
xcolumn15 PRE_N SAE VPC VREF VDD VSS column_load

* fast-mode levels
.ic v(VPC)={0.75*vdd} v(VREF)={0.65*vdd} v(xpregen.xloop.vtap)={0.75*vdd}
.ic v(xcolumn0.bl)={0.75*vdd} v(xcolumn0.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn1.bl)={0.75*vdd} v(xcolumn1.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn2.bl)={0.75*vdd} v(xcolumn2.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn3.bl)={0.75*vdd} v(xcolumn3.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn4.bl)={0.75*vdd} v(xcolumn4.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn5.bl)={0.75*vdd} v(xcolumn5.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn6.bl)={0.75*vdd} v(xcolumn6.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn7.bl)={0.75*vdd} v(xcolumn7.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn8.bl)={0.75*vdd} v(xcolumn8.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn9.bl)={0.75*vdd} v(xcolumn9.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn10.bl)={0.75*vdd} v(xcolumn10.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn11.bl)={0.75*vdd} v(xcolumn11.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn12.bl)={0.75*vdd} v(xcolumn12.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn13.bl)={0.75*vdd} v(xcolumn13.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn14.bl)={0.75*vdd} v(xcolumn14.xsense.ref_sample)={0.65*vdd}
.ic v(xcolumn15.bl)={0.75*vdd} v(xcolumn15.xsense.ref_sample)={0.65*vdd}

.save v(MODE) v(VPC) v(VREF)
+ v(xpregen.xloop.xladder.tap15) v(xpregen.xloop.xladder.tap12)
+ v(xpregen.xloop.xladder.tap13) v(xpregen.xloop.xladder.tap10)
.tran 1n 2.7u

.control
run
let vpc_tap_fast = v(xpregen.xloop.xladder.tap15)
let vpc_tap_margin = v(xpregen.xloop.xladder.tap12)
let vref_tap_fast = v(xpregen.xloop.xladder.tap13)
let vref_tap_margin = v(xpregen.xloop.xladder.tap10)
set wr_singlescale
set wr_vecnames
wrdata mode_change.txt v(MODE) v(VPC) v(VREF) vpc_tap_fast vpc_tap_margin vref_tap_fast vref_tap_margin
.endc
.end
