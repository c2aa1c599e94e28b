# Sense amplifier: precharge switch injection on the floating bit line

When PRE_N rises, the channel charge of the precharge pMOS lands on the floating bit line and lifts it by about 97 mV at tt with a 4 um switch, while the reference sample (then a 1 um nMOS and 1 um pMOS gate) moved by less than 1 mV. The kick bench found a mean offset of -86 mV in fast mode, so a bit line well below the reference would still have read as 1. We made the reference gate's pMOS a replica of the precharge switch, driven by the same PRE_N, so both inputs get nearly the same step, and cut the gate's nMOS to 0.6 um because its injection has the opposite sign. The replica is 6.8 um against the column's 6 um switch, because the reference sits 0.1 VDD lower and its pMOS carries less channel charge. The sample capacitor was then trimmed to 3.3 by 3.3 um so that the StrongARM's evaluation kick (about 185 mV) is equal on both inputs. On the whole column, with PRE_N from an sg13g2_buf_16 loaded as for 16 columns, the residual is 10.4 mV or less at the five corners in both modes. It moves by about 2 mV per 0.1 um of the replica's width, so the replica must follow any change to the precharge switch or the PRE_N edge.
