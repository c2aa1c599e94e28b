# Control buffers shorted by net names that differed only in case

The first whole-macro runs never fired a word line or a sense enable. In bosun_sram each heavy
control net was buffered from a sequencer output of the same name in lower case (RWL_EN from
rwl_en, PRE_N from pre_n, BUSY from busy), and ngspice folds node names to lower case, so every
buffer's input and output were one node. The sequencer-side nets now carry a seq_ prefix.
