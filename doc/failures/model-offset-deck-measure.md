# Model bench: the offset deck stopped where DOUT did not move

The first offset deck of the model bench also measured when DOUT crossed VDD/2 after SAE. In a bisection step whose decision equals the one before, DOUT never crosses, ngspice reports the measure out of interval, and the bench stopped at sf on its first step. The offset deck now prints only DOUT's final level, and the crossing times come from the separate timing deck, whose reads always flip DOUT. The block decks also first ran with a 5 ps print step, which ngspice takes as the largest time step: a sense run took 64 s at tt, and 18 s at 50 ps with CLK to SAE 11 ps apart.
