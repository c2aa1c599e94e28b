# Kickback residual over its limit at fast, hot, low supply with slow passives

The crossings run (`make crossings`, results in `results/crossings.csv`) put the kick bench's
mean offset at 15.72 mV in fast mode with fast transistors, 105 C, 1.08 V and the resistors
and capacitors at their worst-case-slow extreme, against the 15 mV of the project row
`offset_mean`. With fast passives at the same supply and temperature it was 7.72 mV, and slow
transistors, 105 C, 1.32 V with slow passives gave 14.94 mV.

## Cause

The reference sample capacitor was a 17 fF cap_cmim, while the bit line's load is junction,
gate and wire capacitance. The StrongARM's input pair kicks both nodes by about the same charge
when SAE rises, so the cap_cmim's 10% spread between the passive extremes turns into a
difference of the two kicks. With the compensating dummies of the precharge switch in place
(see "Cell read with its bit line kicked above precharge") and the sample still a 17 fF
cap_cmim, the kick bench gave these signed offsets in fast mode at ff, 105 C, 1.08 V:

| Passives | offset_signed_mv |
|---|---|
| slow (ff_hot_low_wcs) | 17.68 |
| fast (ff_hot_low_bcs) | 2.05 |

That is 15.6 mV from the passives alone. Margin mode sits 10 to 16 mV lower than fast mode at
the same corner, so the worst pair (fast mode at ss, 105 C, 1.32 V with slow passives against
margin mode at ff with fast passives) was 27 mV apart, too close to the 30 mV the row allows
either side of zero. A larger or smaller cap_cmim moves both modes by the same amount, about
5 mV per fF in fast mode, so resizing it only centres the spread and cannot shrink it.

## Fix

The sample capacitance is now split between a 1.9 um by 1.9 um cap_cmim (5.4 fF) and M34, a
6 um sg13_lv_nmos held off with its gate on VSS and its source and drain on `ref_sample`,
which adds about 11 fF of junction and overlap capacitance. The sample then follows the bit
line's own mix of junction and fixed capacitance over the corners, and the passives' share of
the spread halves (7.52 mV at slow passives against 2.05 mV at fast ones). The dummy pMOS on
the sample (M32) was widened to 4.4 um to centre the residual.

The dummies are now released as SAE rises (see "Cell read with its bit line kicked above
precharge"), so both inputs carry their kicks when the StrongARM decides. M32 kept its 4.4 um.
The kick bench at the five sign-off corners
(`signoff sim signoff/bosun_sram.toml kick --corner tt,ss --at margin=0,1 -j 3` and
`--corner ff,sf,fs --at margin=0,1 -j 1`) and at the five crossings
(`signoff sim crossings/crossings.toml kick --corner
ss_cold_bcs,ff_hot_low_wcs,ff_hot_low_bcs,ss_hot_high_wcs,ff_cold_high_bcs --at margin=0,1
-j 1`), schematic, signed offsets:

| Corner | Fast mode, mV | Margin mode, mV |
|---|---|---|
| tt | -0.68 | -4.79 |
| ss | -1.66 | -0.49 |
| ff | 1.27 | -6.93 |
| sf | -4.20 | -3.42 |
| fs | 2.64 | -3.22 |
| ss_cold_bcs | -4.79 | -1.07 |
| ff_hot_low_wcs | 5.18 | -1.27 |
| ff_hot_low_bcs | 0.49 | -3.81 |
| ss_hot_high_wcs | 4.20 | -3.42 |
| ff_cold_high_bcs | -4.40 | -9.47 |

The worst magnitude is 9.47 mV, in margin mode at ff, -40 C, 1.32 V with fast passives, and the
crossing itself (ff_hot_low_wcs, fast mode) gives 5.18 mV. The values run from -9.47 to
+5.18 mV, so the centre sits 2.1 mV below zero, less than 0.1 um of M32.

Since the column was drawn, C1 is 2.9 um square (12.6 fF), sized with the extracted bit line
(`doc/failures/offset-with-drawn-bit-line.md`).
