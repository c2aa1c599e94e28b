# Draw the foot at three pitches and as two abutted columns, write GDS to build/foot and count Magic's DRC errors (make foot)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout bosun_foot.tcl]
set out [file join $root build foot]
file mkdir $out
cd $out

proc drc_count {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc listall count total]
    foreach {why boxes} [drc listall why] {
        puts "  $cell: $why ([llength $boxes])"
    }
    return $count
}

set failed 0
foreach {pitch bl_x blb_x} {2.6 0.4 2.2  2.2 0.4 1.8  3.2 0.4 2.8} {
    lassign [draw_precharge_switch $pitch $bl_x $blb_x] width height_pre
    lassign [draw_write_driver $pitch $bl_x $blb_x] width height_wd
    foreach cell {bosun_precharge_switch bosun_write_driver} {
        set count [drc_count $cell]
        if {$count eq ""} {set count 0}
        if {$count != 0} {set failed 1}
        load $cell
        gds write [file join $out ${cell}_p$pitch.gds]
        puts "FOOT $cell pitch $pitch: magic drc $count"
    }
    puts "FOOT size at pitch $pitch: precharge $width x $height_pre, write driver $width x $height_wd"
}

# Two columns side by side, each with its precharge switch on its write driver,
# to check that the cells abut: rails, wells, ties and Metal3 tracks join.
proc draw_foot_pair {pitch bl_x blb_x} {
    lassign [draw_precharge_switch $pitch $bl_x $blb_x] width height_pre
    lassign [draw_write_driver $pitch $bl_x $blb_x] width height_wd
    load bosun_foot_pair
    select top cell
    catch {delete}
    foreach column {0 1} {
        set x [expr {$column * $pitch}]
        box [foot::um $x] 0um [foot::um $x] 0um
        getcell bosun_write_driver
        box [foot::um $x] [foot::um $height_wd] [foot::um $x] [foot::um $height_wd]
        getcell bosun_precharge_switch
        foot::label_rect BL$column metal2 [expr {$x + $bl_x - 0.1}] 0 [expr {$x + $bl_x + 0.1}] 0.2
    }
    set top [expr {$height_wd + $height_pre}]
    foot::label_rect VSS metal1 0 0 0.3 0.6
    foot::label_rect VDD metal1 0 [expr {$height_wd - 0.6}] 0.3 $height_wd
    foreach {name y} [list WEN 1.41 WD 5.81 VPC [expr {$height_wd + 1.41}] \
                          HOLD [expr {$height_wd + 1.82}] PRE_N [expr {$height_wd + 7.19}]] {
        foot::label_rect $name metal3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
    }
    box 0um 0um [foot::um [expr {2 * $pitch}]] [foot::um $top]
    property FIXED_BBOX [box values]
    select clear
}

draw_foot_pair 2.2 0.4 1.8
set count [drc_count bosun_foot_pair]
if {$count eq ""} {set count 0}
if {$count != 0} {set failed 1}
load bosun_foot_pair
gds write [file join $out bosun_foot_pair.gds]
puts "FOOT bosun_foot_pair pitch 2.2: magic drc $count"

# the copies that signoff checks are the ones at the test pitch of 2.6 um
foreach cell {bosun_precharge_switch bosun_write_driver} {
    file copy -force [file join $out ${cell}_p2.6.gds] [file join $out $cell.gds]
}

# scratch configurations for the kit's KLayout DRC and LVS through signoff
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set netlist "* two columns' foot, abutted\n"
append netlist ".subckt bosun_foot_pair PRE_N HOLD VPC WEN WD BL0 BL1 VDD VSS\n"
foreach column {0 1} {
    append netlist "xp$column PRE_N HOLD VPC BL$column VDD bosun_precharge_switch\n"
    append netlist "xw$column WEN WD BL$column BLB$column VDD VSS bosun_write_driver\n"
}
append netlist ".ends\n"
foreach cell {bosun_precharge_switch bosun_write_driver} {
    set channel [open [file join $root build xschem $cell.spice]]
    append netlist [read $channel]
    close $channel
}
write_file [file join $out bosun_foot_pair.spice] $netlist

write_file [file join $root build foot.toml] {kind = "analog"
kit = "ihp-sg13g2"
name = "foot-$pitch"

[vars]
pitch = "2.6"

[library]
cells = ["bosun_precharge_switch", "bosun_write_driver"]
layout = "build/foot/{cell}_p$pitch.gds"
schematic = "build/xschem/{cell}.spice"
}

write_file [file join $root build foot_pair.toml] {kind = "analog"
kit = "ihp-sg13g2"
name = "foot-pair"

[library]
cells = ["bosun_foot_pair"]
layout = "build/foot/{cell}.gds"
schematic = "build/foot/{cell}.spice"
}

puts [expr {$failed ? "FOOT DRC FAIL" : "FOOT DRC CLEAN"}]
quit -noprompt
