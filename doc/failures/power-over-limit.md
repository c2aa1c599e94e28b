# Macro power over the limit at typical

The power bench (fast mode, 100 MHz, alternating reads and writes, the sequencer as
transistors) gave 0.986 mW at tt against the 0.9 mW limit. The precharge generator alone
takes about 290 uW (its OTA draws 204 uA against a 200 uA budget), and the rest is not yet
broken down between the sequencer, the control buffers, the sense amplifiers and the bit
lines. The next step is a per-supply breakdown in the power bench, then the largest share.
The row stays on the pending list with this figure.
