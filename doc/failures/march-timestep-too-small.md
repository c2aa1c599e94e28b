# March stopped with "timestep too small"

The march and the halves bench run the whole macro with the co-simulated sequencer, a
raised-cosine CLK source with one breakpoint at the start of each edge, gear (maxord 2), KLU
and reltol 5e-3. On its own pattern the march ran through at all ten sign-off points, but a
random pattern of 62 cycles through the same deck stopped at ss in fast mode (564.4 ns, node
`clk`) and at sf in margin mode (605.468 ns, node `xdut.xclk_sae.net1`). Earlier settings
stopped at other corners and times, and each change of integration method, clock source or
bridge delay moved the stops rather than removing them.

The two fixed-seed patterns of `make patterns` (`tools/write_patterns.py`) stop the same way
with the deck of commit 219c9ae:

| Pattern | Corner, mode | Stopped at | Node reported | What is switching at the last point |
|---|---|---|---|---|
| shuffle1 | tt, fast | 53.211 ns | `xdut.xclk_sae.net1` | write data buffers WD0 to WD7, 190 ps after the sequencer's outputs |
| shuffle1 | tt, margin | 143.206 ns | `xdut.xclk_in.net1` | not traced (with vntol 1e-3 it stops at 123.206 ns, below) |
| shuffle2 | sf, margin | 595.462 ns | `xdut.xclk_sae.net1` | clock tree and SAE, 460 ps after a rising CLK edge |
| shuffle2 | fs, fast | 503.352 ns | `xdut.xclk_sae.net1` | write enable WEN_H, 230 ps after the sequencer's outputs |

Each stop is deterministic: the shuffle2 run at sf stopped at the same instant when rerun with
more vectors saved.

## What the reported step means

Every stop reports a step of 2.5e-22 s. That figure is not a measured gap between two events.
The march's largest step is 200 ps, so ngspice's smallest step (delmin) is 1e-11 of it, 2e-21 s.
After a failed step ngspice divides the step by 8. The first time the result falls below
delmin it retries at delmin, and the second time it stops. A run whose every retry fails
therefore always ends with a step of delmin / 8 = 2.5e-22 s, whatever step it started from.
The figure says that no step from the last accepted point converged, down to 2e-21 s.

## Where the stops sit

At each stop the last accepted point lies in the middle of an edge that the solver crossed in
one long step. After a breakpoint (the CLK grid's edge, or the DAC bridge behind a
co-simulated output) the step roughly doubles each point, and the truncation-error test does
not hold it back, because the charges on the macro's nets (1 to 5 fC) are below chgtol
(1e-14 C). Buffer chains that switch 100 to 500 ps after the breakpoint are therefore crossed
in steps of 90 to 180 ps.

- shuffle1, tt, fast mode: the sequencer's outputs change at 53.025 ns. The solver steps 14,
  28, 56 and 89 ps, and in the last step WD3 falls from 1.21 to 0.68 V and WD0 rises from 0.00
  to 0.52 V. No XSPICE event or breakpoint lies near 53.211 ns (the next one is the row select
  at 53.515 ns).
- shuffle2, sf, margin mode: after a step of 3 ps onto the breakpoint of the rising CLK edge at
  595.0 ns the steps are 7, 13, 27, 51, 85, 102 and 176 ps. In the last one `clk_sae` rises from 0.10 to 0.99 V and the SAE
  driver's output from 0.00 to 0.62 V, so all 16 sense amplifiers are starting to regenerate.

The sequencer's and the sense clock are crossed this way at almost every edge. In the
shuffle1 runs at ss in fast mode and at sf in margin mode, the step across mid-supply was:

| Net | ss, fast: median, largest | over 100 ps | sf, margin: median, largest | over 100 ps |
|---|---|---|---|---|
| `clk` (bench driver) | 75, 84 ps | 0 of 506 | 63, 87 ps | 0 of 506 |
| `xdut.clk_pin` | 116, 138 ps | 314 of 506 | 82, 111 ps | 63 of 506 |
| `xdut.clk_seq`, `xdut.clk_sae` | 155, 193 ps | 505 of 506 | 123, 172 ps | 502 of 506 |

A long step across an edge is not what stops the run, though: it happens at every edge, and
the step after it fails only now and then. What fails is the Newton convergence test at the
point after it. In the three stops traced, the node reported is an inner node of a clock buffer that sits
quietly within 31 mV of ground (ngspice names the first node, in netlist order, that misses
its tolerance, and the clock buffers come first in the macro). Near ground that tolerance is
vntol alone, 0.1 mV, while a node at the supply may move by reltol times 1.08 V, 5.4 mV, from
one iteration to the next. In the runs below, more Newton iterations did not help, and a
looser vntol let the same point pass:

| Change to the shuffle1 deck at tt in fast mode, run to 60 ns | Result |
|---|---|
| none | stopped at 53.211 ns |
| 100 Newton iterations a point instead of 10 (`itl4`) | stopped at 53.211 ns |
| vntol 1e-3 from the start | ran through (its steps differ from 0.3 ns on, by up to 1 ps near 53.2 ns) |
| vntol 1e-3 set at 53.067 ns (`stop after`, `option`, `resume`) | the same points as the plain deck up to 53.211 ns, with WD0 at 0.519 V and WD3 at 0.678 V, then a step of 98 ps to 53.309 ns, and on to the end |

The last run shows that from the very state at which every retry had failed, the next step
converges once ground-level nodes are held to 1 mV instead of 0.1 mV. The long step before it
only makes the next Newton solve harder, and with 0.1 mV near ground and 5.4 mV at the supply
the solve can end with every node at the supply converged and a quiet node near ground still
moving by more than 0.1 mV between iterations, at every step size ngspice tries.

## What was tried besides

Each change below was run on the first 100 ns of shuffle1 at sf in margin mode, from a copy of
the pattern deck with that one change, and compared with the deck as it was (6190 Newton
iterations, 1189 accepted points):

| Change | Iterations | Accepted points | `clk_seq` crossed in one step of |
|---|---|---|---|
| none | 6190 | 1189 | 113 ps |
| a 10 pF capacitor on a copy of `clk_seq` (B source) | 6647 | 1238 | 114 ps |
| the same on copies of `clk_seq` and `clk_pin` | 7062 | 1344 | 113 ps |
| largest step 100 ps | 6956 | 1543 | 100 ps |
| chgtol 1e-15 | 8060 | 1720 | 70 ps |
| chgtol 1e-15, no breakpoint grid | 6155 | 1107 | 200 ps (whole edge) |
| a second grid breakpoint 250 ps into each edge | 7053 | 1545 | 35 to 51 ps |

A capacitor on a copy of a clock net does not help, because with `xtrtol = 15` and reltol
5e-3 the truncation test accepts an error of 7.5% of a charge, however large. The second grid
breakpoint resolves the clock tree and let shuffle2 finish at sf in margin mode and at fs in
fast mode and shuffle1 pass 53.2 ns at tt, but it costs 14% more iterations, and on the
write-data edges it only moved the steps. None of these was kept.

## Fix

The march and the halves bench now converge with vntol = 1e-3 (1 mV), in
`benches/march.sp` and `benches/halves.sp`. Both benches judge logic levels at reltol 5e-3,
which already allows 5.4 to 6.6 mV at the supply, so 1 mV near ground loses nothing they
measure. The time steps are still those of the truncation-error test and the breakpoints, so
the edges are resolved as before, and the co-simulated sequencer and its bridges are not
changed (`march_sequencer_late` is untouched).

With the new vntol, from `signoff sim` on the pattern decks (which differ from the march deck
only in their stimulus and stop time):

| Run | Before | With vntol 1e-3 |
|---|---|---|
| shuffle2, sf, margin mode | stopped at 595.462 ns after 13.8 CPU minutes | 0 errors in 24 words, 13.1 CPU minutes, 40789 iterations |
| shuffle2, fs, fast mode | stopped at 503.352 ns after 10.2 CPU minutes | 0 errors in 24 words, 12.5 CPU minutes, 38272 iterations |
| shuffle1, tt, fast mode | stopped at 53.211 ns after 1.3 CPU minutes | stopped at 243.210 ns (`xdut.xseq.xcosim.xout_row_sel0.net1`) |
| shuffle1, tt, margin mode | stopped at 143.206 ns after 2.6 CPU minutes | stopped at 123.206 ns (`xdut.xclk_sae.net1`) |
| march, own pattern, ss, fast mode | 0 errors in 32 words | 0 errors in 32 words, 18.4 CPU minutes |

Up to 503 ns the fs runs took the same number of time points (6172) with either vntol. The
run with 1 mV needed 60.5 Newton iterations a simulated nanosecond over the whole run, against 62.8 for the
first 503 ns with 0.1 mV (ngspice counts a stopped transient's statistics twice, so that
run's count is halved), so the march is not slower. The halves bench read both of its words
right at tt in both modes with the new vntol. Gear and the ADC bridge's 10 ps delay, which
came from earlier stops, stay as they are.

The fix is not complete. shuffle1 at tt still stops in both modes, in fast mode at 243.210 ns
instead of 53.211 ns and in margin mode at 123.206 ns instead of 143.206 ns, each 0.71 ns after
a rising CLK edge as before. In margin mode it is the same site as the first tt stop: the
sequencer's outputs change at 123.020 ns, and after steps of 14, 27, 55 and 90 ps WD1, WD4, WD5
and WD7 stand at 0.70 V on their way down. The node reported is again `xdut.xclk_sae.net1`, so
there the iterations do not settle even to 1 mV. A wider vntol would only move those stops
again. What is left is to find why the iterations do not settle after a long step across the
write-data and clock edges, which needs the Newton iterates at that point (ngspice prints
none), or to resolve those edges as the second grid breakpoint does for the clock, at its cost.

`make patterns` keeps the check. It writes two 62-cycle patterns from fixed seeds (distinct
bytes in every write, shuffled rows, one-half rewrites, 24 reads), runs each at tt, ss, ff, sf
and fs in both modes, and lists every run in `results/patterns.csv` with its errors, words
read, whether it finished or where it stopped, and its CPU minutes. A stop or a read error
there is a listed miss. The runs of the deck before this change are kept in
`results/patterns_219c9ae.csv`.

On commit bc158de, with vntol 1e-3 and the second grid breakpoint below, all twenty runs
finished and read all 24 words right (`tools/run_patterns.py -j 4`, `results/patterns.csv`).

## The sign-off march, and the second grid breakpoint

With the clock-gated sequencer, the kick compensation and the OTA at 5 bias units, the
sign-off run of commit d9f314a stopped the march's own pattern at sf in margin mode at
885.297 ns, node `xdut.xclk_sae.net1`, again the SAE clock buffer; the other nine marches read
all 32 words right. The CLK source's grid now has a second breakpoint 250 ps into each edge,
where `clk_seq` and `clk_sae` switch, so the solver no longer crosses them in one step. On a
copy of d9f314a with that change (and gear in the access bench) the march ran through at sf in
margin mode and at ss in fast mode, each reading all 32 words right in 17 and 18 minutes with
two runs sharing the machine, against 16 and 18 minutes in the sign-off run
(`signoff sim signoff/bosun_sram.toml march --corner sf --at margin=1 -j 1`, and `--corner ss
--at margin=0`). The breakpoint resolves the edge where the stops sit; it does not explain why
the iterations failed there, and the write-data edges that stopped shuffle1 at tt are not
covered by it.
