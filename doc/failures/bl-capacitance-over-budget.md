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

Not fixed yet. A shorter foot is worth most (each um of BL on Metal2 is about 0.19 fF here),
then a shorter cell. Until then the rows that read BL (access, settle, march) must be checked
on the extracted column at every corner.
