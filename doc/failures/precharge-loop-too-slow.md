# Precharge loop too slow at ss, and its offset of the wrong sign

With 4 fF added to each bit line for the compensating dummies, the settle bench gave 21.7 mV at ss in margin mode against the 20 mV of `bl_settle`, up from 18.5 mV. At the end
of each precharge VPC was still 17 to 20 mV below its tap. The precharge switch takes about
2.5 ns at ss, -40 C to bring a bit line from 0 V to VPC, so VPC keeps falling for most of the
3.75 ns window and the loop has only the last nanosecond to recover. The `ota` bench put the
loop's unity-gain frequency at 37 MHz at ss (a time constant of about 4.3 ns), well short of
the 1.5 ns the plan assumed, because the OTA had been cut from 10 to 7 bias units.

The OTA's systematic offset made it worse. The second-stage pMOS (40/0.2 um) and the diode
load that sets its balanced gate voltage (5.3/0.4 um) had different lengths, so the current
that the pMOS drew at balance did not track the class-A sink. VPC sat a few millivolts low at
ss, where the reads also leave it low, and about 10 mV high at ff, where the loop's overshoot
also leaves it high. Moving current between the sink and the tail only moved the offset
(with the 4 fF added): 7 tail and 9 sink units gave 26.0 mV at ss, 10 tail and 4 sink units
7.3 mV at ss and 37.8 mV at ff.

## Fix

The first stage now has a gain of about 15 instead of 7 (the mirror carries 3.5 of the 4 load
units, so the diode M5 carries 1/16 of the tail), and the second-stage pMOS M6 is 16 copies of
M5 at the same 0.15 um length. At balance M6 then carries the tail current whatever the
corner, and the sink is set equal to the tail, so the loop has no systematic offset by
construction. The shorter, narrower M6 loads the first stage less, which keeps the phase
margin above 67 degrees with the higher gain. With the faster loop the tail and sink were
each cut from 7 to 5 bias units, about 48 uW less at tt, which pays for most of the 56.5 uW the
kick compensation costs.

Each step was run with the settle bench (its eight all-zeros reads) at ss and ff in margin
mode and fs in fast mode, on a copy of the project with both dummies (a 3 um dummy on BL and a 3.4 um one on the
reference sample, switched by the inverted PRE_N; the ss figure of the first row had the 4 fF
only), and the `ota` bench at the five corners (`signoff sim signoff/bosun_sram.toml settle --corner ss --at margin=1`):

| OTA | bl_error_mv, ss margin | bl_error_mv, ff margin | bl_error_mv, fs fast | worst phase margin |
|---|---|---|---|---|
| as before, 7 tail and 7 sink units, dummies in | 21.7 | 17.8 | | 66.8 deg |
| M6 tracking M5 (L 0.2 um), gain 7, 8 and 8 units | 23.6 | 5.1 | | 80.2 deg |
| tracking, gain 15, M6 21.2/0.2 um, 7 and 7 units | 16.3 | 3.1 | 34.0 | 67.4 deg |
| tracking, gain 15, M6 42.4/0.2 um, 7 and 7 units | 13.7 | | 5.1 | 60.6 deg |
| tracking, gain 15, M6 32/0.15 um, 7 and 7 units | 14.8 | 10.2 | 10.3 | 67.1 deg |
| the same with 6 and 6 units | 16.3 | | 10.8 | 67.1 deg |

The 21.2 um pMOS left fast mode at fs, 1.08 V with 0.27 V across M6, where its gain collapsed
(VPC 16 mV below its tap at DC); the 42.4 um one left too little phase margin. With 6 units the
other generator rows were run at the five corners on the same copy: phase margin 67.1 to 72.2
degrees, start-up 0.106 us at most, VPC offset sigma 1.34 to 1.47 mV, and VPC and VREF within
5.0 mV of their taps when BUSY falls after a MODE change (ss and ff).

With the compensation as finally built (every dummy gate driven by the sense amplifier's latch, released at SAE)
and 6 units, the settle bench gave 14.9 mV at ss and 12.0 mV at ff in margin mode, and the power
bench 0.862 mW at tt, above the 0.855 mW we hold to before the column is drawn. With 5 units
the settle bench gave 16.7 mV at ss in margin mode and 11.4 mV at fs in fast mode, so 5 units
were kept. The figures at every corner are the sign-off run's, in the README.

A smaller hold capacitor was also tried (7 pF with the tracking OTA): the faster loop did not
make up for the larger droop, 26.8 mV at ss against 23.6 mV at 10 pF.
