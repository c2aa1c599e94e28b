# Poly notch at the WEN_N crossing in the write driver

The first write driver failed Magic's Gat.b (poly space 0.18 um) in four places at every pitch.
WEN_N crosses from the BLB pMOS stack's right gate to the BL pMOS stack's left gate in one poly
strap, and its contact pad sat 0.055 um from the left gate where that gate leaves the strap. Both
are WEN_N, but the gap was a notch in one poly shape, which the rule still counts. The pad now
reaches across to the left gate, so the notch is filled.
