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

* hold capacitor, 16 pF at 1.5 fF/um2
* Sixteen drawn bit lines of about 34 fF (sense amplifier included) draw up to 0.35 pC at
* the start of precharge after all-zeros reads at ss. A larger capacitor droops less but
* slows the loop, which margin mode (3.75 ns window) gains from and fast mode (VPC close to
* VDD, 5 ns window) loses from. Settle bench at ss on the extracted column, BL from its tap:
* 10 pF 22.0 mV (margin) and 13.3 mV (fast), 14 pF 18.8 mV (margin), 18 pF 17.0 and
* 15.8 mV. 16 pF sits between the two modes. The capacitor is the dominant pole, so the
* phase margin rises with it (76 to 80 degrees at 18 pF).
xhold VPC VSS cap_cmim w=103.3u l=103.3u m=1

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
