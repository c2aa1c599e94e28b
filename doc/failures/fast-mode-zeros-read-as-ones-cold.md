# Zeros read as ones in fast mode at 1.08 V, -40 C

In the CI sign-off run the march read every word right at tt in both modes and at ss and ff
in margin mode, but in fast mode at 1.08 V and -40 C cells holding 0 read as 1: 240 bit
errors at ss and 64 at sf, always in the direction of a 0 read as 1. The bit line therefore
does not fall 0.1 VDD plus the sense amplifier's offset below its precharge level by the
time SAE fires on the falling CLK edge in phase 0. The access bench at ss, -40 C, which
reads zeros under the same conditions, did not finish within its 60 minutes in that run.
The cause is not isolated yet. The candidates are the bit line lifted by the precharge
switch's charge as PRE_N rises (the settle bench sees 136 to 172 mV), the cold sense
amplifier's speed, and the word line's place against SAE with the slow corner's flops.
The first step is an access run at ss, -40 C that saves BL, the reference sample, RWL and
SAE. The rows function_corners and access_fast stay on the pending list until then.
