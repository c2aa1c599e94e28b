# March stopped with "timestep too small"

The march and the halves bench run the whole macro with the co-simulated sequencer, a
raised-cosine CLK source, gear (maxord 2), KLU, reltol 5e-3 and vntol 1 mV. Random request
patterns through the march deck stopped now and then with "timestep too small" and a step of
2.5e-22 s, at times and nodes that moved with every change to the deck (gear, the ADC
bridge's delay, vntol, a second CLK breakpoint).

## Cause

The solver crossed the regeneration of the 16 sense amplifiers in one long step, Newton
diverged in the next step until the solution was NaN, and no retry could recover from that
NaN.

1. The truncation test hardly ever shortened a step. At reltol 5e-3 its charge tolerance is
   set by chgtol (1e-14 C), which is more than a node of the macro moves in an edge, so after
   a breakpoint the step doubled at every point up to the 200 ps maximum. The regeneration,
   0.7 to 0.9 ns after CLK falls in fast mode at ss, was crossed in one step of 135 to 182 ps.
   The step control followed the breakpoints alone: `shuffle3`, `shuffle4` and the pattern of
   seed 6 took exactly 9774 time points each at ss in fast mode, whatever they wrote and read.
2. Across such a step Newton starts far from the answer, and the latches' positive feedback
   made it diverge. The kit's MOS models have no voltage limiting, and this ngspice makes 100
   Newton iterations in a failed attempt whatever itl4 says (a small test deck with itl4 unset,
   10 and 5 made 101 model evaluations in every failed attempt), so the iterates grew to
   kilovolts and megavolts until a model evaluation overflowed and almost every node became NaN.
3. After a failed step ngspice retries from the last accepted point with an eighth of the
   step, but it keeps the last iterate in its solution vector. Native SPICE models start each
   step from their stored states, whereas the kit's PSP models are OSDI devices and are
   evaluated at the solution vector as it stands. Every retry, down to the smallest step, was
   therefore evaluated at NaN and failed. The node that ngspice names in the message means
   nothing.

The cause is in the deck's step control, not in the circuit, the bridges or the
co-simulation. Each of the earlier changes only moved the long steps, which is why each one
cleared the patterns it was tried on and no others.

## Evidence

The pattern of seed 5 (the generator of `tools/write_patterns.py`) through the march deck of
commit 2fbe9f8 stopped at ss in fast mode at 334.670 ns, node `xdut.clk_pin`, after 8.0 CPU
minutes (`signoff sim ... march_shuffle5 --corner ss --at margin=0 -j 1`). That is the
pattern's first read, while SAE rose. The accepted points before the stop were
334.353163516, 334.487752256 and 334.670177876 ns. They are the same points within the read
cycle as those of the pattern that stopped at 544.488 ns (544.353163516 and 544.487752270 ns,
21 cycles later), so the two stops are the same event.

To see the Newton iterates, the same deck was rerun with a zero-current Verilog-A probe
(compiled with OpenVAF) on each of the 1409 circuit nodes, which prints every node's voltage
each time the models are evaluated. The run stopped at exactly the same point, so the probe
did not disturb it.

| Step | Newton iterates |
|---|---|
| 334.488 to 334.670 ns (182 ps, SAE rising) | `xsa0.hold_n` at -4.08 V and `sensed_n_mid` at 2.28 V on the way, converged after 13 evaluations and accepted |
| 334.670 to 334.870 ns (200 ps) | `bl7` at 168 V at iteration 17, `xsa7.drain_bl` at 21.7 kV at 34, `bl7` at -6.8 MV at 35, NaN in 851 nodes at 36 and in 1312 of 1409 nodes from 37 on |
| retries of 25 ps, 3.1 ps and so on down to 2e-21 s | every evaluation at the NaN vector, 101 evaluations each, then the stop |

Two reruns that paused the deck at 334.5 ns (`stop when time > 334.5n`) to raise itl4 to 100
or gmin to 1e-10 both ran through, but they say nothing about those options. `stop when` puts
a breakpoint at its time, which split the long step (334.488, 334.5, 334.518 ns) before either
option could act.

Other patterns through the same deck finished with all 24 words right: seeds 3, 4 and 6 at
ss in fast mode and seeds 3 and 4 at sf in margin mode, in 13.4 to 14.0 CPU minutes each
(`results/patterns_2fbe9f8.csv` lists the runs of seeds 3 and 4).

## Fix

The march and the halves bench now limit the step to 100 ps (`tran 200p 975n 0 100p`), so
Newton never has to reach across more than half of the step that diverged. The tolerances,
the integration method, the clock source and the co-simulated sequencer are unchanged. With
the limit, the seed 5 pattern crossed its first read in steps of 100 ps (334.31, 334.41,
334.51, 334.61 ns) and ran through:

| Run at ss in fast mode | deck of 2fbe9f8 | largest step 100 ps |
|---|---|---|
| seed 5 pattern | stopped at 334.670 ns, 8.0 CPU minutes | 24 words right, 15.2 CPU minutes, 11190 time points |
| `shuffle3` | 24 words right, 14.0 CPU minutes, 9774 time points | 24 words right, 15.1 CPU minutes |
| march, own pattern | ran through, 21.6 minutes | 32 words right, 23.0 minutes |
| halves | not rerun | 2 words right, 2.1 minutes |

The march and halves times are wall-clock times with two other runs of ours and other work on
the machine. The march with the limit ran through `signoff sim` (including its measurement),
and the one without it was a plain ngspice run of the same deck (21.5 CPU minutes), so the
limit costs the march about 7%.

A charge tolerance below the nodes' charge (chgtol 1e-15 C) was tried first. It also ran the
seed 5 pattern and `shuffle3` through with every word right (20.2 and 18.7 CPU minutes), but the
truncation test still allowed steps of 90 to 143 ps across the regeneration, and the march at
ss in fast mode took 29.8 minutes, at the limit of a sign-off run.

The NaN trap itself stays in ngspice: a step whose Newton iteration overflows will stop the
run the same way whatever the step control. The 100 ps limit halves the longest step across
the latches and no run with it has stopped, which is a margin and not a proof.
