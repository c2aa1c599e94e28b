# March stopped with "timestep too small"

With d_cosim's delay set below its 1 ns default, some march runs stopped with "timestep too
small" and a step of about 1e-22 s, at a clock buffer node, and not always at the same corner:
at tt at 113.6 ns with a 300 ps delay (`xdut.xclk_sae.net1`, reproduced here with KLU and the
trapezoidal rule), and at ss in fast mode and sf in margin mode with 330 ps. A step that small
points at two breakpoints a hair apart rather than at the circuit. Two things in the bench
made such pairs likely. The request inputs changed exactly on CLK's rising edges, so every
input ramp's breakpoints fell on the clock source's own, computed two ways. And each bridge
event lands at an analog crossing time plus a fixed delay, which can fall next to a source
edge at one corner and not at another.

We moved the request inputs to 4 ns before the edge that samples them, 0.25 ns clear of any
CLK edge, and the march integrates with gear (maxord 2), which ran through every case that had
stopped. Gear costs about 8% more time than the trapezoidal rule on the first 125 ns of the
march. To pay for it, the march runs at reltol 5e-3 (it judges logic levels; the access bench
judges the read margins at the default tolerances), which read all 32 words at ss in fast mode
in 21.2 minutes against 23.4 minutes at reltol 3e-3.

This did not close the problem. In the clean-clone CI sign-off run after these changes, the
march at ss in fast mode stopped at 504.8 ns with a step of 2.5e-22 s at `xdut.clk_sae`, under
gear, while the other nine runs read every word. The same corner had run through at
reltol 5e-3 before the precharge generator's currents were cut, so the stop moves with the
circuit's exact time points. The colliding pair is still to be found; the next step is to
print the breakpoint list around the stop and to quantise the bridge events to a grid clear
of the clock source's breakpoints. function_corners stays on the pending list until then.
