# OTA systematic offset from an unbalanced second stage

The first sizing of the precharge OTA left VPC 20 mV above its tap at tt. With a 40/0.2 um second-stage pMOS and 0.5 um loads, the current that pMOS draws at the first stage's balanced output voltage was more than twice the class-A sink current, so the loop had to pull the first-stage output about 80 mV away from balance, and with a first-stage gain of about 4 that showed as 20 mV at the input. We widened and shortened the load devices against their current (4 units on the diode side, 3 mirrored and 1 diode on the output side), so that the balanced first-stage output biases the pMOS close to the sink current. The offset still follows the corners, because the 0.2 um pMOS and the 1 um sink mirror do not track. With the final sizes the 30-sample range in fast mode is -1.0 to 5.5 mV at tt, -8.2 to -1.5 mV at ss and 7.8 to 14.2 mV at ff, against a 3 mV budget. Because the reads pull VPC down at ss and the VREF disturbance pushes it up at ff, we set the pMOS to 40 um, which puts bl_settle in margin mode at 15.7 mV (ss) and 14.4 mV (ff) instead of 18.6 and 10.6 mV with 36 um.

This sizing was later replaced: the second-stage pMOS is now 16 copies of the first stage's
diode at the same length, so the offset no longer follows the corners (see the note on the
precharge loop at ss).
