# Bit line sags through the precharge switch in the SNM bench

The snm bench holds BL through the real 6 um precharge switch. While the cell reads 0 the switch cannot hold BL at a low VPC, so BL sags by about 95 mV at tt in margin mode, and with VPC at 0.5 VDD it falls to 0.17 V. The sag lowers the read disturb and raises the SNM. With BL tied straight to VPC instead, the margin-mode SNM at tt is 249 mV rather than 252 mV, fs gives mean minus 3 sigma of 138 mV rather than 153 mV, and the gain over a VDD precharge at tt drops from 20.7 mV to 18.1 mV, below the 20 mV stretch row. The bench keeps the switch, because the row holds BL through the precharge path, and its post prints the lowest BL so the sag can be seen.
