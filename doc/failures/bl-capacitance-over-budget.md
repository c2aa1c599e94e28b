# Bit line over its capacitance budget once drawn

The architecture gives BL 25 fF including the sense amplifier, and the schematic's estimate was
18.2 fF at tt with 7.6 fF of wire. On the extracted column the `bl_cap` bench finds 30.6 fF at
tt (`signoff sim signoff/column.toml bl_cap --corner tt -j 1`), so about 34 fF with the sense
amplifier's 3 fF.

The wire is the larger part of the miss. Magic gives BL 13.8 fF of wiring, because the column is
70.35 um tall where the estimate assumed 1.8 um cells and about 9 um below the array. The cells
are 2.7 um tall (43.2 um of array), and the foot is 27 um (the write driver alone is 19.15 um).
The devices on BL give about 17 fF, against 15.2 fF on the schematic, which since the estimate
has gained the 3 um kick dummy with both ends on BL.

The precharge generator feels it first. With the extracted column, BL ends precharge 22.0 mV
from its tap at ss in margin mode, against bl_settle's 20 mV and the 16.7 mV of the schematic
(`signoff sim signoff/bosun_sram.toml settle --corner ss --at margin=1 -j 1`).

## Fix

The bit line itself is still over its budget. What it cost is taken back in the precharge
generator: its hold capacitor grew from 10 to 16 pF, so sixteen bit lines recharging at once
pull VPC down less. A larger capacitor also slows the loop, which hurts fast mode, where VPC
sits 0.27 V below VDD at 1.08 V and the second stage has little headroom. The settle bench at
ss on the extracted column (`signoff sim signoff/bosun_sram.toml settle --corner ss --at
margin=1 -j 1`, and `margin=0`), BL from its tap at the end of precharge:

| Hold capacitor | margin mode | fast mode |
|---|---|---|
| 10 pF | 22.0 mV | 13.3 mV |
| 14 pF | 18.8 mV | |
| 16 pF | 17.7 mV | 15.6 mV |
| 18 pF | 17.0 mV | 15.8 mV |

16 pF, kept, lies between the modes. Its figures at every corner are the sign-off run's, in the
README. The `ota` bench gave 76 to 80 degrees of phase margin at 18 pF (the capacitor is the
loop's dominant pole) and the `startup` bench 0.13 us at most. One more OTA bias unit was the
other way; it costs about 24 uW at tt, where power_fast on the extracted column is 0.847 mW
(CI run of commit 4db8e42) against 0.838 mW on the schematic, and the capacitor costs none.

The capacitance is worth taking out of the layout next: a shorter foot (each um of BL on
Metal2 is about 0.19 fF here), then a shorter cell. The write driver is 19.15 um tall, and its
devices on BL (1.5 um nMOS, 3 um pMOS) write in 0.23 ns at ss against write_time's 1.5 ns.
