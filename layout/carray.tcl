# common-centroid placement of the 31 switched units, bottom row first
# Every bit is point-symmetric about the centre. d is an inner dummy that pairs with the single LSB unit.
set kelf::carray_map {
    {3 4 2 4 4 2 4 3}
    {4 3 4 1 0 4 3 4}
    {4 3 4 d 1 4 3 4}
    {3 4 2 4 4 2 4 3}
}

proc kelf::draw_carray {} {
    set devices [netlist spice/kelf_carray.spice kelf_carray]
    set fixed [matching $devices xfixed*]
    set units [matching $devices xunit*]
    set switches [matching $devices xswitch*]
    set bits 5
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach kind {unit switch} {
            if {[llength [matching $devices x${kind}${bit}_*]] != 1 << $bit} {
                error "bit $bit needs [expr {1 << $bit}] ${kind}es"
            }
        }
    }
    start kelf_carray

    # unit geometry
    set unit [sized $devices $units]
    lassign [extent [shapes $unit metal3]] px1 py1 px2 py2
    lassign [extent [shapes $unit mimcap]] cx1 cy1 cx2 cy2
    set top_plate [extent [shapes $unit mimcapcontact]]
    lassign [centre $top_plate] tx ty
    set strip_x1 $px2
    foreach rect [shapes $unit metal4] {
        if {[lindex $rect 0] > $cx2} {
            set strip_x1 [expr {min($strip_x1, [lindex $rect 0])}]
        }
    }

    # the gap right of each column carries vss and the switch gates of its column's bits on metal2
    set track 0.6
    set gap [expr {5 * $track}]
    set pitch_x [expr {$px2 - $px1 + $gap}]
    set pitch_y [expr {$py2 - $py1 + 1.2}]

    # each unit's switch sits under its own bottom plate, right of the top plate's strip,
    # so that a floating plate carries only its switch's drain and a short stub
    set switch [sized $devices $switches topc 0 botc 1 viagl 100 viagr 100]
    set switch_x [expr {$cx2 - 0.6}]
    set plate_via [expr {$px2 - 0.3}]
    set nfet [sized $devices [matching $devices xinvn*] viagb 100]
    set pfet [sized $devices [matching $devices xinvp*] viagt 100]

    # rows from the bottom: trim pins, vss rail, inverters, vdd rail, gate buses
    set left 3.0
    set rail_c {0.8 1.5}
    lassign [extent [shapes $nfet metal1]] - nm1 - -
    lassign [extent [shapes $nfet psubdiff]] - nr1 - nr2
    set nfet_y [expr {1.3 - $nm1}]
    lassign [extent [shapes $pfet nsubdiff]] - pr1 - -
    lassign [extent [shapes $pfet metal1]] - - - pm2
    set pfet_y [expr {$nfet_y + $nr2 + 2.0 - $pr1}]
    set gap_y [expr {($nfet_y + $nr2 + $pfet_y + $pr1) / 2.0}]
    set rail_b [list [expr {$pfet_y + $pm2 - 0.2}] [expr {$pfet_y + $pm2 + 0.5}]]
    set buses {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend buses [expr {[lindex $rail_b 1] + 1.0 + 1.0 * $bit}]
    }
    set array_y [expr {[lindex $buses end] + 0.2 + 1.6}]
    set ring_y [expr {$array_y - $py1 + $ty}]

    # MIM array with its ring of dummies, plates on vss
    set columns 10
    set rows 6
    set map $kelf::carray_map
    set counters [dict create]
    set gates [dict create]
    set strips {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set x [expr {$left - $px1 + $j * $pitch_x}]
            set y [expr {$array_y - $py1 + $i * $pitch_y}]
            set ring [expr {$i == 0 || $j == 0 || $i == $rows - 1 || $j == $columns - 1}]
            set kind [expr {$ring ? "d" : [lindex $map [expr {$i - 1}] [expr {$j - 1}]]}]
            dict incr counters $kind
            set name [expr {$kind eq "d" ? "dummy" : "unit$kind"}]_[dict get $counters $kind]
            place $unit $name $x $y
            set centre_x [expr {$x + ($cx1 + $cx2) / 2.0}]

            if {$kind eq "d"} {
                rect metal4 [expr {$x + [lindex $top_plate 2] - 0.2}] [expr {$y + $ty - 1.0}] \
                    [expr {$x + $strip_x1 + 0.2}] [expr {$y + $ty + 1.0}]
            }
            if {$ring && ($i == 0 || $i == $rows - 1) && $j < $columns - 1} {
                rect metal3 [expr {$x + $px2}] [expr {$y + $ty - 1.0}] \
                    [expr {$x + $pitch_x + $px1}] [expr {$y + $ty + 1.0}]
            }
            if {$ring && ($j == 0 || $j == $columns - 1) && $i < $rows - 1} {
                rect metal3 [expr {$centre_x - 1.0}] [expr {$y + $py2}] \
                    [expr {$centre_x + 1.0}] [expr {$y + $pitch_y + $py1}]
            }
            if {$ring} continue

            # the inner dummy's plate joins the vss line of its gap
            set vss_x [expr {$x + $px2 + $track}]
            set plate_y [expr {$y + $ty}]
            if {$kind eq "d"} {
                via via2 [expr {$x + $plate_via}] $plate_y
                wire metal2 0.2 [expr {$x + $plate_via}] $plate_y $vss_x $plate_y
                continue
            }

            # switch: drain up to the plate, source and ring to the gap's vss line, gate down to its line
            set sx [expr {$x + $switch_x}]
            place $switch switch${kind}_[dict get $counters $kind] $sx $plate_y
            set device [mos $switch $sx $plate_y]
            lassign [dict get $device columns] source drain
            lassign [dict get $device ring] ring_x1 ring_y1 ring_x2 ring_y2
            lassign [centre $source] source_x source_y
            lassign [centre $drain] drain_x drain_y
            rect metal1 [expr {$ring_x1 + 0.085}] [expr {$source_y - 0.1}] $source_x [expr {$source_y + 0.1}]
            via via1 $drain_x $drain_y
            wire metal2 0.2 $drain_x $drain_y [expr {$x + $plate_via}] $drain_y
            via via2 [expr {$x + $plate_via}] $drain_y
            set strap_y [expr {$ring_y2 - 0.5}]
            wire metal1 0.23 [expr {$ring_x2 - 0.085}] $strap_y $vss_x $strap_y
            via via1 $vss_x $strap_y
            lassign [lindex [dict get $device gates] 0] a b c d
            set gate_x [expr {($a + $c) / 2.0}]
            set stub_y [expr {$ring_y1 - 0.4}]
            rect metal1 [expr {$gate_x - 0.13}] $stub_y [expr {$gate_x + 0.13}] $d
            dict lappend gates [list $j $kind] [list $gate_x $stub_y]

            # top plate onto the column's out strip
            via via4 [expr {$x + $tx}] $plate_y
            if {![dict exists $strips $j]} {
                dict set strips $j [list [expr {$x + $tx}] $plate_y]
            }
        }
    }
    set array_top [expr {$array_y + $rows * $pitch_y - 1.2}]
    set array_right [expr {$left + $columns * $pitch_x - $gap}]
    set top_ring_y [expr {$ring_y + ($rows - 1) * $pitch_y}]

    # gap lines: vss from the bottom ring to the top ring, then the column's gate lines from their buses
    set bus_xs [dict create]
    for {set j 1} {$j < $columns - 1} {incr j} {
        set gap_x [expr {$left - $px1 + $j * $pitch_x + $px2}]
        set vss_x [expr {$gap_x + $track}]
        wire metal2 0.2 $vss_x $ring_y $vss_x $top_ring_y
        via via2 $vss_x $ring_y
        via via2 $vss_x $top_ring_y
        set slot 2
        foreach key [lsort -index 1 [lsearch -all -inline -index 0 [dict keys $gates] $j]] {
            set bit [lindex $key 1]
            set line_x [expr {$gap_x + $track * $slot}]
            set highest [lindex $buses $bit]
            foreach stub [dict get $gates $key] {
                lassign $stub gate_x stub_y
                wire metal1 0.26 $gate_x $stub_y $line_x $stub_y
                via via1 $line_x $stub_y
                set highest [expr {max($highest, $stub_y)}]
            }
            wire metal2 0.2 $line_x [lindex $buses $bit] $line_x $highest
            via via2 $line_x [lindex $buses $bit]
            dict lappend bus_xs $bit $line_x
            incr slot
        }
    }

    # fixed part above the array, bottom plates joined to the ring
    set fixed_def [sized $devices $fixed]
    lassign [extent [shapes $fixed_def metal3]] fx1 fy1 fx2 fy2
    set fixed_top [centre [extent [shapes $fixed_def mimcapcontact]]]
    set fixed_pitch [expr {$fx2 - $fx1 + 1.2}]
    set fixed_width [expr {[llength $fixed] * $fixed_pitch - 1.2}]
    set fixed_left [expr {($left + $array_right - $fixed_width) / 2.0}]
    set fixed_y [expr {$array_top + 2.4 - $fy1}]
    set bus_y [expr {$fixed_y + [lindex $fixed_top 1]}]
    set fixed_x {}
    for {set index 0} {$index < [llength $fixed]} {incr index} {
        set x [expr {$fixed_left - $fx1 + $index * $fixed_pitch}]
        place $fixed_def fixed_[expr {$index + 1}] $x $fixed_y
        via via4 [expr {$x + [lindex $fixed_top 0]}] $bus_y
        lappend fixed_x [expr {$x + [lindex $fixed_top 0]}]

        set best ""
        for {set j 0} {$j < $columns} {incr j} {
            set ring_x [expr {$left - $px1 + $j * $pitch_x + ($cx1 + $cx2) / 2.0}]
            if {$best eq "" || abs($ring_x - [lindex $fixed_x end]) < abs($best - [lindex $fixed_x end])} {
                set best $ring_x
            }
        }
        rect metal3 [expr {$best - 1.0}] [expr {$array_top - 0.5}] [expr {$best + 1.0}] [expr {$fixed_y + $fy1 + 0.5}]
    }

    # out, from the top plates to a metal5 bus over the fixed part and down to metal2 at the left edge
    set bus_right [lindex $fixed_x end]
    dict for {column start} $strips {
        lassign $start x y
        set bus_right [expr {max($bus_right, $x)}]
        wire metal5 1.6 $x $y $x $bus_y
    }
    set stack_x 1.5
    wire metal5 1.6 $stack_x $bus_y $bus_right $bus_y
    via via4 $stack_x $bus_y
    via via3 $stack_x $bus_y
    via via2 $stack_x $bus_y
    rect metal2 0 [expr {$bus_y - 0.3}] $stack_x [expr {$bus_y + 0.3}]
    terminal out metal2 3 0 [expr {$bus_y - 0.3}] 0.6 [expr {$bus_y + 0.3}]

    # inverters under the array, the low bits nearest the centre, each output up to its gate bus
    set inverter_columns {5 4 6 3 7}
    set inverters {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set inverter_x [expr {$left - $px1 + [lindex $inverter_columns $bit] * $pitch_x + ($cx1 + $cx2) / 2.0}]
        lappend inverters $inverter_x
        place $nfet invn$bit $inverter_x $nfet_y
        place $pfet invp$bit $inverter_x $pfet_y
        set n [mos $nfet $inverter_x $nfet_y]
        set p [mos $pfet $inverter_x $pfet_y]
        foreach gate [concat [dict get $n gates] [dict get $p gates]] {
            lassign $gate a b c d
            rect metal1 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $d
        }
        lassign [dict get $n metal] - nmetal_y1 - -
        lassign [dict get $p metal] - - - pmetal_y2

        lassign [centre [lindex [dict get $n columns] 0]] sx sy
        via via1 $sx $sy
        wire metal2 0.2 $sx $sy $sx [expr {$nmetal_y1 + 0.115}]
        via via1 $sx [expr {$nmetal_y1 + 0.115}]
        lassign [centre [lindex [dict get $p columns] 0]] sx sy
        via via1 $sx $sy
        wire metal2 0.2 $sx $sy $sx [expr {$pmetal_y2 - 0.115}]
        via via1 $sx [expr {$pmetal_y2 - 0.115}]

        lassign [centre [lindex [dict get $n columns] 1]] dx dy
        lassign [centre [lindex [dict get $p columns] 1]] - py
        via via1 $dx $dy
        via via1 $dx $py
        wire metal2 0.2 $dx $dy $dx [lindex $buses $bit]
        via via2 $dx [lindex $buses $bit]
        dict lappend bus_xs $bit $dx

        # input, the gates joined through the gap and taken to a pin at the bottom edge
        set n_top [lindex [lsort -real -index 1 [dict get $n gates]] end]
        set p_bottom [lindex [lsort -real -index 1 [dict get $p gates]] 0]
        rect metal1 [expr {$inverter_x - 0.15}] [lindex $n_top 1] [expr {$inverter_x + 0.15}] [lindex $p_bottom 3]
        set trim_x [expr {$inverter_x - 1.6}]
        wire metal1 0.3 $trim_x $gap_y $inverter_x $gap_y
        via via1 $trim_x $gap_y
        wire metal2 0.2 $trim_x $gap_y $trim_x 0.3
        terminal trim$bit metal2 [expr {8 - $bit}] [expr {$trim_x - 0.3}] 0 [expr {$trim_x + 0.3}] 0.6
    }

    # gate buses
    for {set bit 0} {$bit < $bits} {incr bit} {
        set xs [lsort -real [dict get $bus_xs $bit]]
        wire metal3 0.5 [lindex $xs 0] [lindex $buses $bit] [lindex $xs end] [lindex $buses $bit]
    }

    # vss rails and the MIM ring on a stitch at the left edge, vdd at the right edge
    set right [expr {$array_right + 2.0}]
    rect metal1 0 [lindex $rail_c 0] [expr {[tcl::mathfunc::max {*}$inverters] + 2.0}] [lindex $rail_c 1]
    rect metal1 1.5 [lindex $rail_b 0] $right [lindex $rail_b 1]
    rect metal3 0 [expr {$ring_y - 1.0}] [expr {$left + 1.0}] [expr {$ring_y + 1.0}]
    wire metal2 0.6 0.3 [expr {[lindex $rail_c 0] + 0.3}] 0.3 $ring_y
    via via2 0.3 $ring_y
    via via1 0.3 [expr {([lindex $rail_c 0] + [lindex $rail_c 1]) / 2.0}]
    terminal vss metal2 2 0 [expr {[lindex $rail_c 0]}] 0.6 [expr {[lindex $rail_c 1]}]
    set vdd_y [expr {([lindex $rail_b 0] + [lindex $rail_b 1]) / 2.0}]
    via via1 [expr {$right - 0.3}] $vdd_y
    terminal vdd metal2 1 [expr {$right - 0.6}] [expr {$vdd_y - 0.3}] $right [expr {$vdd_y + 0.3}]

    finish kelf_carray
}
