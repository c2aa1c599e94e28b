# Access bench stopped with "timestep too small"

After the sequencer was clock-gated and the kick compensation went in, the sign-off run of
commit d9f314a stopped two of the ten access runs with "timestep too small" and a step of
2.5e-22 s: ff at 105 C at 0.76 ns (node `rst_n`, inside the reset cycle) and fs at 105 C at
23.4 ns (the bench's CLK driver, `xclk_drv.net1`). The other eight runs finished. The access
bench integrated with the trapezoidal rule, which the march had left for the same kind of stop
(see the note on the march).

## Fix

The access bench now integrates with gear (second order), as the march does. A copy of the
project at d9f314a with only that change ran all ten access runs through (`signoff sim
signoff/bosun_sram.toml access --corner tt,ss,ff,sf,fs --at temp=-40,105 -j 6`):

| Corner | access_ns, trapezoidal | access_ns, gear | read_margin_one_mv, trapezoidal | read_margin_one_mv, gear |
|---|---|---|---|---|
| tt, -40 C | 2.2022 | 2.1883 | 131.4 | 133.2 |
| ss, -40 C | 2.7551 | 2.7559 | 111.5 | 114.3 |
| ss, 105 C | 2.7639 | 2.7663 | 110.7 | 109.8 |
| ff, 105 C | stopped | 1.9940 | stopped | 145.5 |
| fs, 105 C | stopped | 2.4946 | stopped | 108.4 |

Where both finished, the two rules agree within 14 ps on the access time, 3 mV on the read of
1's margin and 16 mV on the reads of 0's (which are 170 to 790 mV). Like the march's, this removes the stops seen rather than their cause.
