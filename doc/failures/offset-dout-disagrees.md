# Sense-amplifier output disagreeing with the StrongARM at ss and fs

In the offset bench's 30-sample runs at ss and fs, 6 of 240 samples ended a decision with
both StrongARM outputs resolved (for example 0.97 V and 0.10 V at ss) while DOUT still held
the previous decision. The offset script rejects such a run, so the offset_sigma row is not
measured at those corners; at ff, sf and tt, where every sample resolved, the worst sigma
is 7.53 mV (ff, fast mode). The cause has not been found yet. The SR latch and the inverters
in front of it are the first place to look, since the StrongARM itself decided. In a read
such a sample would return the previous word's bit, so the row stays on the pending list.
