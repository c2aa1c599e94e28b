# StrongARM too slow at the compensated margin-mode levels

Before the precharge kick was compensated, both inputs of the sense amplifier sat well above
their taps when SAE rose: BL about 130 mV above VPC and the reference sample 100 to 150 mV
above VREF. With the dummies in (see "Cell read with its bit line kicked above precharge"), BL
stays at VPC and the reference sample sits 20 to 30 mV below VREF. In margin mode at ss,
-40 C, 1.08 V that puts the reference side of the nMOS input pair at about 0.53 V, near the
threshold of the sg13_lv_nmos there, and the StrongARM can no longer decide a 0 within the
1.25 ns SAE pulse of margin mode.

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
of 0 in margin mode at ss, -40 C is likely to fail the same way. The march at ss in margin
mode will show it and has not been run with this change.

## Fix

Not made yet. The reference sample must reach the StrongARM high enough for its input pair at
ss, -40 C, or the amplifier must be made to decide at these levels within the pulse. Options
that keep the bit line compensated are a longer margin-mode SAE pulse in the sequencer, a
wider input pair and tail, or a pMOS-input StrongARM for margin mode. Each one moves the
kick bench's mean offset and the offset sigma, which must be rerun after it.

Sizing alone did not help in the same deck. With the tail (M7) at 2 um or 4 um, the input
pair at 8 um, or the input pair at L = 0.3 um, the -41 mV and -81 mV cases were still
undecided when the pulse ended.
