* CLK source for the march and halves benches: 400 MHz, raised-cosine 50 ps edges, rising at multiples of 2.5 ns
* and falling the fraction duty of a period later.
*
* The march judges logic levels, so it pays for each CLK edge once. A PULSE edge has a
* breakpoint at each end; after each one ngspice drops to a tenth of the step and doubles it
* back, about ten time points an edge, or 54% of the march's points. This source has one
* breakpoint at the start of each edge (from the repeating grid beside it) and none at its
* end, so the solver crosses the edge in steps of 10, 20 and 40 ps and needs about five points
* (doc/failures/ci-time-march-cost.md). The harness's sg13g2 buffer shapes the edge the
* macro sees, as with the linear source.
*
* Where the macro's own clock buffers switch, 100 to 300 ps into each edge, the decks' largest
* step of 100 ps keeps the solver's steps short; that limit is what keeps Newton from diverging
* across a long step (doc/failures/march-timestep-too-small.md).
Vgrid clk_grid 0 PWL(0 0 {duty * 2.5n} 1 2.5n 0) r=0
Rgrid clk_grid 0 1k
Bclk clk_src 0 V = vdd * ((0.5 - 0.5 * cos(pi * min(max((time - 2.5n * floor(time / 2.5n)) / 50p, 0), 1)))
+ - (0.5 - 0.5 * cos(pi * min(max((time - 2.5n * floor(time / 2.5n) - duty * 2.5n) / 50p, 0), 1))))
