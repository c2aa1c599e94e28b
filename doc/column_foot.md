# Layout of the column foot

The foot of each column is two Magic cells under the array: `bosun_precharge_switch` directly
below row 0 and `bosun_write_driver` below it. Both are drawn by Tcl procedures in
`layout/bosun_foot.tcl` for any column pitch P from 2.2 to 3.2 um, and each cell is exactly P
wide with its origin at its lower-left corner.

    draw_precharge_switch P bl_x [blb_x]
    draw_write_driver P bl_x blb_x

The precharge switch only passes BLB through, so it takes BLB at P - bl_x unless told
otherwise. Both procedures refuse positions that leave less than 0.7 um between the middle of
the pitch and BL or BLB, since two inner Metal2 tracks must fit between them.

## Floorplan

Every gate runs along the column, so a device's width is its height and a row of devices is one
diffusion across the pitch. The rows sit on one grid of columns about the middle of the pitch
(m = P/2): a contact column at m - 0.525, a gate at m - 0.27, a contact column near m, a gate
at m + 0.27 and a contact column at m + 0.525. Two Metal2 tracks, A at m - 0.29 and B at
m + 0.29, carry the inner nets between BL and BLB.

In the precharge switch, MPC (6 um) and its kick dummy MDUM (3 um) share the BL diffusion
between their gates, so MDUM sits right beside MPC and takes back the charge that MPC pushes
onto BL as PRE_N rises. MDUM's second terminal is a BL contact column of its own, strapped to
the shared one on Metal1. The whole cell is n-well.

The write driver has, from the top: the pMOS stacks of BL and BLB, a VDD strap, the pMOS and
then nMOS of the WD and WEN inverters on either side of the well edge, a VSS strap, and the
nMOS stacks of BLB and BL. WD is one poly gate from the BLB pMOS stack down through both WD
inverter devices to the BLB nMOS stack, and WEN is one from the WEN inverter down to both nMOS
stacks. WEN_N runs on track A and WD_N on track B. Two Metal1 tracks at the left edge
(x 0.09 to 0.25 um) bring VDD and VSS from the rails to the devices whose contacts face away
from them.

## Connections at the cell edges

All y positions are from each cell's own origin. Metal3 tracks are 0.2 um wide and run the full
pitch.

| Cell | Layer | Net | y (um) |
|---|---|---|---|
| precharge switch | Metal1 rail, n-well tie under it | VDD | 0 to 0.6 |
| precharge switch | Metal3 | VPC | 1.31 to 1.51 |
| precharge switch | Metal3 | HOLD | 1.72 to 1.92 |
| precharge switch | Metal3 | PRE_N | 7.09 to 7.29 |
| write driver | Metal1 rail, substrate tie under it | VSS | 0 to 0.6 |
| write driver | Metal3 | WEN | 1.31 to 1.51 |
| write driver | Metal1 strap | VSS | 5.6 to 5.9 |
| write driver | Metal3 | WD | 5.71 to 5.91 |
| write driver | Metal1 strap | VDD | 10.46 to 10.76 |
| write driver | Metal1 rail, n-well tie under it | VDD | 18.55 to 19.15 |

BL is Metal2, 0.2 um wide at bl_x, over the full height of both cells, with its pin at the
write driver's bottom edge. BLB is Metal2 at blb_x from the top of the precharge switch down to
y = 4.545 um in the write driver. Stacked as a column, the precharge switch's VDD rail meets
the write driver's and the two form one rail 1.2 um high.

The precharge switch's n-well reaches its top edge, so the cell above must keep N+ diffusion
0.31 um from that edge or merge its own n-well with it. Its highest other shapes are the PRE_N
gate contact (poly and Metal1 to 7.78 um, 0.12 um below the edge) and its Metal2 landing on
track B (to 7.765 um). The write driver's n-well runs from y = 7.98 um to its top edge.

## Ties

Each cell ties its own wells. The precharge switch has an n-well tie under its VDD rail and no
N+ diffusion outside the well, so it needs no substrate tie. The write driver has an n-well tie
under its top rail and a substrate tie under its bottom rail; its highest N+ diffusion outside
the well (y = 7.67 um) is 7.1 um from that tie, well inside LU.b's 20 um.

## Checks

`make foot` draws both cells at P = 2.6, 2.2 and 3.2 um (bl_x = 0.4, blb_x = P - 0.4), and two
columns abutted at 2.2 um, counts Magic's DRC errors, writes the GDS to `build/foot/`, and runs
the kit's KLayout DRC and LVS through signoff on scratch configurations in `build/`.

| Pitch | Cell | Size (um) | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|---|
| 2.6 | precharge switch | 2.6 x 7.9 | 0 | 0 | 2 devices, 5 ports match |
| 2.6 | write driver | 2.6 x 19.15 | 0 | 0 | 12 devices, 6 ports match |
| 2.2 | both | 2.2 x 7.9, 2.2 x 19.15 | 0 | 0 | match |
| 3.2 | both | 3.2 x 7.9, 3.2 x 19.15 | 0 | 0 | match |
| 2.2 | two abutted columns | 4.4 x 27.05 | 0 | 0 | 28 devices, 9 ports match |
