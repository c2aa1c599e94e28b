# Column LVS: supplies joined only through the well and substrate

Each pair of rows has its own VDD rail and n-well, and the first stacked array had nothing else
joining them, so Magic found eight VDD nets (well@...) where the schematic has one. A Metal2
strap down the middle of every cell now joins the VDD rails of the array, with one via onto each
cell's VDD contact bar.

The VSS rails have no room for a strap of their own (BL, BLB and the word-line bars take the
Metal2 tracks), and the foot's VDD meets the array's only through the well. Sign-off then
refused the column because devices reached the rest of their net only through the well or the
substrate. Every VSS rail, the foot's VSS rail and the foot's VDD rail are now labelled in the
column's top cell as pieces of VSS and VDD, and `signoff/column.toml` lists both as joined,
since the macro's Metal4 straps are what join them.
