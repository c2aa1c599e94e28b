# Cell read with its bit line kicked above precharge

The lowered precharge exists to ease the read disturb, but the cell never sees BL at VPC. When PRE_N rises, the 6 um precharge switch pushes its overlap and channel charge into the floating bit line (about 23 fF with the sense amplifier's input), and BL settles 130 to 175 mV above VPC before any word line rises. In margin mode at tt that is 0.73 VDD instead of 0.6 VDD, close to the fast-mode level.

The snm bench now measures this in the same run. A transient of one column's bit line (in these runs the real column, with word lines off and every cell holding 1, so no cell current moves BL) with its sense amplifier opens the switch with PRE_N from an sg13g2_buf_16 loaded by 274 fF for the other columns, and reads BL 1 ns after PRE_N crosses mid-supply. The butterflies are then run again with BL held at VPC plus that kick, which gives `snm_float_mv`, and `kick_cost_mv` is `snm_mv` less `snm_float_mv`. The committed bench replaces the column in that transient with its precharge switch and a 14 fF lump, which cuts a run from about 7.5 s to 2.9 s of CPU; against the real column it agreed within 0.6 mV on the kick and 0.02 mV on the SNM at the corners compared.

## Measured

Margin mode, from `signoff sim build/h_snm/snm.toml snm --corner X --samples 30 -j 2` (one run per corner, fixed seeds). The kick and the cost are the nominal run's, and the SNM figures are mean minus 3 sigma of the 30 samples.

| Corner | kick_mv | snm_mv | snm_float_mv | snm_gain_mv | kick_cost_mv |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 156.0 | 215.9 | 205.9 | 20.65 | 9.0 |
| ss, 1.08 V, -40 C | 132.5 | 245.4 | 232.6 | 19.29 | 10.9 |
| ff, 1.32 V, 105 C | 175.3 | 161.4 | 146.2 | 30.68 | 13.8 |
| sf, 1.08 V, -40 C | 142.9 | 236.7 | 230.3 | 14.37 | 5.9 |
| fs, 1.08 V, 105 C | 133.3 | 153.2 | 141.4 | 22.83 | 10.3 |

Fast mode, no mismatch, from `signoff sim build/h_snm/snm.toml snm --corner tt,ss,ff,sf,fs --samples 0 --at margin=0 -j 2`. Here `snm_gain_mv` compares the fast-mode precharge with VDD.

| Corner | kick_mv | snm_mv | snm_float_mv | snm_gain_mv | kick_cost_mv |
|---|---|---|---|---|---|
| tt | 150.8 | 242.2 | 236.4 | 10.57 | 5.8 |
| ss | 136.5 | 268.9 | 264.8 | 7.43 | 4.1 |
| ff | 161.9 | 182.9 | 174.4 | 15.53 | 8.5 |
| sf | 141.2 | 267.4 | 263.1 | 7.84 | 4.4 |
| fs | 128.7 | 176.4 | 170.5 | 11.05 | 5.8 |

At ss in fast mode BL goes from 0.81 V to 0.947 V, as seen in the march. The kick costs about half of what the lowered precharge gains over a VDD precharge, at every corner and in both modes (44% at tt in margin mode, 56% at ss). The margin-mode read SNM at the floating level still clears 100 mV (141 mV at fs), but the gain at tt falls from 20.65 mV to 11.6 mV, below the 20 mV the specification asks for.

## Fix

We propose a charge-compensating dummy, which we have not applied to the circuits yet. The dummy is a 3 um pMOS (half the switch, L = 0.13 um) with source and drain on BL, placed in `bosun_precharge_switch` and driven by PRE, a local inverter's output from PRE_N, so the cell gains a VSS pin. As PRE falls, the dummy takes back about the charge the switch injects. The sense amplifier's reference sample needs the same treatment to stay matched, because its own pMOS sample switch (6.8 um) kicks the sample capacitor by 100 to 150 mV on the same edge, and this kick is what keeps the read-1 margin today. A 3.4 um dummy (scaled by 6.8/6) on `ref_sample`, gated by the amplifier's existing `pre` net, keeps the reference kick tracking the bit line's.

A copy of the snm deck with both dummies and an sg13g2_inv_1 as the inverter (`signoff sim build/h_snm/snm.toml snm_dummy --corner tt,ss,ff,sf,fs --samples 0 --at margin=1,0 -j 2`) gives these results with no mismatch.

| Corner, mode | kick_mv | ref_kick_mv | kick_cost_mv | BL minus reference kick, now, mV | BL minus reference kick, with dummies, mV |
|---|---|---|---|---|---|
| tt, margin | -3.3 | -20.3 | -0.3 | 32.8 | 17.0 |
| ss, margin | 0.4 | -12.9 | 0.2 | 29.6 | 13.2 |
| ff, margin | -12.1 | -36.0 | -1.3 | 33.1 | 23.9 |
| tt, fast | -19.4 | -22.5 | -0.9 | 17.3 | 3.1 |
| ff, fast | -35.6 | -41.8 | -2.2 | 11.9 | 6.2 |

The kick cost is 0.2 mV or less at all five corners in both modes (negative where BL settles below VPC), so the full gain of the lowered precharge is available. The BL-to-reference difference stays positive and is smaller than today, which favours the read of 0 and uses up 10 to 20 mV of the read of 1's extra margin. Both dummies add about 4 fF when on, to BL and to the sample capacitor in proportion. The settle, access, offset, kick and march benches must therefore be rerun once the change is made.

We rejected the other two options. A slower PRE_N edge helps little in margin mode, because the switch turns off once PRE_N passes VPC less its threshold (about 0.3 V) and the rest of the swing couples through the overlap capacitance at any rate. With an sg13g2_buf_4 driving PRE_N (300 ps rise at tt) the kick is still 144 mV, and with an sg13g2_buf_1 (1.2 ns) it is 112 mV (`signoff sim build/h_snm/snm.toml kick_trim --corner tt,ss --samples 0 --at margin=1,0 -j 2`). A narrower switch scales the kick with its width, but the 6 um is set by the 2 ns settling at ss, -40 C.
