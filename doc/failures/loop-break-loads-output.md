# Loop-break inductor loaded the OTA output

The ota bench breaks the precharge loop with an inductor from VPC to the OTA's inverting input and injects the test signal through a large capacitor. With 1 H the inductor's 6 kOhm at 1 kHz loaded the OTA output (about 14 kOhm open loop), so the low-frequency loop gain read 29.5 dB instead of about 36 dB. With 1 kH and a sweep from 10 Hz the first point still showed 13 degrees of phase. The bench now uses 100 kH and starts at 100 Hz, and the loop-gain script rejects a sweep whose first point has more than 45 degrees of phase.
