proc kelf::draw_c1 {} {
    set devices [netlist spice/kelf_c1.spice kelf_c1]
    set resistors [matching $devices xrs?]
    set capacitors [matching $devices xc1?]
    set count [llength $capacitors]
    if {$count % 2} {
        error "C1 needs an even number of units"
    }
    start kelf_c1

    # C1, two columns of MIM units
    set cap [sized $devices $capacitors]
    lassign [extent [shapes $cap metal3]] px1 py1 px2 py2
    set top_plate [extent [shapes $cap mimcapcontact]]
    set pitch_x [expr {$px2 - $px1 + 1.2}]
    set pitch_y [expr {$py2 - $py1 + 1.2}]
    set left 20.0
    set bottom 4.0
    set rows [expr {$count / 2}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set column [expr {$index % 2}]
        set row [expr {$index / 2}]
        set x [expr {$left - $px1 + $column * $pitch_x}]
        set y [expr {$bottom - $py1 + $row * $pitch_y}]
        place $cap c1_$index $x $y
        lappend centres [centre [shift $top_plate $x $y]]

        # bottom plates joined on metal3
        set plate [shift [list $px1 $py1 $px2 $py2] $x $y]
        lassign $plate a b c d
        lassign [lindex $centres end] cx cy
        if {$column == 1} {
            rect metal3 [expr {$a - 1.2}] [expr {$cy - 2.0}] $a [expr {$cy + 2.0}]
        }
        if {$row > 0} {
            rect metal3 [expr {$cx - 2.0}] [expr {$b - 1.2}] [expr {$cx + 2.0}] $b
        }
    }

    # top plates joined on metal5
    foreach point $centres {
        via via4 {*}$point
    }
    for {set row 0} {$row < $rows} {incr row} {
        lassign [lindex $centres [expr {2 * $row}]] x1 y1
        lassign [lindex $centres [expr {2 * $row + 1}]] x2
        wire metal5 1.6 $x1 $y1 $x2 $y1
    }
    lassign [lindex $centres 0] x1 y1
    lassign [lindex $centres end-1] - y2
    wire metal5 1.6 $x1 $y1 $x1 $y2

    # Rs, the segments in parallel with a dummy at each end
    set res [sized $devices $resistors nx [expr {[llength $resistors] + 2}] viagl 100 viagr 100]
    lassign [extent [shapes $res metal1]] rx1 ry1 rx2 ry2
    set x [expr {$left - 6.0 - $rx2}]
    set y [expr {$y1 + 1.5 - $ry1}]
    place $res rs $x $y
    lassign [shift [list $rx1 $ry1 $rx2 $ry2] $x $y] ring_left ring_bottom ring_right ring_top
    set segments [segments $res $x $y]
    tie_dummies $segments $ring_left $ring_right
    set active [lrange $segments 1 end-1]
    foreach end {0 1} {
        lassign [lindex $active 0 $end] a b
        lassign [lindex $active end $end] - - c d
        rect metal1 $a $b $c $d
    }
    set middle [expr {([lindex $active 0 0 0] + [lindex $active end 0 2]) / 2.0}]

    # plate, from Rs to the first unit's top plate on metal4
    set stack_y $y1
    wire metal1 0.4 $middle [lindex [centre [lindex $active 0 1]] 1] $middle $stack_y
    via via1 $middle $stack_y
    via via2 $middle $stack_y
    via via3 $middle $stack_y
    wire metal4 0.8 $middle $stack_y $x1 $stack_y

    # z at the left edge
    set z_y [expr {$ring_top + 1.2}]
    set edge [expr {$ring_left - 1.5}]
    wire metal1 0.4 $middle [lindex [centre [lindex $active 0 0]] 1] $middle $z_y
    via via1 $middle $z_y
    rect metal2 $edge [expr {$z_y - 0.3}] $middle [expr {$z_y + 0.3}]
    terminal z metal2 1 $edge [expr {$z_y - 0.3}] [expr {$edge + 0.6}] [expr {$z_y + 0.3}]

    # vss at the bottom edge, from the ring and the first unit's bottom plate
    set vss_y [expr {$bottom - 1.8}]
    set plate_x [expr {$left + 1.0}]
    set ring_x [expr {$ring_left + 0.115}]
    rect metal3 [expr {$plate_x - 0.5}] [expr {$vss_y - 0.3}] [expr {$plate_x + 0.5}] $bottom
    via via2 $plate_x $vss_y
    wire metal1 0.23 $ring_x $ring_bottom $ring_x $vss_y
    via via1 $ring_x $vss_y
    wire metal2 0.6 $ring_x $vss_y $plate_x $vss_y
    terminal vss metal2 2 [expr {$plate_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$plate_x + 0.3}] [expr {$vss_y + 0.3}]

    finish kelf_c1
}
