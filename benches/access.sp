bosun-sram access: fast-mode read of 1 under 15 zeros and back, and distinct half-rows

.param margin = 0
.include benches/macro_harness.spice
.include build/sequencer/bosun_sequencer.spice
.model stimulus d_source(input_file = "$ROOT/benches/access_stimulus.txt")

* array at 0, precharge generator and reference at their levels
.include benches/array_zero.spice
.ic v(xdut.xcore.vpc) = {vdd * (0.75 - 0.15 * margin)} v(xdut.xcore.vref) = {vdd * (0.65 - 0.15 * margin)}

.control
* XSPICE sources would otherwise force trtol to 1; their outputs are slow ramps, so the usual 7 holds
set xtrtol = 7
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcore.sae)
tran 200p 145n

* CLK to SAE in the read of 1 (cycle opening at 62.5 ns), fast mode senses on the falling edge
meas tran supply avg v(vdd) from = 1n to = 140n
let half = supply / 2
meas tran clk_fall when v(clk) = $&half fall = 1 td = 62.6n
meas tran sae_rise when v(xdut.xcore.sae) = $&half rise = 1 td = 62.6n
let sae_delay_ns = (sae_rise - clk_fall) * 1e9
print sae_delay_ns

wrdata access.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
