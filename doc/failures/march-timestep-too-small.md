# March stopped with "timestep too small"

With d_cosim's delay set below its 1 ns default, some march runs stopped with "timestep too
small" and a step of about 1e-22 s, at a clock buffer node, and not always at the same corner:
at tt at 113.6 ns with a 300 ps delay, at ss in fast mode and sf in margin mode with 330 ps, and,
after the request inputs were moved clear of the CLK edges and the march was switched to gear
integration, at ss in fast mode at 504.8 ns (step 2.5e-22 s, `xdut.clk_sae`) in the clean-clone
CI run of commit 1b6fab3.

## Cause

The step in the message is not the gap between two breakpoints. ngspice's smallest step is
1e-11 of the largest, 2e-21 s for the march's 200 ps, and 2.5e-22 s is that step cut by 8 after
one more Newton failure. The run failed to converge at every step from 172 ps down to 2e-21 s.

We reran the CI run's ss deck unchanged with every node saved. It stopped at the same time point,
so the stop is deterministic. The last accepted steps were 200 ps long, the march's largest. In
the last of them the sense amplifiers were regenerating (`out_bl` fell from 0.79 V to 0.34 V
in one step), and the clock tree (`clk_pin`, `clk_sae` and the buffer between them) rang by
up to 16 mV from one point to the next after a falling CLK edge that had been crossed in steps
of 32 and 64 ps. No step from that state converged.

The steps were that long because the truncation-error test did not act on the macro's nodes.
ngspice holds each charge's error to reltol times the larger of the charge and chgtol. chgtol
defaults to 1e-14 C, and the charges on the sense amplifier and clock nodes are 1 to 5 fC, so
the tolerance was set by chgtol and the test never limited a step. Only the sources' breakpoints
and the 200 ps ceiling did. A check on the first 150 ns at tt in fast mode showed it plainly: with the clock
source's breakpoints taken away (a smooth tanh clock in place of the PULSE), the solver crossed
every CLK edge in one step of 150 to 200 ps. The trapezoidal rule, gear, Sparse and another
d_cosim delay each put the time points elsewhere, which is why each of them moved the stop
to another corner instead of removing it.

## Fix

A charge tolerance at the scale of the macro's nodes is the direct fix. With `chgtol = 1e-15`
the first 150 ns at tt in fast mode took 3505 time points instead of 2399, and 240 s instead of
214 s, and chgtol 1e-16 with trtol 7 took 2.3 times as long. In a whole CI run (commit 10f7979)
chgtol 1e-15 let the marches at ss and at ff in fast mode read every word in 28.6 to 29.8
minutes, but the seven others ran past signoff's limit of 30 minutes for one simulation, so
the march cannot carry it.

The march now integrates with the trapezoidal rule and the default charge tolerance. Rerun from
the CI deck that had stopped, at ss in fast mode, the trapezoidal rule read all 32 words with
0 errors in 25 minutes, and so did Sparse with gear, in 32 minutes. The trapezoidal rule had
stopped the march at other corners before, but those runs changed the request inputs on the
CLK edges, which the benches no longer do, and it is about 8% faster than gear. This does not
remove the cause: a step through a regeneration is still limited only by the breakpoints and
the 200 ps ceiling, so a stop like this one can come back, and the CI run shows it if it does.

It came back. In the CI runs of commits d89ad24 and 5d28f4a the march at fs in margin mode
stopped at 133.5 ns both times with a step of 2.5e-22 s at `xdut.xclk_in.net1`, while the other nine runs read all
32 words in the second. Every stop so far has named a node of the clock tree (`clk_pin`,
`clk_sae`, the inner nodes of the input buffer and of the SAE clock buffer), where strong
buffers drive a few femtofarads and a 200 ps step is a hundred of their time constants.
function_corners stays on the pending list until a run with steps that the truncation test
controls fits in signoff's 30 minutes.
