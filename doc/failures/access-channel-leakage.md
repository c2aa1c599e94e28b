# A longer access channel leaks more

The plan cut array leakage by lengthening the access device. In the kit's sg13_lv_nmos the off current rises with channel length instead, because of the reverse short-channel effect. At ff, 105 C and 1.32 V a 0.15 um wide device leaks 1.1 nA at L = 0.13 um, 5.2 nA at 0.25 um and 8.1 nA at 2 um. Narrow devices also leak more than wider ones up to about 0.2 um (0.87 nA at 0.2/0.13 um). We therefore kept every nMOS at L = 0.13 um, made the access devices 0.2 um wide, and lengthened only the pull-up pMOS to 0.25 um, where a longer channel does help (1.45 nA down to 0.61 nA). The leakage bench gives 909 nA at ff and 105 C in fast mode against the 120 nA stretch row. The 16 write drivers take 241 nA of it, mostly through their off enable devices on BL and BLB, and the 256 cells take 668 nA, about 2.6 nA each, so the row is out of reach with sg13_lv devices and stays listed as unmet.
