# bosun_column: the 16-cell column with its foot, drawn in Magic
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bosun_column.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] { file delete $stale }
gds readonly false
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer index x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc new_cell {name} {
    load $name -silent
    box values 0 0 0 0
    select top cell
    catch {erase *}
    catch {delete}
}

# Column pitch and bit lines
# The pitch is set by the n-type strip of the cell (BL contact, access, Q, pull-down,
# shared VSS contact and the mirror image) at the kit's contact-to-gate and notch
# spacings, plus 0.21 um of diffusion space to the next column. BL and BLB sit over
# the end contacts so that their vias stack on the diffusion contacts.
set pitch 2.7
set bl_x 0.27
set blb_x 2.43

# Cell height: VSS edge at the bottom, VDD edge at the top
set cell_height 2.70

proc draw_cell {} {
    global pitch bl_x blb_x cell_height
    new_cell bosun_cell
    set P $pitch
    set H $cell_height

    # heights, from the VSS edge up
    set ys 0.445
    set yw [expr {$ys + 0.41}]
    set nb 0.69
    set y1 [expr {$nb + 0.62}]
    set y2 [expr {$y1 + 0.34}]
    set pb [expr {$y2 + 0.22}]

    # n strip: BL | RWL | Q | pull-down | VSS | pull-down | QB | WWL | BLB
    # Sizes are the schematic's: access 0.2/0.13 (0.2 um band), pull-downs 0.4/0.13.
    rect ndiff 0.12 $nb 2.58 [expr {$nb + 0.2}]
    rect ndiff 0.12 $nb 0.42 [expr {$nb + 0.3}]
    rect ndiff 2.28 $nb 2.58 [expr {$nb + 0.3}]
    rect ndiff 0.69 $nb 2.01 [expr {$nb + 0.4}]

    # p strip: Q | pull-up | VDD | pull-up | QB, pull-ups 0.15/0.25 as in the schematic
    # The well runs 0.24 um past the VDD edge to enclose the tie, into the same well of
    # the mirrored neighbour.
    rect nwell 0 [expr {$pb - 0.31}] $P [expr {$H + 0.24}]
    rect pdiff 0.51 $pb 2.19 [expr {$pb + 0.15}]
    rect pdiff 0.51 $pb 0.81 [expr {$pb + 0.3}]
    rect pdiff 1.20 $pb 1.50 [expr {$pb + 0.3}]
    rect pdiff 1.89 $pb 2.19 [expr {$pb + 0.3}]

    # substrate tie on the VSS edge, merged with the mirrored neighbour's
    rect psd 0.80 0 1.90 0.32
    rect psc 1.27 0.09 1.43 0.25

    # well tie under the VDD rail
    rect nsd 0.30 [expr {$H - 0.32}] 2.40 $H
    rect nsc 0.37 [expr {$H - 0.25}] 2.33 [expr {$H - 0.09}]

    # access gates, contacted below the strip
    set top [expr {$nb + 0.38}]
    rect poly 0.49 [expr {$ys - 0.15}] 0.62 $top
    rect poly 0.405 [expr {$ys - 0.15}] 0.705 [expr {$ys + 0.15}]
    rect pc 0.475 [expr {$ys - 0.08}] 0.635 [expr {$ys + 0.08}]
    rect poly 2.08 [expr {$ys - 0.15}] 2.21 $top
    rect poly 1.995 [expr {$ys - 0.15}] 2.295 [expr {$ys + 0.15}]
    rect pc 2.065 [expr {$ys - 0.08}] 2.225 [expr {$ys + 0.08}]

    # inverter gates with their cross-coupling pads: QB drives the left, Q the right
    set bottom [expr {$nb - 0.18}]
    set top [expr {$pb + 0.33}]
    rect poly 1.03 $bottom 1.16 [expr {$y2 - 0.15}]
    rect poly 0.95 [expr {$y2 - 0.15}] 1.25 [expr {$y2 + 0.15}]
    rect poly 0.88 [expr {$y2 - 0.15}] 1.13 $top
    rect pc 1.02 [expr {$y2 - 0.08}] 1.18 [expr {$y2 + 0.08}]
    rect poly 1.54 $bottom 1.67 [expr {$y1 - 0.15}]
    rect poly 1.45 [expr {$y1 - 0.15}] 1.75 [expr {$y1 + 0.15}]
    rect poly 1.57 [expr {$y1 + 0.15}] 1.82 $top
    rect pc 1.52 [expr {$y1 - 0.08}] 1.68 [expr {$y1 + 0.08}]

    # diffusion contacts
    set cy1 [expr {$nb + 0.07}]
    set cy2 [expr {$nb + 0.23}]
    foreach x {0.19 0.76 1.27 1.78 2.35} {
        rect ndc $x $cy1 [expr {$x + 0.16}] $cy2
    }
    set py1 [expr {$pb + 0.07}]
    set py2 [expr {$pb + 0.23}]
    foreach x {0.58 1.27 1.96} {
        rect pdc $x $py1 [expr {$x + 0.16}] $py2
    }

    # rails
    rect m1 0 0 $P 0.16
    rect m1 0 [expr {$H - 0.28}] $P $H
    rect m1 1.27 0 1.43 [expr {$cy2 + 0.05}]
    rect m1 1.22 $py1 1.48 $H

    # Q: contact, stub, strap to the right gate, bar to the pull-up
    set stub [expr {$cy2 + 0.25}]
    rect m1 0.71 $cy1 0.97 $cy2
    rect m1 0.60 $cy1 0.76 $stub
    rect m1 0.56 $stub 0.76 [expr {$py2 + 0.05}]
    rect m1 0.56 [expr {$y1 - 0.08}] 1.73 [expr {$y1 + 0.08}]
    # QB, the mirror image
    rect m1 1.73 $cy1 1.99 $cy2
    rect m1 1.94 $cy1 2.10 $stub
    rect m1 1.94 $stub 2.14 [expr {$py2 + 0.05}]
    rect m1 0.97 [expr {$y2 - 0.08}] 2.14 [expr {$y2 + 0.08}]

    # bit lines, with vias stacked on the end contacts
    foreach x [list $bl_x $blb_x] {
        set vx1 [expr {$x - 0.1}]
        set vx2 [expr {$x + 0.1}]
        rect m1 [expr {$vx1 - 0.045}] [expr {$cy1 - 0.025}] [expr {$vx2 + 0.045}] [expr {$cy2 + 0.135}]
        rect v1 $vx1 [expr {$cy1 - 0.02}] $vx2 [expr {$cy2 + 0.02}]
        rect m2 $vx1 0 $vx2 $H
    }

    # VDD strap on Metal2, so that the rails of every pair of rows are one net in the column
    rect m2 1.25 0 1.45 $H
    rect v1 1.25 [expr {$H - 0.55}] 1.45 [expr {$H - 0.35}]

    # word lines: pad, via to a Metal2 bar, via to the Metal3 line
    foreach {x1 x2 px} {0.425 0.865 0.70 1.835 2.275 2.00} {
        rect m1 $x1 [expr {$ys - 0.105}] $x2 [expr {$ys + 0.105}]
        rect v1 [expr {$px - 0.1}] [expr {$ys - 0.1}] [expr {$px + 0.1}] [expr {$ys + 0.1}]
        rect m2 [expr {$px - 0.12}] [expr {$ys - 0.145}] [expr {$px + 0.12}] [expr {$yw + 0.145}]
    }
    rect v2 0.60 [expr {$ys - 0.1}] 0.80 [expr {$ys + 0.1}]
    rect v2 1.90 [expr {$yw - 0.1}] 2.10 [expr {$yw + 0.1}]
    rect m3 0 [expr {$ys - 0.1}] $P [expr {$ys + 0.1}]
    rect m3 0 [expr {$yw - 0.1}] $P [expr {$yw + 0.1}]

    # ports
    pin RWL m3 1 0 [expr {$ys - 0.1}] 0.2 [expr {$ys + 0.1}]
    pin WWL m3 2 0 [expr {$yw - 0.1}] 0.2 [expr {$yw + 0.1}]
    pin BL m2 3 [expr {$bl_x - 0.1}] [expr {$H - 0.2}] [expr {$bl_x + 0.1}] $H
    pin BLB m2 4 [expr {$blb_x - 0.1}] [expr {$H - 0.2}] [expr {$blb_x + 0.1}] $H
    pin VDD m1 5 [expr {$P / 2 - 0.1}] [expr {$H - 0.2}] [expr {$P / 2 + 0.1}] $H
    pin VSS m1 6 [expr {$P / 2 - 0.1}] 0 [expr {$P / 2 + 0.1}] 0.16
    box values 0 0 0 0
    save bosun_cell
}

# top-cell label over a painted copy of the metal beneath it, so that the port
# sits on the column's own geometry
proc top_pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $index $x1 $y1 $x2 $y2
}

proc place {cell x y {transform ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$transform eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $transform child 0 0
    }
}

# a port label of a foot cell, read from its saved .mag (internal units of 5 nm)
proc foot_label {cell name} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            lassign [lrange $line 1 5] layer x1 y1 x2 y2
            return [list $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    error "no label $name in $cell"
}

proc cell_height {cell} {
    load $cell -silent
    select top cell
    set values [box values]
    return [expr {[lindex $values 3] - [lindex $values 1]}]
}

draw_cell

# foot, drawn by its own procedures when they are there
set foot_script [file join $root layout bosun_foot.tcl]
set have_foot [file exists $foot_script]
set foot_height 0
if {$have_foot} {
    source $foot_script
    draw_write_driver $pitch $bl_x $blb_x
    draw_precharge_switch $pitch $bl_x
    set driver_height [cell_height bosun_write_driver]
    set precharge_height [cell_height bosun_precharge_switch]
    foreach cell {bosun_write_driver bosun_precharge_switch} {
        load $cell -silent
        save $cell
    }
    set foot_height [expr {$driver_height + $precharge_height}]
}

new_cell bosun_column
if {$have_foot} {
    place bosun_write_driver 0 0
    place bosun_precharge_switch 0 $driver_height
}

# array
# Rows alternate in orientation, so each pair of rows shares one VDD rail, well and
# well tie, and each pair boundary shares a VSS rail and substrate tie. Row 0 is
# mirrored, so that the array meets the precharge switch, whose well reaches its top
# edge, with a VDD edge. The gap keeps the array's rail and strap clear of the
# switch's PRE_N contact at its top edge; BL and BLB cross it on Metal2.
# Every cell ties its own well and substrate, so no N+ area is more than one cell
# height (2.7 um) from a substrate tie, well inside the 20 um of LU.b.
set gap [expr {$have_foot ? 0.1 : 0}]
set array_bottom [expr {$foot_height + $gap}]
if {$gap > 0} {
    foreach x [list $bl_x $blb_x] {
        rect m2 [expr {$x - 0.1}] $foot_height [expr {$x + 0.1}] $array_bottom
    }
}
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$array_bottom + $row * $cell_height}]
    if {$row % 2 == 0} {
        place bosun_cell 0 [expr {$y + $cell_height}] v
    } else {
        place bosun_cell 0 $y
    }
}

# word-line height in row r, counted from the row's VSS edge
proc line_y {row offset} {
    global array_bottom cell_height
    set base [expr {$array_bottom + $row * $cell_height}]
    return [expr {$row % 2 == 0 ? $base + $cell_height - $offset : $base + $offset}]
}

# ports of the column, in the schematic's order
set index 1
for {set row 0} {$row < 16} {incr row} {
    set y [line_y $row 0.445]
    top_pin RWL$row m3 $index 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
    incr index
}
for {set row 0} {$row < 16} {incr row} {
    set y [line_y $row 0.855]
    top_pin WWL$row m3 $index 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
    incr index
}
set array_top [expr {$array_bottom + 16 * $cell_height}]
if {$have_foot} {
    foreach name {PRE_N HOLD WEN WD VPC} {
        set cell [expr {$name in {WEN WD} ? "bosun_write_driver" : "bosun_precharge_switch"}]
        set offset [expr {$cell eq "bosun_write_driver" ? 0 : $driver_height}]
        set shape [foot_label $cell $name]
        lassign $shape layer x1 y1 x2 y2
        top_pin $name $layer $index $x1 [expr {$y1 + $offset}] $x2 [expr {$y2 + $offset}]
        incr index
    }
}
top_pin BL m2 $index [expr {$bl_x - 0.1}] 0 [expr {$bl_x + 0.1}] 0.2
incr index
# Supplies: one VDD piece for the array, whose rails the Metal2 strap joins, and one
# for the foot; a VSS piece for each VSS rail of the array and one for the foot. The
# macro's Metal4 straps join the pieces (joined in the column's sign-off).
set middle [expr {$pitch / 2}]
set pieces [list VDD $array_bottom [expr {$array_bottom + 0.2}]]
for {set row 1} {$row < 16} {incr row 2} {
    set y [expr {$array_bottom + $row * $cell_height}]
    lappend pieces VSS $y [expr {$y + 0.16}]
}
if {$have_foot} {
    lappend pieces VDD [expr {$driver_height - 0.2}] [expr {$driver_height + 0.2}] VSS 0 0.2
}
set supply_index(VDD) $index
set supply_index(VSS) [expr {$index + 1}]
foreach {name y1 y2} $pieces {
    top_pin $name m1 $supply_index($name) [expr {$middle - 0.1}] $y1 [expr {$middle + 0.1}] $y2
}
box values 0 0 0 0
save bosun_column

# GDS of the column and of each block
foreach cell {bosun_cell bosun_precharge_switch bosun_write_driver bosun_column} {
    if {[catch {load $cell -silent}]} continue
    if {$cell ne "bosun_column" && !$have_foot && $cell ne "bosun_cell"} continue
    gds write $cell.gds
}

# area and Magic's own DRC
load bosun_column
select top cell
set values [box values]
set width [expr {([lindex $values 2] - [lindex $values 0])}]
set height [expr {$array_top}]
puts [format "bosun_column area: %.2f um x %.2f um = %.1f um2" $width $height [expr {$width * $height}]]
drc style drc(full)
foreach cell {bosun_cell bosun_precharge_switch bosun_write_driver bosun_column} {
    if {!$have_foot && $cell ne "bosun_cell" && $cell ne "bosun_column"} continue
    load $cell -silent
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: Magic DRC errors: $count"
    if {$count > 0} { puts [drc listall why] }
}

# capacitance-only extraction of the column
load bosun_column
extract style ngspice()
extract do capacitance
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o bosun_column_extracted.spice
puts "wrote [file join $out bosun_column_extracted.spice]"
if {!$have_foot} { puts "note: layout/bosun_foot.tcl is missing, so the column has no foot" }
quit -noprompt
