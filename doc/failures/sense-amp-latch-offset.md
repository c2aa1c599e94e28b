# Sense amplifier: latch devices dominating the offset

The first sizing (input pair 3/0.5 um, cross-coupled devices 1/0.2 um) gave an offset sigma of 11.9 mV in fast mode at tt, against 8 mV. Shifting one device's gate by 10 mV at a time showed that the latch nMOS reach the input at 0.7 to 0.86 times their own offset and the latch pMOS at about 0.27 times, because the input pair runs at a high overdrive at the 0.78 V common mode of fast mode. Halving the tail helped only a little. We enlarged the input pair to 4/0.6 um, the latch nMOS to 4/0.5 um and the latch pMOS to 2/0.4 um, which brought the fast-mode sigma to 5.95 mV at tt. The larger pair also kicks harder, so the reference sample had to be matched again.
