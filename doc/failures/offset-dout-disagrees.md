# Offset bench: DOUT behind the StrongARM near the switching point

The sense amplifier is a StrongARM whose two outputs (`out_bl`, `out_ref`) drive one inverter each (`set`, `reset`), a NOR SR latch and the DOUT driver. The offset bench finds each mismatch sample's switching point by bisection on the bit-line level. Every run makes two reads with the same input and judges the second one 3 ns after its SAE edge.

## What was seen

The bench used to steer its bisection on DOUT, and the offset script rejected any step whose DOUT disagreed with the StrongARM outputs. In the 30-sample runs at ss and fs, 6 of 240 samples hit such a step (for example StrongARM outputs at 0.97 V and 0.10 V at ss while DOUT still read the other value), so offset_sigma had no value at those corners.

## Cause

While the StrongARM regenerates, both of its outputs first fall below VDD/2 and only then is the winner pulled back up. Near the switching point this takes long, and for that time both inverters drive `set` and `reset` high together. The NOR latch is then forced to q = qb = 0, so DOUT goes high whatever the decision will be. Once the StrongARM resolves to 0, the latch leaves that state through its stacked pMOS, and DOUT falls about 0.26 ns later at ss in fast mode. An input very close to the switching point resolves so late that DOUT has not come back by the sample. It showed at ss and fs, the two corners with slow pMOS, which both pull the StrongARM's winner back up and the latch out of that state.

We measured this at ss in fast mode on sample 1 with the old two-read timing and 10 ps steps, bisecting 22 times on the StrongARM outputs:

| Distance from the switching point | `set` and `reset` both high (after SAE) | DOUT at the sample |
|---|---|---|
| 4.4 mV or more | never | agrees |
| 1.3 mV | 0.95 to 1.25 ns | agrees, no glitch |
| 0.14 mV | 1.00 to 1.72 ns | agrees after a 0.6 ns glitch to 1 |
| about 0.1 uV | 1.02 to 2.94 ns | 1 while the StrongARM reads 0 |

At fs the window is wider: in fast mode, sample 9, a step within 0.8 mV of the switching point left the StrongARM at 0.76 V and 0.17 V with DOUT still high. No overlap was seen 4.4 mV or more from the switching point, and a read has 60 mV or more at the input, so DOUT is not expected to glitch in operation (this was not simulated at fs). The latch follows the StrongARM within 0.26 ns once it resolves, and nothing in the circuit was changed.

## Fix

The bench now steers on the StrongARM outputs and checks DOUT apart from the search:

- Each step is decided by `out_ref - out_bl` at the sample. Outputs less than VDD/2 apart mean the input is inside the metastability window, which is far narrower than the search's resolution, so that input is taken as the switching point and the search stops there.
- After the search, two more runs put the second read 5 mV below and 5 mV above the offset, each after a first read 50 mV on the other side. DOUT must then agree with the StrongARM, and a disagreement fails the sample.
- The search is eight halvings of plus or minus 102.4 mV, which ends 0.8 mV wide (0.23 mV rms against an 8 mV limit). The two ends are simulated only when no step decided that way.
- The transient steps at 20 ps instead of 10 ps, which moved fine-bisection offsets at ss by 0.08 mV or less, and fast-mode runs end 0.45 ns after the sample instead of at 18.8 ns.

The CPU time per sample at ss went from 25.9 s (12 transients, from `signoff sim ... offset --corner ss --samples 2 -j 2 --at margin=0,1` on the old bench) to 8.9 s (10 transients).

## Results

Each corner was run with `signoff sim CONFIG offset --corner X --samples 30 -j 2 --at margin=0,1`, where CONFIG is `signoff/bosun_sram.toml` copied unchanged. Every one of the 300 samples gave a value and passed its DOUT checks.

| Corner | Mode | Mean (mV) | Sigma (mV) | CPU for both modes (min) |
|---|---|---|---|---|
| tt | fast | 6.43 | 5.82 | 8.4 |
| tt | margin | -2.35 | 4.41 | |
| ss | fast | 2.51 | 4.79 | 8.9 |
| ss | margin | 0.88 | 2.72 | |
| ff | fast | 4.48 | 7.50 | 8.3 |
| ff | margin | -9.52 | 5.25 | |
| sf | fast | 2.67 | 4.99 | 8.4 |
| sf | margin | -0.99 | 3.82 | |
| fs | fast | 6.80 | 6.22 | 9.1 |
| fs | margin | -2.47 | 4.67 | |

The worst sigma is 7.50 mV at ff in fast mode against 8 mV.

## Previous read moves the switching point in margin mode at ss

At ss in margin mode, all 60 DOUT checks kept the first read's decision 5 mV past the offset, so DOUT agreed without having to flip. Everywhere else the StrongARM and DOUT flipped in every check. We bisected the second read finely on samples 1 and 2 at ss with the first read moved instead:

| First read | Fast mode, shift (mV) | Margin mode, shift (mV) |
|---|---|---|
| 50 mV above | +0.15 | -25.2 and -17.3 |
| 50 mV below | 0.0 | +17.1 and +14.3 |
| 50 mV away, without its SAE pulse | 0.2 between above and below | 26 and 16 between above and below |

In margin mode the bit line sits at 0.6 VDD, so the precharge pMOS has only 0.65 V of gate drive at ss, 1.08 V and -40 C. It leaves 16 to 26% of a 50 mV bit-line step after the 2.8 ns of precharge that follow the step in this bench, and the first read's own decision adds about 8 mV more. offset_sigma is measured with the same input in both reads and does not include this. A read in margin mode at ss that follows a read of the opposite value should be checked on the column for lost margin.
