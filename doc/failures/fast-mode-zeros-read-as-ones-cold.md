# Zeros read as ones in fast mode at 1.08 V, -40 C

In the first cut's CI sign-off run the march read every word right at tt in both modes, but
in fast mode at 1.08 V and -40 C cells holding 0 read as 1: 240 bit errors at ss and 64 at sf,
always a 0 read as 1 right after a read of 1.

The cause was the bench, not the circuit. The march runs the sequencer's gate-level netlist
in Icarus through d_cosim, and its model set no `delay`, so XSPICE's 1 ns default held on
top of the 0.15 ns that the Verilog top added. Every sequencer output came 1.15 ns late: at
ss RWL rose about 1.6 ns after the cycle's CLK edge, together with SAE, which fires on the
falling CLK edge in phase 0 straight from CLK. The bit line of a read of 0 had not moved when
the StrongARM fired, so the latch kept the previous 1.

We now give the co-simulated outputs the transistor netlist's own delays. The `seq_delay`
bench drives the synthesised netlist and the co-simulated view side by side with the macro's
loads and measures CLK to each output. At ss, 1.08 V, -40 C the transistor netlist gives
848 ps for the row selects (they come through a clock gate), 487 ps for PRE_N and 327 to
354 ps for the word-line, write and sense enables. The co-simulated view lags by 0.70 ns,
0.34 ns and 0.21 ns per group, set in XSPICE (see `cosim-delays-in-icarus.md`), which puts it
13 ps behind the transistors at ss and 73 to 153 ps behind them at the other corners
(`signoff sim signoff/bosun_sram.toml seq_delay --corner X`). A late sequencer only shortens
the bit line's time before SAE, so the march is never kinder than the macro, and the project
row `march_sequencer_late` holds that at every corner.

With those delays the march read all 32 words at ss and at tt in fast mode
(`signoff sim signoff/bosun_sram.toml march --corner ss,tt --at margin=0`), and the access
bench on the transistor sequencer gives 136 mV of read-1 margin and 272 mV of read-0 margin
at ss, -40 C (`signoff sim signoff/bosun_sram.toml access --corner ss,fs --at temp=-40`).
