# Bit line kicked up as precharge ends

In the settle bench each bit line sits within a few millivolts of its tap while PRE_N is low, but it jumps by 136 mV (fast mode) and 151 mV (margin mode) at tt as PRE_N rises, and by up to 172 mV at ff. The kick comes from the precharge switch's gate overlap and channel charge pushed into a bit line of about 20 fF, and the 50 ps edge from the sg13g2_buf_8 that drives PRE_N is too fast for the switch to return the charge to VPC while it is still on. Even at 10% of the PRE_N swing BL has already moved 16 mV in margin mode. The bl_settle figure is therefore sampled 100 ps before PRE_N starts to rise, and the bench prints the level 0.5 ns after the edge as bl_open_error_mv. Nothing in the precharge generator can remove this kick. The precharge switch, the PRE_N edge rate and the sense amplifier's reference sampling (whose own transmission gate opens on the same edge) must account for it, and the access and offset benches are where it shows.
