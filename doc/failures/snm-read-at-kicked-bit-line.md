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

Both nodes get a dummy that takes the charge back while the word line is up. The bit line's
dummy sits in `bosun_precharge_switch` beside the switch it compensates (MDUM), so that in the
drawn column it shares the switch's bit-line contact and layout surroundings. The sample's
dummies and the latch that drives every dummy gate sit in the sense amplifier, which hands
`HOLD` to the precharge switch of its column.

| Device | Size | Gate | Role |
|---|---|---|---|
| MDUM (precharge switch) | pMOS 3 um / 0.13 um, source and drain on BL | `HOLD` | half of the precharge switch MPC |
| M32 | pMOS 4.4 um / 0.13 um on `ref_sample` | `HOLD` | dummy of the 6.8 um sample switch M4 |
| M33 | nMOS 0.6 um / 0.13 um on `ref_sample` | `hold_n` | dummy of the 0.6 um sample switch M3 |
| C1 and M34 | 5.4 fF cap_cmim and a 6 um nMOS held off | | sample capacitance, part junction |
| M36 to M49 | 0.3 um to 0.6 um, M48 1.5 um | | latch and gates that drive `HOLD` |

The dummies are on from the rise of PRE_N until SAE rises, and off from then until the end of
the next precharge. A NOR latch holds that state, with `sensed` set by SAE and cleared by the
amplifier's local `pre`:

| Net | Function |
|---|---|
| `sensed_n` | NOR(SAE, `sensed`) |
| `sensed` | NOR(`pre`, `sensed_n`) |
| `hold_n` | NOR(`pre`, `sensed`), drives M33 |
| `HOLD` | NOT(`hold_n`), drives M32 and MDUM |

During precharge `HOLD` is high and the pMOS dummies are off. When PRE_N rises, `HOLD` falls,
and the dummies form their channels as the switches open, so BL and the sample stay at their
taps while the word line is up. When SAE rises the latch sets and `HOLD` rises (about 0.2 ns
after SAE at tt, in the deck described under Power), which hands both kicks back to the StrongARM's inputs at the same time. The
amplifier therefore decides at the kicked levels it was designed for (see "StrongARM too slow
at the compensated margin-mode levels"). `HOLD` stays high after SAE falls and through the next
precharge, so the dummy gates toggle once a cycle. In a write cycle there is no SAE, and `HOLD`
rises when the next precharge starts.

We first switched the dummies from PRE directly, with the BL dummy's gate driven by its own
inverter of PRE_N in the precharge switch. That read the cell at VPC as well, but it also left the StrongARM's
inputs about 120 mV lower in margin mode, and at ss, -40 C the amplifier could not decide in
the 1.25 ns margin-mode SAE pulse.

On the bit line the half-width dummy cancels the kick in margin mode. In fast mode the switch
gives a larger share of its channel charge to the low-impedance VPC side, so the same dummy
overshoots and leaves BL below VPC, which helps the SNM a little. On the reference sample what
matters is the offset the StrongARM sees, which is the difference of the two kicks together with
the evaluation kick. M32's width shifts that offset in both modes alike (about 36 mV per um), so
it is used to centre the offset. M33 narrows the gap between the modes, and M34 halves the spread
that the cap_cmim brings between the passive extremes. M32 kept its 4.4 um with the latch,
because the kick bench stays within 9.5 mV of zero everywhere.

## Measured

All figures come from the schematic. `kick_mv` and `ref_kick_mv` are read 1 ns after PRE_N
rises with SAE low, so they are the compensated levels that the cell sees. The StrongARM sees
BL and the sample lifted by their full kicks again once `HOLD` rises. The gains are taken
against a VDD precharge on the same devices. No mismatch
(`signoff sim signoff/bosun_sram.toml snm --corner tt,ss,ff,sf,fs --samples 0 --at margin=1,0
-j 1`):

| Corner | Mode | kick_mv | ref_kick_mv | snm_mv | snm_float_mv | snm_gain_mv | snm_float_gain_mv |
|---|---|---|---|---|---|---|---|
| tt | margin | -2.92 | -25.83 | 252.24 | 252.48 | 20.65 | 20.89 |
| ss | margin | 0.27 | -19.16 | 280.73 | 280.59 | 19.29 | 19.15 |
| ff | margin | -11.02 | -39.89 | 198.08 | 199.22 | 30.68 | 31.82 |
| sf | margin | -0.94 | -20.55 | 273.98 | 274.03 | 14.37 | 14.42 |
| fs | margin | -2.48 | -23.43 | 188.13 | 188.46 | 22.83 | 23.16 |
| tt | fast | -17.97 | -33.08 | 242.16 | 242.95 | 10.57 | 11.37 |
| ss | fast | -5.75 | -20.68 | 268.87 | 269.06 | 7.43 | 7.62 |
| ff | fast | -33.8 | -52.44 | 182.93 | 185.02 | 15.53 | 17.62 |
| sf | fast | -12.36 | -26.99 | 267.44 | 267.87 | 7.84 | 8.26 |
| fs | fast | -15.09 | -27.46 | 176.35 | 177.14 | 11.05 | 11.83 |

The other rows, worst case of each:

| Row | Limit | Worst | Where | Command |
|---|---|---|---|---|
| snm_margin | 100 mV min | 153.19 mV (3 sigma of 30 samples) | fs | `signoff sim signoff/bosun_sram.toml snm --corner tt,ss,ff,sf,fs --samples 30 --at margin=1 -j 2` |
| snm_float_margin | 100 mV min | 153.55 mV (3 sigma of 30 samples) | fs | same run |
| snm_gain (stretch) | 20 mV min | 20.65 mV at tt (20.89 mV at the floating level), 14.37 mV at sf | sf | same run, nominal sample; the gain depends on the cell and VPC alone and is unchanged |
| offset_mean | 15 mV max | 9.47 mV | ff_cold_high_bcs, margin mode (crossing); 6.93 mV at ff, margin mode | see "Kickback residual over its limit at fast, hot, low supply with slow passives" |
| offset_sigma | 8 mV max | 5.90 mV, all 300 samples with a value | ff, fast mode | `signoff sim signoff/bosun_sram.toml offset --corner tt,ss,ff,sf,fs --at margin=1 --samples 30 -j 2`, then `--at margin=0` |
| access_fast | 3.5 ns max | 2.78 ns | ss, 105 C | `signoff sim signoff/bosun_sram.toml access --corner ss,ff --at temp=-40,105 -j 1`, then `--corner tt,sf,fs -j 2` |
| read_margin_one | 40 mV min | 107.98 mV | fs, 105 C | same runs |
| read_margin_zero | 40 mV min | 204.42 mV | ss, -40 C | same runs |
| write_time | 1.5 ns max | 0.177 ns | ss, -40 C | `signoff sim signoff/bosun_sram.toml write --corner tt,ss,ff,sf,fs --at temp=-40,105 -j 1` |

The kick bench's signed offsets at every corner and crossing are listed in "Kickback residual
over its limit at fast, hot, low supply with slow passives". The settle, march and power benches
were not rerun here.

## Power

The dummies and their latch cost power, because the dummy gates (7.4 um of pMOS and M33)
toggle once every cycle and the latch adds a little load to SAE. We measured it with one
column of 16 cells, the write driver, the precharge switch and the sense amplifier, driven by
standard-cell buffers, next to the same column with the uncompensated sense amplifier, each on
its own supply. At tt, 1.2 V and 100 MHz, in fast mode, with reads and writes alternating and
the written data alternating between 1 and 0:

| | Uncompensated | Compensated | Difference |
|---|---|---|---|
| Energy a cycle, one column | 273.1 fJ | 308.5 fJ | 35.3 fJ |
| Power, one column | 27.3 uW | 30.8 uW | 3.53 uW |
| Power, 16 columns | 437.0 uW | 493.5 uW | 56.5 uW |

Besides the dummy gates, the latch adds its own gates and a little SAE load, and in a write
cycle the BL dummy is on while the write driver swings BL. The side-by-side deck ran through
`signoff sim` at tt and is not kept in the repository. The power bench has not been rerun with
this change, and the power_fast row must be checked against these 56.5 uW.

The VPC source gives 11.4 fC a cycle to the compensated column against 11.9 fC to the old one,
so the precharge generator sees no extra load.
