# March stopped with "timestep too small"

The march and the halves bench run the whole macro with the co-simulated sequencer, a
raised-cosine CLK source with one breakpoint at the start of each edge, gear (maxord 2), KLU
and reltol 5e-3. On its own pattern the march runs through at all ten sign-off points. A random
pattern of 62 cycles through the same deck stopped at ss in fast mode (564.4 ns, node `clk`)
and at sf in margin mode (605.468 ns, node `xdut.xclk_sae.net1`); the trapezoidal rule or the
linear CLK source let both finish, while Sparse and `rshunt = 1e12` left the sf stop at the same
instant. Earlier settings stopped at other corners and times (tt at 113.6 ns with a 300 ps
d_cosim delay, fs in margin mode at 133.5 ns with the trapezoidal rule, ss in margin mode at
9.2 ns with `xmu = 0.3`). This note says what the stops have in common and what is still open.

## What the reported step means

Every stop reported a step of 2.5e-22 s. That figure is not a measured gap between two events.
The march's largest step is 200 ps, so ngspice's smallest step (delmin) is 1e-11 of it, 2e-21 s.
After a failed step ngspice divides the step by 8. The first time the result falls below
delmin it retries at delmin, and the second time it stops. A run whose every retry fails
therefore always ends with a step of delmin / 8 = 2.5e-22 s, whatever step it started from
(200 ps reaches it after twelve failures). The figure only says that no step from the last
accepted point converged. Two events a hair apart would make one forced short step, which
converges or not like any other, and a stop that comes back at the same instant with Sparse
and with `rshunt` does not depend on round-off, as a collision of two computed times would.

## Where the stops sit

Both stops sit on the macro's own clock tree, one or two time points after the sequencer's
and the sense amplifiers' clocks (`clk_seq`, `clk_sae`) have switched. The solver crosses
those nets in one long step at almost every edge. The smooth CLK source puts a breakpoint at
the start of each source edge, and after it the step roughly doubles each point (3, 7, 14, 27,
51, 84 ps at sf). The bench driver's `clk` switches 60 to 130 ps into the edge and is resolved,
but the pin buffer and the two clock buffers inside the macro follow 200 to 470 ps into the
edge, when the step is back above 100 ps. The truncation-error test does not stop this,
because the charges on these nets (1 to 5 fC) are below chgtol (1e-14 C).

The shuffle1 pattern (`make patterns`, seed 1) ran through at both points with the same deck;
the figures below come from the schematic netlists in those runs (`signoff sim
patterns/patterns.toml march_shuffle1 --corner ss --at margin=0` and `--corner sf --at
margin=1`, with the clock nets added to the saved vectors):

| Net | Step across mid-supply, ss fast (median, largest) | Steps over 100 ps, ss fast | Step across mid-supply, sf margin (median, largest) | Steps over 100 ps, sf margin |
|---|---|---|---|---|
| `clk` (bench driver) | 75, 84 ps | 0 of 506 | 63, 87 ps | 0 of 506 |
| `xdut.clk_pin` | 116, 138 ps | 314 of 506 | 82, 111 ps | 63 of 506 |
| `xdut.clk_seq`, `xdut.clk_sae` | 155, 193 ps | 505 of 506 | 123, 172 ps | 502 of 506 |

At the edges of the two stops, the shuffle1 runs show:

- sf, margin mode, rising CLK edge at 605.0 ns: time points at 605.183, 605.288 and 605.460 ns.
  In the last two steps (105 and 172 ps) `clk_sae` goes from 0.00 to 0.11 to 0.99 V and the
  buffer's inner node `xclk_sae.net1` from 1.09 to 0.49 to 0.03 V. The ADC bridge sees
  `clk_seq` above mid-supply only at 605.460 ns, so the co-simulated sequencer's clock event
  is at 605.470 ns, 2 ps after the instant of the reported stop.
- ss, fast mode, falling CLK edge at 563.75 ns: `clk_pin` falls from 1.17 to 0.15 V in one
  step of 116 ps, then `clk_seq` and `clk_sae` from 1.15 to 0.08 V in one of 134 ps, ending at
  564.172 ns; the sequencer's clock event follows at 564.182 ns and the next point is at
  564.359 ns, 40 ps before the reported stop. Each net overshoots the 1.08 V supply by 70 to
  90 mV in the step before it falls.

The same long steps also make the co-simulated sequencer's clock late by a varying amount:
its event comes 10 ps after the first point past the crossing, a median of 353 ps (sf) and
467 ps (ss) after the start of the source edge. This only makes the co-simulated outputs
later, which the `march_sequencer_late` row allows.

What the runs do not show is why, after such an edge, no step converges on one pattern and
every step does on another. Neither random pattern stopped at ss in fast mode or sf in margin
mode (shuffle2 ran through at ss in fast mode too), so no stop could be traced point by point
here, and ngspice prints no per-iteration detail.

## What was tried

Each change was run on the first 100 ns of shuffle1 at sf in margin mode, from a copy of the
pattern deck with that one change, and compared with the deck as it is (6190 Newton
iterations, 1189 accepted points):

| Change | Iterations | Accepted points | `clk_seq` crossed in one step of |
|---|---|---|---|
| none | 6190 | 1189 | 113 ps |
| a 10 pF capacitor on a copy of `clk_seq` (B source), to make its edge visible to the truncation test | 6647 | 1238 | 114 ps |
| the same on copies of `clk_seq` and `clk_pin` | 7062 | 1344 | 113 ps |
| largest step 100 ps | 6956 | 1543 | 100 ps |
| chgtol 1e-15 | 8060 | 1720 | 70 ps |
| chgtol 1e-15, no breakpoint grid | 6155 | 1107 | 200 ps (whole edge) |
| copies of CLK and `clk_seq` on 10 pF, no breakpoint grid | 5177 | 864 | 200 ps (whole edge) |

A capacitor on a copy of a clock net does not help, because with `xtrtol = 15` and reltol
5e-3 the truncation test accepts an error of 7.5% of a charge, however large. Every change
that shortens the steps across the clock tree costs 12 to 30% more iterations, and the two
that are cheaper cross the whole edge in one step. None of them was kept.

## Fix

No change to the march's numerics is made here; gear and the 10 ps ADC bridge stay as they
are. Gear replaced the trapezoidal rule after the plain and the damped rule each left one or
two of the ten march runs stopped, and the ADC bridge's delay went from 1 ps to 10 ps after
it was seen to force a 1 ps step straight after a 200 ps one at ss; the `seq_delay` bench holds
the co-simulated outputs no earlier than the transistor netlist's, by 21.3 ps at ss.

The random patterns are kept as a check outside CI: `make patterns` writes two 62-cycle
patterns from fixed seeds (`tools/write_patterns.py`, distinct bytes in every write, shuffled
rows, one-half rewrites, 24 reads), runs each through the march deck at tt, ss, ff, sf and fs
in both modes, and lists every run in `results/patterns.csv` with its errors, words read,
whether it finished or where it stopped, and its CPU minutes. A stop or a read error there is
a listed miss. What remains is to resolve the clock tree's edges without slowing the march:
the step after the source's breakpoint must be short again when `clk_pin`, `clk_seq` and
`clk_sae` switch, 200 to 470 ps later.
