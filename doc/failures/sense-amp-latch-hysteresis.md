# Sense amplifier: SR latch state biasing the next decision

With a NAND SR latch on the StrongARM outputs, the decision was not monotonic in the bit-line level (at tt in fast mode it read 1 at 0 mV, 0 from +5 to +20 mV and 1 again at +30 mV). The gate capacitance of a NAND input depends on the state of its output, so the latch loaded the two StrongARM outputs unequally, and the side that had won the previous cycle was favoured. An offset search over such a curve gives numbers that mean nothing (18.8 mV sigma). We put an inverter on each StrongARM output and drive a NOR SR latch from the inverters. During reset both inverters sit at 0 whatever the latch holds, so the loads are equal at every decision.
