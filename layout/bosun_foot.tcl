# Foot of the column: precharge switch and write driver, drawn for any pitch from 2.2 to 3.2 um

# Every device sits on one grid of columns about the middle of the pitch (m):
#   cL contact   m-0.525    gL gate   m-0.27    cM contact   about m
#   gR gate      m+0.27     cR contact m+0.525
# Gates run along the column (channel width along y), so a row of devices is one
# diffusion across the pitch and the rows stack down the column. Metal2 is free
# for two vertical tracks between BL and BLB, at m-0.29 (A) and m+0.29 (B).

namespace eval foot {}

proc foot::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc foot::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc foot::label_rect {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# open the cell empty, with its abutment box
proc foot::open_cell {cell pitch height} {
    load $cell
    select top cell
    catch {erase *}
    catch {erase labels}
    select clear
    box 0um 0um [um $pitch] [um $height]
    property FIXED_BBOX [box values]
}

proc foot::check_tracks {pitch bl_x blb_x} {
    if {$pitch < 2.2 || $pitch > 3.2} {
        error "column pitch $pitch um is outside 2.2 to 3.2 um"
    }
    set m [expr {$pitch / 2.0}]
    if {$bl_x > $m - 0.7 + 1e-6 || $bl_x < 0.24} {
        error "BL at x = $bl_x um leaves no room for the foot's Metal2 tracks"
    }
    if {$blb_x < $m + 0.7 - 1e-6 || $blb_x > $pitch - 0.24} {
        error "BLB at x = $blb_x um leaves no room for the foot's Metal2 tracks"
    }
    return $m
}

# diffusion contact column, with Metal1 over it from y1m to y2m
proc foot::contact {type x y1 y2 {y1m ""} {y2m ""}} {
    if {$y1m eq ""} {set y1m [expr {$y1 - 0.05}]}
    if {$y2m eq ""} {set y2m [expr {$y2 + 0.05}]}
    rect $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect metal1 [expr {$x - 0.08}] $y1m [expr {$x + 0.08}] $y2m
}

proc foot::gate {x y1 y2} {
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

# poly contact centred at (x, y) on a 0.3 um pad whose left edge is at padx
proc foot::poly_contact {padx x y} {
    rect poly $padx [expr {$y - 0.15}] [expr {$padx + 0.3}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc foot::via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc foot::via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# full-width Metal3 control track centred at y
proc foot::track {name pitch x y} {
    via2 $x $y
    rect metal3 0 [expr {$y - 0.1}] $pitch [expr {$y + 0.1}]
    label_rect $name metal3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
}

# Metal1 rail along an edge with a tie under it; edge is bottom or top
proc foot::rail {name pitch height edge tap} {
    if {$edge eq "bottom"} {
        set y0 0.0; set sign 1
    } else {
        set y0 $height; set sign -1
    }
    set ya [expr {$y0 + $sign * 0.6}]
    rect metal1 0 [expr {min($y0, $ya)}] $pitch [expr {max($y0, $ya)}]
    label_rect $name metal1 0 [expr {min($y0, $ya)}] 0.3 [expr {max($y0, $ya)}]
    # the tie keeps 0.24 um inside the cell, where a lone cell's well ends
    set t1 [expr {$y0 + $sign * 0.24}]
    set t2 [expr {$y0 + $sign * 0.54}]
    rect $tap 0.24 [expr {min($t1, $t2)}] [expr {$pitch - 0.24}] [expr {max($t1, $t2)}]
    set c1 [expr {$y0 + $sign * 0.31}]
    set c2 [expr {$y0 + $sign * 0.47}]
    set contact [expr {$tap eq "nsd" ? "nsc" : "psc"}]
    rect $contact 0.31 [expr {min($c1, $c2)}] [expr {$pitch - 0.31}] [expr {max($c1, $c2)}]
}

# Precharge switch: MPC (6 um) from VPC to BL, gate PRE_N, and its kick dummy
# MDUM (3 um), both ends on BL, gate HOLD. The VDD rail and the n-well tie are at
# the bottom edge, and the n-well covers the whole cell.
# BLB only passes through; it is taken at P - bl_x unless given
proc draw_precharge_switch {pitch bl_x {blb_x ""}} {
    if {$blb_x eq ""} {set blb_x [expr {$pitch - $bl_x}]}
    set m [foot::check_tracks $pitch $bl_x $blb_x]
    set height 7.9
    set xa [expr {$m - 0.29}]
    set xb [expr {$m + 0.29}]
    set xcl [expr {$m - 0.525}]
    set xgl [expr {$m - 0.27}]
    set xgr [expr {$m + 0.27}]
    set xcr [expr {$m + 0.525}]
    set xc2 [expr {$m + 0.015}]
    foot::open_cell bosun_precharge_switch $pitch $height

    foot::rect nwell 0 0 $pitch $height
    foot::rail VDD $pitch $height bottom nsd

    # MDUM shares the BL diffusion between the gates with MPC, right beside it,
    # so that it takes back the channel and overlap charge that MPC pushes onto
    # BL as PRE_N rises. The shared diffusion steps in by 0.07 um above MDUM,
    # clear of the end of the HOLD gate.
    set y0 1.3
    set ydum [expr {$y0 + 3.0}]
    set ympc [expr {$y0 + 6.0}]
    foot::rect pdiff [expr {$m - 0.675}] $y0 [expr {$m + 0.205}] $ydum
    foot::rect pdiff [expr {$m - 0.135}] $ydum [expr {$m + 0.675}] $ympc
    foot::rect pdiff [expr {$m - 0.205}] $y0 [expr {$m + 0.675}] $ydum
    foot::contact pdc $xcl [expr {$y0 + 0.07}] [expr {$ydum - 0.07}]
    foot::contact pdc $xc2 [expr {$y0 + 0.07}] [expr {$ympc - 0.07}]
    foot::contact pdc $xcr [expr {$y0 + 0.07}] [expr {$ympc - 0.07}] 0.835

    # HOLD on the bottom of the dummy's gate, VPC from the source below the devices
    set yhold 0.98
    foot::gate $xgl [expr {$yhold - 0.15}] [expr {$ydum + 0.18}]
    foot::poly_contact [expr {$xgl - 0.15}] $xgl $yhold
    foot::rect metal1 [expr {$m - 0.42}] [expr {$yhold - 0.16}] [expr {$m - 0.12}] [expr {$yhold + 0.16}]
    foot::via1 $xa $yhold
    foot::rect metal2 [expr {$xa - 0.1}] [expr {$yhold - 0.145}] [expr {$xa + 0.1}] 1.965
    foot::track HOLD $pitch $xa 1.82
    foot::rect metal1 [expr {$xb - 0.105}] [expr {$yhold - 0.145}] [expr {$xcr + 0.08}] [expr {$yhold + 0.145}]
    foot::via1 $xb $yhold
    foot::rect metal2 [expr {$xb - 0.1}] [expr {$yhold - 0.145}] [expr {$xb + 0.1}] 1.555
    foot::track VPC $pitch $xb 1.41

    # BL: both contact columns, then the Metal2 bit line
    foot::rect metal1 $xcl 2.7 $xc2 2.9
    foot::rect metal1 [expr {$bl_x - 0.145}] 3.455 $xcl 3.745
    foot::via1 $bl_x 3.6

    # PRE_N above MPC
    set ypre 7.62
    foot::gate $xgr [expr {$y0 - 0.18}] [expr {$ypre + 0.15}]
    foot::poly_contact [expr {$xgr - 0.15}] $xgr $ypre
    foot::via1 $xb $ypre
    foot::rect metal1 [expr {$xgr - 0.15}] [expr {$ypre - 0.16}] [expr {$xgr + 0.15}] [expr {$ypre + 0.16}]
    foot::rect metal2 [expr {$xb - 0.1}] 7.045 [expr {$xb + 0.1}] [expr {$ypre + 0.145}]
    foot::track PRE_N $pitch $xb 7.19

    foot::rect metal2 [expr {$bl_x - 0.1}] 0 [expr {$bl_x + 0.1}] $height
    foot::label_rect BL metal2 [expr {$bl_x - 0.1}] 0 [expr {$bl_x + 0.1}] 0.2
    foot::rect metal2 [expr {$blb_x - 0.1}] 0 [expr {$blb_x + 0.1}] $height
    select clear
    return [list $pitch $height]
}

# Write driver: inverters make WEN_N and WD_N, and a tri-state stack drives each
# of BL and BLB. Rows from the top: pMOS stacks of BL and BLB, a VDD strap, the
# inverters' pMOS and nMOS either side of the well edge, a VSS strap, nMOS stacks
# of BLB and BL. The VDD rail and n-well tie are at the top edge, the VSS rail
# and substrate tie at the bottom edge. WD runs as one poly gate from the BLB
# pMOS stack down through the inverters to the BLB nMOS stack, and WEN as one from
# the WEN inverter down to both nMOS stacks. WEN_N and WD_N run on Metal2 tracks
# A and B. The straps and the two Metal1 tracks at the left edge bring the
# supplies to the devices whose contacts face away from the rails.
proc draw_write_driver {pitch bl_x blb_x} {
    set m [foot::check_tracks $pitch $bl_x $blb_x]
    set height 19.15
    set xa [expr {$m - 0.29}]
    set xb [expr {$m + 0.29}]
    set xcl [expr {$m - 0.525}]
    set xgl [expr {$m - 0.27}]
    set xgr [expr {$m + 0.27}]
    set xcr [expr {$m + 0.525}]
    set xml [expr {$m - 0.015}]
    set xmr [expr {$m + 0.015}]
    set left [expr {$m - 0.675}]
    set right [expr {$m + 0.675}]
    foot::open_cell bosun_write_driver $pitch $height

    foot::rect nwell 0 7.98 $pitch $height
    foot::rail VSS $pitch $height bottom psd
    foot::rail VDD $pitch $height top nsd

    # BL nMOS stack: BL | WEN | NBL | WD_N | VSS
    foot::rect ndiff $left 1.3 $right 2.8
    foot::contact ndc $xcl 1.37 2.73
    foot::contact ndc $xcr 1.37 2.73 0.5
    foot::via1 $xcl 2.5
    foot::rect metal2 [expr {$bl_x - 0.1}] 2.355 [expr {$xcl + 0.1}] 2.645
    foot::gate $xgl 0.83 3.58
    foot::poly_contact [expr {$xgl - 0.15}] $xgl 0.98
    foot::rect metal1 [expr {$m - 0.42}] 0.82 [expr {$m - 0.12}] 1.14
    foot::via1 $xa 0.98
    foot::rect metal2 [expr {$xa - 0.1}] 0.835 [expr {$xa + 0.1}] 1.555
    foot::track WEN $pitch $xa 1.41
    foot::gate $xgr 1.12 3.12
    foot::poly_contact [expr {$m + 0.035}] [expr {$m + 0.185}] 3.12
    foot::rect metal1 [expr {$m + 0.105}] 2.96 [expr {$m + 0.395}] 3.28
    foot::via1 $xb 3.12

    # WEN crosses from the BLB stack's right gate to the BL stack's left gate
    foot::rect poly [expr {$m - 0.335}] 3.45 [expr {$m + 0.335}] 3.58

    # BLB nMOS stack: VSS | WD | NBLB | WEN | BLB
    foot::rect ndiff $left 3.94 $right 5.44
    foot::contact ndc $xcl 4.01 5.37 3.96 5.75
    foot::contact ndc $xcr 4.01 5.37
    foot::rect metal1 $xcr 4.545 [expr {$blb_x + 0.105}] 4.835
    foot::via1 $blb_x 4.69

    foot::rect metal1 0 5.6 $pitch 5.9

    # WD: one poly gate down the left column, tapped below the WEN inverter
    foot::gate $xgl 3.76 14.1
    foot::poly_contact [expr {$xgl - 0.15}] $xgl 6.24
    foot::rect metal1 [expr {$m - 0.42}] 6.08 [expr {$m - 0.12}] 6.4
    foot::via1 $xa 6.24
    foot::rect metal2 [expr {$xa - 0.1}] 5.665 [expr {$xa + 0.1}] 6.385
    foot::track WD $pitch $xa 5.81

    # WEN inverter nMOS: WEN_N | WEN | VSS
    foot::gate $xgr 3.45 10.48
    foot::rect ndiff [expr {$m - 0.135}] 6.56 $right 7.16
    foot::contact ndc $xmr 6.63 7.09
    foot::contact ndc $xcr 6.63 7.09 5.85
    foot::rect metal1 [expr {$xa - 0.105}] 6.715 $xmr 7.005
    foot::via1 $xa 6.86

    # WD inverter nMOS: VSS | WD | WD_N
    foot::rect ndiff $left 7.37 [expr {$m + 0.135}] 7.67
    foot::contact ndc $xcl 7.44 7.6
    foot::contact ndc $xml 7.44 7.6
    foot::rect metal1 $xml 7.375 [expr {$xb + 0.105}] 7.665
    foot::via1 $xb 7.52

    # WD inverter pMOS: VDD | WD | WD_N
    foot::rect pdiff $left 8.29 [expr {$m + 0.135}] 8.89
    foot::contact pdc $xcl 8.36 8.82
    foot::contact pdc $xml 8.36 8.82
    foot::rect metal1 $xml 8.445 [expr {$xb + 0.105}] 8.735
    foot::via1 $xb 8.59

    # WEN inverter pMOS: WEN_N | WEN | VDD
    foot::rect pdiff [expr {$m - 0.135}] 9.1 $right 10.3
    foot::contact pdc $xmr 9.17 10.23
    foot::contact pdc $xcr 9.17 10.23 9.12 10.6
    foot::rect metal1 [expr {$xa - 0.105}] 9.555 $xmr 9.845
    foot::via1 $xa 9.7

    foot::rect metal1 0 10.46 $pitch 10.76

    # BLB pMOS stack: VDD | WD | PBLB | WEN_N | BLB
    foot::rect pdiff $left 10.92 $right 13.92
    foot::contact pdc $xcl 10.99 13.85
    foot::contact pdc $xcr 10.99 13.85
    foot::rect metal1 $xcr 12.275 [expr {$blb_x + 0.105}] 12.565
    foot::via1 $blb_x 12.42

    # WEN_N crosses from the BLB stack's right gate to the BL stack's left gate
    foot::gate $xgr 10.74 14.41
    foot::rect poly [expr {$m - 0.335}] 14.28 [expr {$m + 0.335}] 14.41
    foot::poly_contact [expr {$m - 0.15}] $m 14.43
    foot::rect poly [expr {$m - 0.335}] 14.28 $m 14.58
    foot::rect metal1 [expr {$xa - 0.105}] 14.27 [expr {$m + 0.085}] 14.59
    foot::via1 $xa 14.43
    foot::gate $xgl 14.28 18.43

    foot::gate $xgr 14.93 18.43
    foot::poly_contact [expr {$m + 0.035}] [expr {$m + 0.185}] 14.93
    foot::rect metal1 [expr {$m + 0.105}] 14.77 [expr {$m + 0.395}] 15.09
    foot::via1 $xb 14.93

    # BL pMOS stack: BL | WEN_N | PBL | WD_N | VDD
    foot::rect pdiff $left 15.25 $right 18.25
    foot::contact pdc $xcl 15.32 18.18
    foot::contact pdc $xcr 15.32 18.18 15.27 18.6
    foot::via1 $xcl 16.75
    foot::rect metal2 [expr {$bl_x - 0.1}] 16.605 [expr {$xcl + 0.1}] 16.895

    # WEN_N on track A, WD_N on track B
    foot::rect metal2 [expr {$xa - 0.1}] 6.715 [expr {$xa + 0.1}] 14.575
    foot::rect metal2 [expr {$xb - 0.1}] 2.975 [expr {$xb + 0.1}] 15.075

    # supply tracks at the left edge
    foot::rect metal1 0.09 0.3 0.25 7.65
    foot::rect metal1 0.09 4.54 $xcl 4.84
    foot::rect metal1 0.09 7.39 $xcl 7.65
    foot::rect metal1 0.09 8.31 0.25 18.85
    foot::rect metal1 0.09 8.44 $xcl 8.74
    foot::rect metal1 0.09 12.27 $xcl 12.57

    foot::rect metal2 [expr {$bl_x - 0.1}] 0 [expr {$bl_x + 0.1}] $height
    foot::label_rect BL metal2 [expr {$bl_x - 0.1}] 0 [expr {$bl_x + 0.1}] 0.2
    foot::rect metal2 [expr {$blb_x - 0.1}] 4.545 [expr {$blb_x + 0.1}] $height
    foot::label_rect BLB metal2 [expr {$blb_x - 0.1}] [expr {$height - 0.2}] [expr {$blb_x + 0.1}] $height
    select clear
    return [list $pitch $height]
}
