# Mean offset moved by the drawn bit line

With the column simulated as its extraction, the kick bench's mean offset at tt went from
0.7 mV to -23.7 mV in fast mode (limit 15 mV) and from 4.8 mV to -6.9 mV in margin mode
(`signoff sim signoff/bosun_sram.toml kick --corner tt --at margin=0,1 -j 2`, on the
schematic column and on the extracted one). BL is about 34 fF with the amplifier instead of
21 fF, while the reference sample stayed at about 20 fF. The StrongARM's input pair pulls both
of its inputs down as it evaluates, and BL, now the heavier side, dips less than the sample, so
BL reads high. The effect is largest in fast mode, where the inputs sit at 0.65 to 0.75 VDD and
the pair is furthest on. The coupling that the layout adds between BL and PRE_N or HOLD (0.11
and 0.21 fF) moves BL by a few millivolts at most and is not the cause.

## Fix

The sample's cap_cmim grew with the bit line, the rest of the sample (M34's junction, both
dummies) unchanged. Kick bench, extracted column, mean offset in mV (fast mode, margin mode; blank: not run):

| C1 | tt | ss | ff |
|---|---|---|---|
| 1.9 um square, 5.4 fF | -23.7, -6.9 | | |
| 2.9 um square, 12.6 fF | 0.3, 5.8 | 0.5, 7.5 | 1.1, 7.3 |
| 3.5 um square, 18.4 fF | 15.1, 14.2 | 11.6, 10.6 | 19.4, 18.8 |

12.6 fF was kept. At sf and fs it gave 9.1 mV at most (sf, margin mode). The benches that
stood a lumped capacitor for the column (offset, snm, mode_change, ota, ota_offset, startup)
now take the extracted column's BL from the bl_cap bench, 30.6 fF at tt, less the 9 fF of
the precharge switch that each of them draws itself: 22 fF beside a drawn amplifier (offset,
snm, mode_change), and 25 fF where the capacitor stands for the amplifier's 3 fF as well (ota,
ota_offset, startup, unchanged). The figures at every corner are the sign-off run's, in the README.
