# A planted SAE driver fault that no row caught

The planted circuit fault that must move a figure of the model was first to be the SAE driver's pull-up shrunk. In block runs at ss (the `sense_timing` deck at 60 mV, working tree of commit 395b900) the output pull-up at 1.6 um in place of 16 um delayed SAE by 0.20 ns and the decision by 0.19 ns, and at 1.3 um length by 0.56 and 0.18 ns, which leaves the model's access at about 3.0 and 3.36 ns, inside the 3.5 ns limit. With both output devices at 1.3 um it reached about 3.50 ns, too close to call. Shrinking the AOI stage's series pull-down tenfold delayed SAE by 1.1 to 1.4 ns, but the amplifier then decided before SAE reached 50% and the block fit stopped, and a stopped bench is no catch. The fault became the word-line driver's RWL pull-up at 0.3 um (`word_line_pull_up_narrow`), which moves the fitted t_wl_ns from 0.226 to 0.749 ns at ss, and the model bench now counts wrong reads as a figure (`model_reads`) instead of stopping on them.
