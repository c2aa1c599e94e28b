# Cell read with its bit line kicked above precharge

## Cause

The lowered precharge exists to ease the read disturb, but the cell never saw BL at VPC. When
PRE_N rose, the 6 um precharge switch pushed its overlap and channel charge into the floating
bit line (about 23 fF with the sense amplifier's input), and BL settled 130 to 175 mV above VPC
before any word line rose. In margin mode at tt that was 0.73 VDD instead of 0.6 VDD, close to
the fast-mode level, and the charge went back to the hold capacitor at every precharge. The
reference sample was lifted by 100 to 150 mV in the same way by its own pMOS sample switch.

The snm bench measures this in the same run. A transient of the precharge switch cell with a
14 fF lump for the rest of the column and a sense amplifier opens the switch with PRE_N from an
sg13g2_buf_16 loaded by 274 fF for the other columns, and reads BL (`kick_mv`) and the
reference sample (`ref_kick_mv`) 1 ns after PRE_N crosses mid-supply. The butterflies are then
run again with BL held at VPC plus that kick. This gives `snm_float_mv`, its gain over a VDD
precharge (`snm_float_gain_mv`, next to `snm_gain_mv` at VPC) and `kick_cost_mv`, which is
`snm_mv` less `snm_float_mv`. Against the real column the lump agreed within 0.6 mV on the
kick and 0.02 mV on the SNM at the corners compared.

Before the fix, in margin mode, the kick cost 9.0 mV of SNM at tt (156 mV of kick) and 13.8 mV
at ff (175 mV), which left 11.6 mV of the 20.65 mV gain at tt. In fast mode the kick was 129 to
162 mV. BL went from 0.81 V to 0.947 V at ss in fast mode, as seen in the march.

## Fix

Both nodes now get a dummy that takes the charge back on the same edge.

| Device | Cell | Size | Gate | Role |
|---|---|---|---|---|
| MDUMMY | bosun_precharge_switch | pMOS 3 um / 0.13 um, source and drain on BL | PRE | half of MPC |
| MPRE_P, MPRE_N | bosun_precharge_switch | 0.6 um and 0.3 um | PRE_N | local PRE inverter, so the cell has a VSS pin |
| M32 | bosun_sense_amp | pMOS 4.4 um / 0.13 um on `ref_sample` | `pre` | dummy of the 6.8 um sample switch M4 |
| M33 | bosun_sense_amp | nMOS 0.6 um / 0.13 um on `ref_sample` | PRE_N | dummy of the 0.6 um sample switch M3 |
| C1 and M34 | bosun_sense_amp | 5.4 fF cap_cmim and a 6 um nMOS held off | | sample capacitance, part junction |

As PRE_N rises, MPC turns off and the inverter then pulls PRE down, so MDUMMY forms its
channel only once BL floats. The inverter is small on purpose. It toggles in 16 columns every
cycle, and a slow PRE edge only delays the dummy, which is done long before a word line rises.

On the bit line the half-width dummy works as planned. In margin mode the kick is now between
-12 and +0.2 mV and costs at most 0.11 mV of SNM, so the floating-level gain is the full gain
of the lowered precharge. In fast mode MPC gives a larger share of its channel charge to the
low-impedance VPC side, so the same dummy overshoots and leaves BL 6 to 36 mV below VPC, which
helps the SNM a little.

On the reference sample, half-width dummies (3.4 um, no M33) left the sample 13 to 36 mV low,
and the kick bench's mean offset spread from -13.0 mV to +19.0 mV over the five corners and the
crossings, both modes (`signoff sim crossings/crossings.toml kick` at the corners of the table
in "Kickback residual over its limit at fast, hot, low supply with slow passives"). What
matters is the offset the StrongARM sees, that is the difference of the two kicks together with
the evaluation kick, and not the reference kick alone. M32's width shifts that offset in both
modes alike (about 36 mV per um, from runs at ff in margin mode and at ss_hot_high_wcs in fast
mode with the width edited in the netlist), so it is used to centre the offset. M33 narrows the
gap between the modes by 5 mV, and M34 halves the spread that the cap_cmim brings between the
passive extremes. The sample now sits 20 to 57 mV low, with the kick bench's worst magnitude at
8.69 mV over all 20 runs (see the note above).

## Measured

Both dummies in, no mismatch, from the schematic: `signoff sim signoff/bosun_sram.toml snm
--corner tt,ss,ff,sf,fs --samples 0 --at margin=1,0 -j 2`. The gains are taken against a VDD
precharge on the same devices.

| Corner | Mode | kick_mv | ref_kick_mv | snm_mv | snm_float_mv | snm_gain_mv | snm_float_gain_mv |
|---|---|---|---|---|---|---|---|
| tt | margin | -3.36 | -28.35 | 252.24 | 252.52 | 20.65 | 20.93 |
| ss | margin | 0.22 | -19.65 | 280.73 | 280.62 | 19.29 | 19.18 |
| ff | margin | -12.07 | -45.31 | 198.08 | 199.33 | 30.68 | 31.93 |
| sf | margin | -1.18 | -21.24 | 273.98 | 274.04 | 14.37 | 14.44 |
| fs | margin | -2.89 | -26.23 | 188.13 | 188.51 | 22.83 | 23.21 |
| tt | fast | -19.36 | -34.92 | 242.16 | 243.02 | 10.57 | 11.43 |
| ss | fast | -6.39 | -20.87 | 268.87 | 269.08 | 7.43 | 7.64 |
| ff | fast | -35.52 | -57.21 | 182.93 | 185.13 | 15.53 | 17.73 |
| sf | fast | -13.42 | -28.02 | 267.44 | 267.90 | 7.84 | 8.30 |
| fs | fast | -16.23 | -29.09 | 176.35 | 177.20 | 11.05 | 11.89 |

The other rows rerun with both dummies in, from the schematic, worst case of each:

| Row | Limit | Worst | Where | Command |
|---|---|---|---|---|
| snm_margin | 100 mV min | 154.35 mV | fs | `signoff sim signoff/bosun_sram.toml snm --corner tt,ss,ff,sf,fs --samples 30 --at margin=1 -j 1` |
| snm_float_margin | 100 mV min | 154.74 mV | fs | same run |
| snm_gain (stretch, tt only) | 20 mV min | 20.65 mV (20.93 mV at the floating level) | tt | same run, nominal sample |
| offset_mean | 15 mV max | 8.69 mV | ff_cold_high_bcs, margin (crossing); 8.11 mV at ff, margin | see "Kickback residual over its limit at fast, hot, low supply with slow passives" |
| offset_sigma | 8 mV max | not measured: 20 of 300 runs stopped (18 at ss, 2 at sf, margin mode); 5.56 mV at ff, fast mode, where measured | ss, margin | `signoff sim signoff/bosun_sram.toml offset --corner tt,ss,ff,sf,fs --at margin=0,1 --samples 30 -j 1` |
| access_fast | 3.5 ns max | 2.80 ns | ss, 105 C | `signoff sim signoff/bosun_sram.toml access --corner tt,ss,ff,sf,fs --at temp=-40,105 -j 1` |
| read_margin_one | 40 mV min | 108.9 mV | fs, 105 C | same run |
| read_margin_zero | 40 mV min | 203.1 mV | ss, -40 C | same run |
| write_time | 1.5 ns max | 0.178 ns | ss, -40 C | `signoff sim signoff/bosun_sram.toml write --corner tt,ss,ff,sf,fs --at temp=-40,105 -j 1` |

The offset runs that stopped are not a resolution problem of the bench. With the kicks gone,
the sense amplifier's inputs sit about 120 mV lower in margin mode, and at ss, -40 C the
StrongARM no longer decides a read of 0 within the 1.25 ns SAE pulse (see "StrongARM too slow
at the compensated margin-mode levels"). The settle, march and power benches were not rerun
here.

The dummies cost power. Every cycle the new inverter charges MDUMMY's gate and its own
drains, and the amplifier's `pre` net now carries M32. One column with its amplifier, driven
by an sg13g2_buf_16 at 100 MHz, takes 19.7 fJ more a cycle than before at tt, 1.2 V (163.8
against 144.1 fJ, from a transient of the old and new cells side by side, each on its own
supply, run through `signoff sim` at tt), which
is 31.5 uW for the 16 columns. The power_fast row stood at 0.897 mW against 0.9 mW before this
change, so it will be over its limit until the savings planned elsewhere are made.
