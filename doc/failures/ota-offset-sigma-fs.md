# OTA random offset above its limit at fs in fast mode

With 0.3 um load devices the VPC offset sigma over 30 samples was 1.34 mV at tt but 1.72 mV at fs (1.08 V, 105 C) in fast mode, over the 1.6 mV of the ota_offset_sigma row. At that corner the 0.81 V tap leaves the input pair only about 0.12 V from drain to source, because the slow pMOS second stage pulls the first-stage output low, so the first-stage gain falls (loop DC gain 26 dB against 35 dB at tt) and the load and second-stage mismatch count for more at the input. Longer loads (L = 0.4 um, 5.3 um per unit) brought the fs fast-mode sigma to 1.44 mV, and 1.54 mV once the second-stage pMOS went to 40 um, so the row passes with little room. A longer input pair did not help, because at this current density it lowers gm1 more than it raises the pair's headroom.
