# CI over its time budget because of the march

CI runs the march ten times (five corners, two modes), and each run takes 25 to 30 CPU
minutes, about 60% of all the CPU time of a sign-off run. Eight workers therefore need two
rounds of marches, and the whole run needs more than 450 CPU minutes, which is close to an hour
on 8 cores however it is scheduled.

## Where a march run spends its time

We ran the first 150 ns of the march at tt in fast mode with `.option acct`. It took 214 s
for 2399 time points and 10827 Newton iterations on 9974 equations. Loading the devices took
196 s of that, factoring 9 s and solving 2 s, so the cost is the PSP evaluations, and it scales
with time points times iterations.

- Time points. The first 30 ns, where reset holds everything still, took 421 points, 14 a
  nanosecond, against 16 a nanosecond over the whole march. Most points are spent after the
  clock source's breakpoints (four per 2.5 ns period): at each one ngspice drops the order
  and restarts at a tenth of the step, then doubles it back to 200 ps, about eight points
  for each breakpoint.
- Iterations. The march takes 4.4 Newton iterations a point. The column bench alone takes
  2.1 and the precharge generator alone 3.6, which first suggested that the generator's loop
  set the count for the whole macro, whose every device is evaluated on every iteration. The
  next section shows that the edges set it.

## What was tried

On the same 150 ns, each against 214 s:

| Change | Time points | Iterations | Time |
|---|---|---|---|
| reltol 1e-2 | 2333 | 10286 | 202 s |
| vntol 1e-3 | 2399 | 10520 | 193 s |
| abstol 1e-7 | 2398 | 10618 | 199 s |
| trapezoidal rule | 2175 | 10393 | 195 s |
| largest step 1 ns | 2333 | 10612 | 227 s |
| CLK source edges of 100 ps | 2314 | 10371 | 219 s |
| `bypass` | 2399 | 10827 | 211 s |
| smooth tanh clock, no breakpoints | 1192 | 6571 | 148 s |
| chgtol 1e-15 | 3505 | 13138 | 240 s |
| clock as a smooth source, one breakpoint an edge | 1918 | 9582 | 219 s |

The smooth clock halves the time points only because the solver then crosses every CLK edge
in one step of 150 to 200 ps, which moves the sequencer's clock by up to a step, so it was not
kept. Giving that source one breakpoint at the start of each edge (a repeating PWL beside it)
kept the edges resolved but saved only 11% of the iterations, because each breakpoint still
costs about five points. The charge tolerance that would steer the steps through a
regeneration costs 12% here and more over a whole run; in CI it took seven of the ten marches
past signoff's 30-minute limit (see the note on the march's "timestep too small"). The precharge generator alone reached
2.9 iterations a point only with every tolerance loosened together (reltol 2e-2, vntol 1e-2,
abstol 1e-6, chgtol 1e-12), which the march cannot take.

## Where the time points go

A second look, on the first 72.5 ns of the march at tt in fast mode (the deck that
`signoff sim` writes, run alone with `.option acct`), placed each time point within its
10 ns cycle. Each of the eight CLK edges of a cycle took about ten points (the PULSE source
puts a breakpoint at both ends of its 50 ps edge; after the second ngspice restarts at a tenth
of a step of 15 ps and doubles back to 200 ps), which is 54% of all the points. The stretches
between edges took one point each 200 ps.

The iteration count per point is not the precharge generator's after all. With the clock
stopped and nothing switching, the whole macro takes 3.2 Newton iterations a point, but the
harness alone (stimulus, input buffers, no macro) also takes 3.0, and the same harness with
constant sources in place of the XSPICE stimulus takes 2.0. A constant XSPICE DAC or an ADC
bridge on its own costs nothing; a buffer switched by a DAC ramp costs about 50 iterations an
edge, against 32 for the same buffer switched by a PWL source. Iterations come from edges, and
the clock brings most of them.

## What changed

The march's CLK source is now a raised-cosine edge of 50 ps with one breakpoint at the start
of each edge (`benches/clock_smooth.spice`). On the 72.5 ns:

| CLK source | Time points | Iterations | Time |
|---|---|---|---|
| PULSE, 50 ps linear edges | 1068 | 5150 | 132 s |
| raised cosine, one breakpoint an edge | 730 | 4128 | 109 s |
| the same with a 1 ns largest step | 725 | 4349 | 117 s |

The operating point is about 25 s of each, so the transient itself took 22% less. Six whole
marches with the trapezoidal rule, started together with two more that stopped within six
minutes, took 18.6 to 20.9 minutes each, against 27 to 28
minutes for the first round of eight in the CI run of commit 5d28f4a. The solver now crosses a
CLK edge in steps of 20 and 40 ps instead of 5 to 30 ps, which a logic-level check can take;
the timing benches (access, power) keep the linear source. The access bench was tried with
the smooth source: it ran 20% faster, and gave 1.89 to 2.70 ns where it finished, but at tt,
-40 C it stopped at 20.9 ns with "timestep too small" (see the march's note on that message),
so it was not kept.

The offset bench now bisects seven times over +/-51.2 mV instead of eight over +/-102.4 mV.
The intervals are the same, so every offset within +/-51.2 mV comes out unchanged, and each
sample runs one transient fewer. A largest step of 40 ps instead of 20 ps was tried and not
kept: at ff in fast mode 6 of the 30 samples moved up by one bisection step (0.8 mV), all the
same way, and the sigma went from 7.49 to 7.59 mV.

## Where this leaves CI

In the clean-clone CI run of commit efd4081 the ten marches took 235.7 CPU minutes (22.5 to
24.9 minutes each, eight at a time) against 252.0 in the run of commit 5d28f4a, and the whole
run 415 CPU minutes and 54 minutes of wall time against 435 and 57. The marches are slower
together than alone: seven of them beside lighter runs took 19.6 to 20.8 minutes each. CI is
still 4 minutes over the 50 aimed at, and by its total: 415 CPU minutes need 52 minutes on
eight cores. What is left to try is the access bench with the smooth source and gear (it ran
20% faster with the smooth source but stopped once with the trapezoidal rule), and fewer Newton
iterations at the march's edges.
