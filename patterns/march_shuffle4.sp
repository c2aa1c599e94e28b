bosun-sram march on the random pattern shuffle4, written by tools/write_patterns.py; do not edit

.param margin = 0
* CLK high for 45% of the period, the shortest that the port allows, where the bit line gets
* the least time before a fast-mode SAE and a write the least time
.param duty = 0.45
.include benches/macro_harness.spice
.include benches/clock_smooth.spice
.include sim/bosun_sequencer_cosim.spice
.subckt bosun_sequencer clk rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ rwl_en wwl_en_l wwl_en_h wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ pre_n sae_fast sae_margin mode_q busy cycle VDD VSS
Xcosim clk rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ rwl_en wwl_en_l wwl_en_h wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ pre_n sae_fast sae_margin mode_q busy cycle VDD VSS bosun_sequencer_cosim
.ends bosun_sequencer
.model stimulus d_source(input_file = "$ROOT/patterns/shuffle4_stimulus.txt")

* precharge generator and reference start at their levels; power-up is the startup bench's job
.include benches/array_zero.spice
.ic v(xdut.xcore.vpc) = {vdd * (0.75 - 0.15 * margin)} v(xdut.xcore.vref) = {vdd * (0.65 - 0.15 * margin)}

* The march judges logic levels, so it runs with looser tolerances than the timing benches
* and integrates with gear (second order), which does not ring after a long step across an
* edge. Its largest step is 100 ps (the last argument of tran). At these tolerances the
* truncation test hardly ever shortens a step, because a node of the macro moves less charge
* than chgtol, and with 200 ps the solver crossed the sense amplifiers' regeneration in one
* step. Newton then diverged to NaN, and the kit's MOS models (OSDI) evaluate every retry at
* that NaN, so the run stopped with "timestep too small"
* (doc/failures/march-timestep-too-small.md).
.options reltol = 5e-3 vntol = 1e-3 abstol = 1e-9 klu method = gear maxord = 2

.control
* XSPICE would otherwise force trtol to 1.
set xtrtol = 15
set filetype = binary
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcore.rwl0) v(xdut.xcore.wwl_l0) v(xdut.xcore.wwl_h0) v(xdut.xcore.rwl1) v(xdut.xcore.wwl_l1) v(xdut.xcore.wwl_h1) v(xdut.xcore.rwl2) v(xdut.xcore.wwl_l2) v(xdut.xcore.wwl_h2) v(xdut.xcore.rwl3) v(xdut.xcore.wwl_l3) v(xdut.xcore.wwl_h3) v(xdut.xcore.rwl4) v(xdut.xcore.wwl_l4) v(xdut.xcore.wwl_h4) v(xdut.xcore.rwl5) v(xdut.xcore.wwl_l5) v(xdut.xcore.wwl_h5) v(xdut.xcore.rwl6) v(xdut.xcore.wwl_l6) v(xdut.xcore.wwl_h6) v(xdut.xcore.rwl7) v(xdut.xcore.wwl_l7) v(xdut.xcore.wwl_h7) v(xdut.xcore.rwl8) v(xdut.xcore.wwl_l8) v(xdut.xcore.wwl_h8) v(xdut.xcore.rwl9) v(xdut.xcore.wwl_l9) v(xdut.xcore.wwl_h9) v(xdut.xcore.rwl10) v(xdut.xcore.wwl_l10) v(xdut.xcore.wwl_h10) v(xdut.xcore.rwl11) v(xdut.xcore.wwl_l11) v(xdut.xcore.wwl_h11) v(xdut.xcore.rwl12) v(xdut.xcore.wwl_l12) v(xdut.xcore.wwl_h12) v(xdut.xcore.rwl13) v(xdut.xcore.wwl_l13) v(xdut.xcore.wwl_h13) v(xdut.xcore.rwl14) v(xdut.xcore.wwl_l14) v(xdut.xcore.wwl_h14) v(xdut.xcore.rwl15) v(xdut.xcore.wwl_l15) v(xdut.xcore.wwl_h15)
tran 200p 632.5n 0 100p
write march.raw v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcore.rwl0) v(xdut.xcore.wwl_l0) v(xdut.xcore.wwl_h0) v(xdut.xcore.rwl1) v(xdut.xcore.wwl_l1) v(xdut.xcore.wwl_h1) v(xdut.xcore.rwl2) v(xdut.xcore.wwl_l2) v(xdut.xcore.wwl_h2) v(xdut.xcore.rwl3) v(xdut.xcore.wwl_l3) v(xdut.xcore.wwl_h3) v(xdut.xcore.rwl4) v(xdut.xcore.wwl_l4) v(xdut.xcore.wwl_h4) v(xdut.xcore.rwl5) v(xdut.xcore.wwl_l5) v(xdut.xcore.wwl_h5) v(xdut.xcore.rwl6) v(xdut.xcore.wwl_l6) v(xdut.xcore.wwl_h6) v(xdut.xcore.rwl7) v(xdut.xcore.wwl_l7) v(xdut.xcore.wwl_h7) v(xdut.xcore.rwl8) v(xdut.xcore.wwl_l8) v(xdut.xcore.wwl_h8) v(xdut.xcore.rwl9) v(xdut.xcore.wwl_l9) v(xdut.xcore.wwl_h9) v(xdut.xcore.rwl10) v(xdut.xcore.wwl_l10) v(xdut.xcore.wwl_h10) v(xdut.xcore.rwl11) v(xdut.xcore.wwl_l11) v(xdut.xcore.wwl_h11) v(xdut.xcore.rwl12) v(xdut.xcore.wwl_l12) v(xdut.xcore.wwl_h12) v(xdut.xcore.rwl13) v(xdut.xcore.wwl_l13) v(xdut.xcore.wwl_h13) v(xdut.xcore.rwl14) v(xdut.xcore.wwl_l14) v(xdut.xcore.wwl_h14) v(xdut.xcore.rwl15) v(xdut.xcore.wwl_l15) v(xdut.xcore.wwl_h15)
rusage all
.endc

.end
