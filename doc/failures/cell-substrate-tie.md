# Bit cell without its own substrate tie

The first cell left its substrate ties to tie rows between groups of eight cells. Drawn alone,
the cell then failed LVS, because Magic found the bodies of its four nMOS on a net of their own
(untied_substrate) rather than on VSS, and Magic's DRC flagged every N+ area under LU.b. Each
cell now has a P+ tie on its VSS edge, under the VSS contact of the pull-downs, which the
mirrored neighbour shares. It cost no height, because the space between the VSS rail and the
word-line pads was already there.

That tie, 0.41 by 0.30 um at first, then failed pSD.k in KLayout (pSD area 0.25 um2 or more)
on the cell alone, since only a mirrored pair doubles it. It is now 1.1 um wide, which the
pull-down gates' end caps above it and the word-line pads beside it allow.
