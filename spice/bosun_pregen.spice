* bosun_pregen: precharge level generator

* The loop is closed at the top level only, so the ota bench can break it
* between VPC and SENSE without a second copy of the netlist.
.subckt bosun_pregen MODE VPC VREF VDD VSS
xloop MODE VPC VPC VREF VDD VSS bosun_pregen_loop
.ends bosun_pregen

.subckt bosun_pregen_loop MODE VPC SENSE VREF VDD VSS
xladder MODE VTAP VREF VDD VSS bosun_ladder
xbias NBIAS VDD VSS bosun_bias
xota VTAP SENSE VPC NBIAS VDD VSS bosun_ota

* hold capacitor, 10 pF at 1.5 fF/um2
xhold VPC VSS cap_cmim w=81.6u l=81.6u m=1

* VTAP filter, 1 pF
* The input pair's gate-drain capacitance kicks the ladder tap by about 15 mV
* while the loop recovers a read; this holds the kick near 1 mV.
xtapcap VTAP VSS cap_cmim w=25.8u l=25.8u m=1

* estimated wire load
* VPC and VREF run across the 16 columns (about 45 um each) on Metal3 at 0.2 fF/um,
* plus the feed from the generator; NBIAS and VTAP stay inside the generator.
cwire_vpc VPC VSS 12f
cwire_vref VREF VSS 12f
cwire_nbias NBIAS VSS 3f
cwire_vtap VTAP VSS 3f
.ends bosun_pregen_loop
