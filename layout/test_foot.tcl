# Draw the foot at three pitches, write GDS to build/foot and count Magic's DRC errors
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/test_foot.tcl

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

# the copies that signoff checks are the ones at the test pitch of 2.6 um
foreach cell {bosun_precharge_switch bosun_write_driver} {
    file copy -force [file join $out ${cell}_p2.6.gds] [file join $out $cell.gds]
}
puts [expr {$failed ? "FOOT DRC FAIL" : "FOOT DRC CLEAN"}]
quit -noprompt
