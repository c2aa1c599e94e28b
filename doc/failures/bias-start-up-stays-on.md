# Bias start-up device that never turned off

While trying to make the OTA's gm track the bias better, we widened the bias unit device to 10/1 um to move it into weak inversion. NBIAS then fell to about 0.3 V, the 1/0.5 um device that pulls the START node low no longer beat the weak 0.3/10 um pull-up, START sat at 0.69 V, and the start-up device kept injecting 2.5 uA into the reference at tt. The OTA currents then no longer depended on the bias resistor. Widening the pull-down to a copy of the unit device cured it, but the weak-inversion bias spread the tail current from 54 uA (ss) to 163 uA (ff) without tightening the gm spread, so we kept the 2/1 um unit device and its 1/0.5 um pull-down, where START sits near 15 mV at tt and ff. The startup bench shows that the start-up device is needed: with it removed, the bias stays off at ss, -40 C and VPC never leaves 20 mV.
