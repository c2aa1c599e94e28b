# Precharge time measured before its trigger

The write bench's first precharge measure printed -5.5 ns at tt and -40 C. Its target, BL rising to 5 mV below VPC, was met by an earlier crossing near the start of the run, while BL still sat at its precharge level, before the PRE_N edge that triggers the measure. The target search now starts at 6 ns, after the first write has pulled BL to 0. With the 6 um switch the figure reads 0.14 ns at tt and 1.36 ns at ss, -40 C in margin mode.
