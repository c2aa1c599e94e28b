# StrongARM too slow at the compensated margin-mode levels

Before the precharge kick was compensated, both inputs of the sense amplifier sat well above
their taps when SAE rose: BL about 130 mV above VPC and the reference sample 100 to 150 mV
above VREF. With the first version of the dummies, switched from PRE (see "Cell read with its
bit line kicked above precharge"), BL stayed at VPC through SAE and the reference sample sat 20
to 30 mV below VREF. In margin mode at ss, -40 C, 1.08 V that put the reference side of the
nMOS input pair at about 0.53 V, near the threshold of the sg13_lv_nmos there, and the
StrongARM could no longer decide a 0 within the 1.25 ns SAE pulse of margin mode.

## How it showed

The offset bench (`signoff sim signoff/bosun_sram.toml offset --corner tt,ss,ff,sf,fs --at
margin=0,1 --samples 30 -j 1`) stopped in 18 of the 30 samples at ss and 2 at sf, both in
margin mode. In each, the check read that lands 50 mV below the switching point left DOUT at 1.
Its first read has the macro's SAE pulse, and the second read, on which the bisection runs, is
held for 3.5 ns, so the bisection itself still converged.

Sample 2 at ss in margin mode, the same run deck with the first read's input set by hand and
the first SAE pulse from 5.29 to 6.67 ns:

| Cells | BL minus reference sample at SAE | Reference sample | Decided in |
|---|---|---|---|
| with the dummies | -81 mV | 0.527 V | not within the pulse |
| with the dummies | -41 mV | 0.527 V | not within the pulse |
| with the dummies | +79 mV | 0.527 V | 1.28 ns |
| with the dummies | +119 mV | 0.527 V | 0.98 ns |
| before the dummies | about -77 mV | 0.649 V | 0.93 ns |
| before the dummies | about -36 mV | 0.649 V | 0.96 ns |

A read of 0 pulls BL down and leaves the decision to the reference side alone, so a real read
of 0 in margin mode at ss, -40 C was likely to fail the same way.

## Fix

The dummies now let go of the kicks as SAE rises, so the StrongARM decides at the levels it had
before the compensation while the cell is still read at VPC. Their gates are held by a small
latch in the sense amplifier (see "Cell read with its bit line kicked above precharge"). As
PRE_N rises the dummies take the charge of the precharge switch and of the sample switch M4,
and about 0.2 ns after SAE rises (tt) they give it back to BL and the reference sample
together. BL and the sample then both sit near their kicked levels, and the common part of the
two kicks cancels in the input pair.

Sizing alone did not help before this change. With the tail (M7) at 2 um or 4 um, the input
pair at 8 um, or the input pair at L = 0.3 um, the -41 mV and -81 mV cases of the table above
were still undecided when the pulse ended.

With the release at SAE, every one of the 300 offset runs gives a value, from the schematic
(`signoff sim signoff/bosun_sram.toml offset --corner tt,ss,ff,sf,fs --at margin=1 --samples 30
-j 2` and the same with `--at margin=0`):

| Corner | Mode | Samples with a value | Mean, mV | Sigma, mV |
|---|---|---|---|---|
| tt | margin | 30 of 30 | -4.80 | 3.46 |
| ss | margin | 30 of 30 | -0.43 | 2.50 |
| ff | margin | 30 of 30 | -8.43 | 4.31 |
| sf | margin | 30 of 30 | -3.36 | 3.04 |
| fs | margin | 30 of 30 | -3.56 | 3.68 |
| tt | fast | 30 of 30 | -1.57 | 4.49 |
| ss | fast | 30 of 30 | -1.65 | 3.50 |
| ff | fast | 30 of 30 | -2.03 | 5.90 |
| sf | fast | 30 of 30 | -4.64 | 3.89 |
| fs | fast | 30 of 30 | 1.92 | 4.52 |

The largest sigma is 5.90 mV (ff, fast mode) against the 8 mV of the row `offset_sigma`.
The march at ss in margin mode, which reads real 0s, has not been run with this change.
