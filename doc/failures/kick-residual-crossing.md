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

The kick bench at the five sign-off corners and the five crossings, both modes
(`signoff sim crossings/crossings.toml kick --corner
ff,ss_hot_high_wcs,ff_hot_low_wcs,tt,ss,sf,fs,ff_hot_low_bcs,ss_cold_bcs,ff_cold_high_bcs
--at margin=0,1 -j 2`, schematic):

| Corner | Fast mode, mV | Margin mode, mV |
|---|---|---|
| tt | 2.83 | -3.22 |
| ss | 1.86 | 0.78 |
| ff | 2.44 | -8.11 |
| sf | -0.88 | -3.13 |
| fs | 5.57 | -1.47 |
| ss_cold_bcs | -1.27 | -0.98 |
| ff_hot_low_wcs | 7.52 | 0.10 |
| ff_hot_low_bcs | 2.05 | -4.00 |
| ss_hot_high_wcs | 8.11 | -1.27 |
| ff_cold_high_bcs | -0.88 | -8.69 |

The worst magnitude is 8.69 mV, in margin mode at ff, -40 C, 1.32 V with fast passives.
The crossing itself (`signoff sim crossings/crossings.toml kick --corner ff_hot_low_wcs --at
margin=0 -j 1`) gives 7.52 mV.
