bosun-sram idle: reset, then no request, 100 MHz cycles with REQ low

.param margin = 0
.param duty = 0.5
.include benches/macro_harness.spice
.include benches/clock_linear.spice
.include build/sequencer/bosun_sequencer.spice
.model stimulus d_source(input_file = "$ROOT/benches/idle_stimulus.txt")

.include benches/array_zero.spice
.ic v(xdut.xcore.vpc) = {vdd * (0.75 - 0.15 * margin)} v(xdut.xcore.vref) = {vdd * (0.65 - 0.15 * margin)}

.options klu

.control
set xtrtol = 7
save i(vdd) v(vdd) v(xdut.xcore.vpc) v(xdut.pre_n)
tran 200p 93n

* 4 cycles after 4 of warm-up (cycle edges at 12.5 + 10 k ns)
meas tran supply_current avg i(vdd) from = 52.5n to = 92.5n
meas tran supply avg v(vdd) from = 52.5n to = 92.5n
let idle_power_mw = -supply_current * supply * 1e3
print idle_power_mw
.endc

.end
