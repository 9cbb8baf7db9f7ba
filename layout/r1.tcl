proc kelf::draw_r1 {} {
    set devices [netlist spice/kelf_core.spice kelf_core]
    set names [matching $devices xr1?]
    set count [llength $names]

    # the segments side by side in one guard ring, a dummy at each end
    start kelf_r1
    set def [sized $devices $names nx [expr {$count + 2}] viagl 100 viagr 100]
    lassign [extent [shapes $def metal1]] left bottom - -
    set x [expr {1.0 - $left}]
    set y [expr {2.0 - $bottom}]
    place $def resistor $x $y
    set ring [shift [extent [shapes $def metal1]] $x $y]
    lassign $ring ring_left ring_bottom ring_right ring_top

    set segments [segments $def $x $y]
    tie_dummies $segments $ring_left $ring_right

    # series connection, alternating bottom and top
    for {set index 1} {$index < $count} {incr index} {
        set end [expr {$index % 2}]
        lassign [lindex $segments $index $end] a b
        lassign [lindex $segments [expr {$index + 1}] $end] - - c d
        rect metal1 $a $b $c $d
    }

    # w and out leave through the top of the ring on metal1 and end on metal2
    set last_end [expr {$count % 2 ? 1 : 0}]
    set pin_y [expr {$ring_top + 1.2}]
    foreach name {w out} pad [list [lindex $segments 1 0] [lindex $segments $count $last_end]] {
        lassign [centre $pad] px py
        if {$py < [lindex [centre $ring] 1]} {
            error "R1 $name end is not at the top"
        }
        wire metal1 0.4 $px $py $px $pin_y
        via via1 $px $pin_y
        terminal $name metal2 [expr {$name eq "w" ? 1 : 2}] \
            [expr {$px - 0.3}] [expr {$pin_y - 0.3}] [expr {$px + 0.3}] [expr {$pin_y + 0.3}]
    }

    # substrate ring to vss
    set vx [expr {$ring_left + 0.115}]
    set vy [expr {$ring_bottom - 1.0}]
    wire metal1 0.23 $vx $ring_bottom $vx $vy
    via via1 $vx $vy
    terminal vss metal2 3 [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
    finish kelf_r1
}
