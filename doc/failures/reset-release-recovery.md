# First cycle opened one clock late after reset

In the first run of the sequencer netlist, RST_N reached its 45 reset pins only 0.14 ns
before the rising CLK edge meant to open cycle 0. The bench drove RST_N through a
sg13g2_buf_1, whose edge into about 100 fF of reset pins and wire took 0.5 ns, so the phase
counter missed that edge and every cycle ran 2.5 ns late against the cycle table. The bench
now releases reset 1.5 ns before that edge and drives RST_N through a sg13g2_buf_4.
