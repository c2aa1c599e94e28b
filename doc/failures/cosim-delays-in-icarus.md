# Delays inside the co-simulated Verilog lost on rejected steps

The first way we tried to give the co-simulated sequencer its per-group delays was in the
Verilog top, as `assign #0.7` and the like, with d_cosim's own delay near zero. Every march
then printed "time reversal ... in Icarus Shim VPI" dozens of times, from the reset release
on. d_cosim steps Icarus along the analog time points, and when ngspice rejects a step and
goes back, an output that Icarus had already scheduled into the future is lost or comes back
in the past. The old top's 0.15 ns delay was short enough to stay clear of this.

The Icarus view now runs with no delays at all. The delays sit in XSPICE, which rolls back
with the analog solver: d_cosim's `delay` (210 ps) applies to every output, and `d_buffer`
stages add 490 ps to the row selects and 130 ps to PRE_N. `sim/write_cosim.py` writes both,
and the `seq_delay` bench ran at every corner with no time reversal reported.
