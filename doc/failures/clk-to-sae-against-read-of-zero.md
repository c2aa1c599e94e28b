# CLK to SAE: the 0.45 ns line costs the read of 0

CLK to SAE is 0.475 ns at ss, -40 C against the architecture's 0.45 ns line. In block runs at ss (the model bench's `sense_timing` deck at 60 mV, on the working tree of commit 395b900) a SAE driver input inverter of 2.4/1.2 um in place of 1.2/0.6 um gave 0.441 ns and 3.6/1.8 um gave 0.432 ns, and a buf_4 at the CLK pin as well gave 0.430 ns. None was taken. At ss the bit line falls at about 0.8 V/ns, so SAE 34 to 45 ps earlier takes 27 to 36 mV from the read of 0, whose margin is 65.2 mV against the 40 mV row. The cause is the word-line path, not SAE: the sequencer's CLK to RWL_EN is 1.18 ns at ss (model bench), so RWL rises only 0.32 ns before SAE. The lever is a faster word-line path, which the routed-sequencer case R1 on the pending list must settle.
