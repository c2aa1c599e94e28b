bosun-sram power: fast mode, 100 MHz, alternating writes and reads

.param margin = 0
.param duty = 0.5
.include benches/macro_harness.spice
.include benches/clock_linear.spice
.include build/sequencer/bosun_sequencer.spice
.model stimulus d_source(input_file = "$ROOT/benches/power_stimulus.txt")

.include benches/array_zero.spice
.ic v(xdut.xcore.vpc) = {vdd * (0.75 - 0.15 * margin)} v(xdut.xcore.vref) = {vdd * (0.65 - 0.15 * margin)}

* KLU gives the Sparse figure to six digits here in about 60% of the time.
.options klu

.control
* XSPICE sources would otherwise force trtol to 1; their outputs are slow ramps, so the usual 7 holds
set xtrtol = 7
save i(vdd) v(vdd)
tran 200p 213n

* 16 cycles after 4 of warm-up (cycle edges at 12.5 + 10 k ns)
meas tran supply_current avg i(vdd) from = 52.5n to = 212.5n
meas tran supply avg v(vdd) from = 52.5n to = 212.5n
let power_mw = -supply_current * supply * 1e3
print power_mw
.endc

.end
