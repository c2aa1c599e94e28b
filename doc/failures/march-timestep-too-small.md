# March stopped with "timestep too small"

With d_cosim's delay set below its 1 ns default, some march runs stopped with "timestep too
small" and a step of 2.5e-22 s, always at a node of the clock tree or of a sequencer-driven
buffer, and each integration setting stopped at other corners: at tt at 113.6 ns with a 300 ps
delay; at ss in fast mode and sf in margin mode with 330 ps; with gear at ss in fast mode at
504.8 ns (CI run of commit 1b6fab3); with the trapezoidal rule at fs in margin mode at
133.5 ns (CI runs of commits d89ad24 and 5d28f4a); with the smooth CLK source of
`benches/clock_smooth.spice` and the trapezoidal rule at fs in margin mode at 133.474 ns and at
ff in fast mode at 263.2 ns; and with that source and `xmu = 0.3` at ss in margin mode at
9.2 ns, inside the reset cycle.

## What the stops have in common

2.5e-22 s is ngspice's smallest step (1e-11 of the 200 ps largest step) cut by 8 after one more
failure, so no step from the last accepted point converged, down to 2e-21 s. The stops are
deterministic: a deck stops at the same time point each time it is run. Raising the Newton
limit per point to 60 (`itl4`) or adding 1 Tohm from every node to ground (`rshunt`) did not
move the fs stop, and Sparse stopped there too.

Every stop came straight after a long step across an edge. At ss in margin mode, the falling
CLK edge at 8.75 ns was crossed in steps of 20, 40, 80, 110 and 200 ps; in the last one
`clk_seq` and `clk_sae` fell from 1.12 V to 0.03 V, and the trapezoidal rule's ringing had
lifted `clk`, `clk_pin` and `clk_seq` to 1.16 V on a 1.08 V supply in the steps before. At fs
in margin mode, the step from 133.31 to 133.47 ns carried CYCLE, the write data and the
word-line enable buffers from 1.1 V to 0.1 to 0.3 V. Such steps are possible because the
truncation-error test does not act on the macro's nodes: ngspice holds each charge's error to
reltol times the larger of the charge and chgtol, chgtol defaults to 1e-14 C, and the charges on
these nodes are 1 to 5 fC. Only breakpoints and the 200 ps ceiling limit the step.

In the ss reproduction the ADC bridge that feeds CLK to the co-simulated sequencer turns the
crossing into a digital edge 1 ps later, so XSPICE forces a step of about 1 ps straight after
the 200 ps one. With that delay at 10 ps the same deck runs through. With the bridge's CLK input
tied low it runs through too, and so it does with a 100 ps largest step. We did not trace the
failed Newton solves themselves (ngspice prints no per-iteration detail), so the mechanism
inside the solver is not shown; what is shown is that each stop needs a long step across an
edge followed by a forced very short one.

## Fix

Two changes, both in the march's numerics and none in the circuit:

- The ADC bridge's delay is 10 ps instead of 1 ps (`sim/write_cosim.py`). It only makes the
  co-simulated outputs later; the `seq_delay` bench still holds them no earlier than the
  transistor netlist's, by 21.3 ps at ss against 13.3 ps before (project row
  `march_sequencer_late`).
- The march and the halves bench integrate with gear (second order), which damps instead of
  ringing after a long step.

Each setting was run at the march's ten points from the sign-off decks, with the smooth CLK
source and the 10 ps bridge:

| Integration | Ran through | Stopped |
|---|---|---|
| trapezoidal, damped (`xmu = 0.3`) | 9 of 10 | sf in fast mode at 414.4 ns |
| gear, second order | 10 of 10 | none |

With gear, seven of the runs went through `signoff sim` and read all 32 words with 0 errors,
in 19.6 to 20.8 minutes each with eight runs sharing the eight cores; the other three (sf and ss
in fast mode, tt in margin mode) were run from their decks in ngspice alone, which shows that
they run through but does not count their errors. The damped trapezoidal rule also ran through the three stops that the plain rule and the
1 ps bridge had given (ss in margin mode, fs in margin mode, ff in fast mode). The clean-clone
CI run of commit efd4081 ran all ten with gear, and each read all 32 words with 0 errors.

This removes the stops seen, not their cause: steps still cross edges at up to 200 ps, because
the truncation test does not see charges below chgtol. A charge tolerance at the scale of the
macro's nodes (`chgtol = 1e-15`) integrates correctly but took seven of the ten marches past
signoff's 30 minutes in the CI run of commit 10f7979. The access bench keeps the linear CLK
source: with the smooth one and the plain trapezoidal rule it stopped at tt, -40 C at 20.9 ns.
