# local wiring of kit devices

# column down to its ring on li
proc kelf::to_ring {column bottom} {
    lassign $column a b c d
    rect locali $a [expr {$bottom + 0.05}] $c [expr {$b + 0.05}]
}

# dummy gate to its column
proc kelf::gate_to_column {gate column} {
    lassign $gate ga gb gc gd
    lassign $column ca cb cc cd
    if {$cc < $ga} {
        rect metal1 [expr {$ca - 0.03}] $cd [expr {$ga + 0.1}] $gd
    } else {
        rect metal1 [expr {$gc - 0.1}] $cd [expr {$cc + 0.03}] $gd
    }
}

# diode drain to the gate bus
proc kelf::to_bus {column bus_bottom} {
    lassign $column a b c d
    rect metal1 [expr {$a - 0.03}] $d [expr {$c + 0.03}] [expr {$bus_bottom + 0.1}]
}

# gate bus of a row
proc kelf::gate_bus {first last} {
    rect metal1 [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]
}

proc kelf::middle_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}

# diode slots, point-symmetric
proc kelf::diode_slots {rows slots} {
    foreach step {2 3 1} {
        for {set offset 0} {$offset < $slots} {incr offset} {
            if {($step * ($rows - 1) + 2 * $offset) % $slots == $slots - 1} {
                set order {}
                for {set row 0} {$row < $rows} {incr row} {
                    lappend order [expr {($step * $row + $offset) % $slots}]
                }
                return $order
            }
        }
    }
    error "no point-symmetric diode order for $rows rows of $slots slots"
}

# one island of the nfet array, wired as its kind asks
proc kelf::island {def name x y kind tracks} {
    lassign [ring_of $def] rx1 ry1
    set origin_x [expr {$x - $rx1}]
    set origin_y [expr {$y - $ry1}]
    place $def $name $origin_x $origin_y
    set device [mos $def $origin_x $origin_y]
    set columns [dict get $device columns]
    set gates [dict get $device gates]
    set bottom [lindex [dict get $device ring] 1]
    switch -- $kind {
        left - right - dummy {
            foreach column $columns {
                to_ring $column $bottom
            }
            if {$kind eq "left"} {
                gate_to_column [lindex $gates 0] [lindex $columns 0]
            } elseif {$kind eq "right"} {
                gate_to_column [lindex $gates end] [lindex $columns end]
            } else {
                foreach gate $gates column [list [lindex $columns 0] [lindex $columns end]] {
                    gate_to_column $gate $column
                }
            }
        }
        diode {
            to_ring [lindex $columns 0] $bottom
            to_ring [lindex $columns 2] $bottom
            to_bus [lindex $columns 1] [lindex $gates 0 1]
        }
        ratio {
            foreach column $columns net {degen pbias degen} {
                via via1 [middle_x $column] [dict get $tracks $net]
            }
        }
    }
    return $device
}

# nfet side of the multiplier
# The pbias and degen tracks run the whole length of every row, so that every gate has the same
# metal2 over it.
proc kelf::nfet_array {devices diodes ratio_units left bottom} {
    set count [llength $diodes]
    if {$count % 2 || [llength $ratio_units] % $count} {
        error "the ratio side needs a whole multiple of an even diode count"
    }
    set rows [expr {$count / 2}]
    set slots [expr {1 + [llength $ratio_units] / $count}]
    set names [concat $diodes $ratio_units]
    set parameters [list w [same $devices $names w] l [same $devices $names l] topc 1 botc 0 guard 1 viagl 0 viagr 0]
    set pair [device [model $devices $names] [concat $parameters nf 2]]
    set single [device [model $devices $names] [concat $parameters nf 1]]
    lassign [ring_of $pair] - py1 - py2
    set height [expr {$py2 - $py1}]
    set pitch [expr {$height - 0.17}]

    set order [diode_slots $rows $slots]
    set kinds [concat left [lrepeat $slots dummy] right]
    set defs [concat $single [lrepeat $slots $pair] $single]
    set xs {}
    set x $left
    foreach def $defs {
        lappend xs $x
        lassign [ring_of $def] a - c -
        set x [expr {$x + $c - $a - 0.17}]
    }
    set right [expr {$x + 0.17}]
    set vertical [dict create nbias [expr {$right + 0.55}] pbias [expr {$right + 1.35}] degen [expr {$right + 2.15}]]

    # dummy rows above and below
    set centres {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        set y [expr {$bottom + $row * $pitch}]
        set centre [expr {$y + $height / 2.0}]
        set real [expr {$row > 0 && $row <= $rows}]
        set tracks [dict create pbias [expr {$centre + 0.45}] degen [expr {$centre - 0.75}]]
        set placed {}
        foreach def $defs kind $kinds x $xs index [lsearch -all $defs *] {
            if {$real && $kind eq "dummy"} {
                set kind [expr {[lindex $order [expr {$row - 1}]] == $index - 1 ? "diode" : "ratio"}]
            }
            lappend placed [island $def n${row}_$index $x $y $kind $tracks]
        }
        via mcon [expr {$left + 0.085}] $centre
        if {!$real} continue
        lappend centres $centre

        # nbias bus to its vertical
        set last [lindex [dict get [lindex $placed end-1] gates] end]
        gate_bus [lindex [dict get [lindex $placed 1] gates] 0] $last
        set hop_y [expr {$centre + 1.2}]
        set via_x [expr {[lindex $last 2] - 0.5}]
        via via1 $via_x $hop_y
        wire metal2 0.3 $via_x $hop_y [dict get $vertical nbias] $hop_y
        via via2 [dict get $vertical nbias] $hop_y

        # pbias and degen tracks
        set start [middle_x [lindex [dict get [lindex $placed 0] columns] 0]]
        foreach net {pbias degen} {
            set track_y [dict get $tracks $net]
            wire metal2 0.4 $start $track_y [dict get $vertical $net] $track_y
            via via2 [dict get $vertical $net] $track_y
        }
        lappend span [expr {$centre - 0.75}] $hop_y
    }
    dict for {net x} $vertical {
        wire metal3 0.5 $x [lindex $span 0] $x [lindex $span end]
    }
    return [dict create right $right top [expr {$bottom + ($rows + 1) * $pitch + $height}] centres $centres \
        vertical $vertical low [lindex $span 0] high [lindex $span end]]
}

# pfet side of the multiplier
proc kelf::pfet_array {devices diodes mirrors left bottom} {
    set patterns [list {d m m d} {m d d m}]
    set pairs [llength [lindex $patterns 0]]
    set rows [expr {[llength $diodes] / $pairs}]
    if {[llength $diodes] != [llength $mirrors] || [llength $diodes] % $pairs || $rows % 2} {
        error "the pfet pair needs equal sides in an even number of rows of $pairs pairs"
    }
    set names [concat $diodes $mirrors]
    set def [device [model $devices $names] [list w [same $devices $names w] l [same $devices $names l] \
        nf [expr {2 * $pairs + 2}] topc 1 botc 0 guard 1 viagl 0 viagr 0]]
    lassign [ring_of $def] qx1 qy1 qx2 qy2
    set height [expr {$qy2 - $qy1}]
    set pitch [expr {$height - 0.17}]
    set right [expr {$left + $qx2 - $qx1}]
    set vertical [dict create nbias [expr {$right + 0.55}] pbias [expr {$right + 2.55}]]

    set centres {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        set y [expr {$bottom + $row * $pitch}]
        set origin_x [expr {$left - $qx1}]
        set origin_y [expr {$y - $qy1}]
        place $def p$row $origin_x $origin_y
        set device [mos $def $origin_x $origin_y]
        set columns [dict get $device columns]
        set gates [dict get $device gates]
        set ring_bottom [lindex [dict get $device ring] 1]
        set centre [expr {$y + $height / 2.0}]
        via mcon [expr {$left + 0.085}] $centre

        # dummy rows above and below
        if {$row == 0 || $row > $rows} {
            foreach column $columns {
                to_ring $column $ring_bottom
            }
            gate_bus [lindex $gates 0] [lindex $gates end]
            gate_to_column [lindex $gates 0] [lindex $columns 0]
            continue
        }
        lappend centres $centre

        # pattern mirrored about the middle row
        set index [expr {$row - 1}]
        if {$index >= $rows / 2} {
            set index [expr {$rows - 1 - $index}]
        }
        set pattern [lindex $patterns [expr {$index % 2}]]
        set track_y [expr {$centre - 0.2}]
        set last_column [expr {[llength $columns] - 1}]
        for {set column 0} {$column <= $last_column} {incr column} {
            set rect [lindex $columns $column]
            if {$column % 2 || $column == 0 || $column == $last_column} {
                to_ring $rect $ring_bottom
            } elseif {[lindex $pattern [expr {$column / 2 - 1}]] eq "d"} {
                to_bus $rect [lindex $gates 1 1]
            } else {
                via via1 [middle_x $rect] $track_y
            }
        }
        gate_to_column [lindex $gates 0] [lindex $columns 0]
        gate_to_column [lindex $gates end] [lindex $columns end]

        # pbias bus to its vertical
        set last [lindex $gates end-1]
        gate_bus [lindex $gates 1] $last
        set hop_y [expr {$centre + 1.22}]
        set via_x [expr {[lindex $last 2] - 0.5}]
        via via1 $via_x $hop_y
        wire metal2 0.3 $via_x $hop_y [dict get $vertical pbias] $hop_y
        via via2 [dict get $vertical pbias] $hop_y

        # nbias track
        wire metal2 0.4 [middle_x [lindex $columns 0]] $track_y [dict get $vertical nbias] $track_y
        via via2 [dict get $vertical nbias] $track_y
        lappend span $track_y $hop_y
    }
    dict for {net x} $vertical {
        wire metal3 0.5 $x [lindex $span 0] $x [lindex $span end]
    }
    return [dict create right $right top [expr {$bottom + ($rows + 1) * $pitch + $height}] centres $centres \
        vertical $vertical low [lindex $span 0]]
}

# Rb, Rx and the filter capacitor
proc kelf::bias_resistors {devices ring_left bottom degen_x degen_low} {

    # Rx chain from rxtop
    set chain [matching $devices xrx*]
    set count [llength $chain]
    set node rxtop
    for {set index 0} {$index < $count} {incr index} {
        set name xrx$index
        if {![dict exists $devices $name]} {
            error "Rx has no segment $name"
        }
        lassign [dict get $devices $name nodes] from to body
        if {$from ne $node || $body ne "vss"} {
            error "$name is on [dict get $devices $name nodes], the drawing expects a chain from rxtop"
        }
        set node $to
        set after($to) [expr {$index + 1}]
    }
    if {$node ne "degen"} {
        error "Rx ends on $node, the drawing expects degen"
    }
    lassign [dict get $devices xcrx nodes] plate bottom_plate
    if {$bottom_plate ne "vss" || ![info exists after($plate)]} {
        error "xcrx is on [dict get $devices xcrx nodes], the drawing expects a node of Rx and vss"
    }
    set upper $after($plate)
    set lower [expr {$count - $upper}]
    if {$upper != $lower || $upper % 2 == 0} {
        error "Rx is drawn as two equal tiers of an odd count, not $upper and $lower"
    }

    # devices inside the ring
    set rb [sized $devices xrb nx 3 guard 0]
    set tier_lower [sized $devices [lrange $chain $upper end] nx [expr {$lower + 2}] guard 0]
    set tier_upper [sized $devices [lrange $chain 0 $upper-1] nx [expr {$upper + 2}] guard 0]
    lassign [extent [shapes $rb xpolycontact]] bx1 by1 bx2 by2
    lassign [extent [shapes $tier_lower xpolycontact]] lx1 ly1 lx2 ly2
    lassign [extent [shapes $tier_upper xpolycontact]] ux1 uy1 ux2 uy2
    set core_left [expr {$ring_left + 0.65}]
    set core_bottom [expr {$bottom + 0.65}]
    set rb_x [expr {$core_left - $bx1}]
    set rb_y [expr {$core_bottom - $by1}]
    place $rb rb $rb_x $rb_y
    set tier_x [expr {$core_left + $bx2 - $bx1 + 0.48}]
    set lower_x [expr {$tier_x - $lx1}]
    set lower_y [expr {$core_bottom - $ly1}]
    place $tier_lower rx_lower $lower_x $lower_y
    set upper_x [expr {$tier_x - $ux1}]
    set upper_y [expr {$core_bottom + $ly2 - $ly1 + 0.52 - $uy1}]
    place $tier_upper rx_upper $upper_x $upper_y
    set ring_right [expr {$tier_x + max($lx2 - $lx1, $ux2 - $ux1) + 0.65}]
    set ring_top [expr {$upper_y + $uy2 + 0.65}]

    # guard ring
    set middle_x [ongrid [expr {($ring_left + $ring_right) / 2.0}]]
    set middle_y [ongrid [expr {($bottom + $ring_top) / 2.0}]]
    tech unlock *
    box values ${middle_x}um ${middle_y}um ${middle_x}um ${middle_y}um
    sky130::guard_ring [expr {$ring_right - $ring_left - 0.17}] [expr {$ring_top - $bottom - 0.17}] \
        [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub
            guard_sub_surround 0 full_metal 1 viagl 100 viagr 100 viagt 0 viagb 0}]
    tech revert

    # The kit's ring procedure also sets the outline of the cell that it draws in, which would
    # become a boundary shape in the GDS.
    property FIXED_BBOX {}

    # Rb dummies, upper end to vss
    set rb_segments [segments $rb $rb_x $rb_y]
    lassign [lindex $rb_segments 0] dummy_top dummy_bottom
    foreach pad [list $dummy_top $dummy_bottom] {
        lassign $pad a b c d
        rect metal1 [expr {$ring_left + 0.05}] $b $c $d
    }
    lassign [lindex $rb_segments 1] rb_top rb_bottom
    rect metal1 [lindex $dummy_top 2] [lindex $rb_top 1] [lindex $rb_top 0] [lindex $rb_top 3]

    # inner dummies to the ring
    set lower_segments [segments $tier_lower $lower_x $lower_y]
    set upper_segments [segments $tier_upper $upper_x $upper_y]
    foreach segment [list [lindex $rb_segments 2] [lindex $lower_segments 0]] {
        lassign $segment top_pad bottom_pad
        set x [middle_x $top_pad]
        wire metal1 0.4 $x [lindex $top_pad 3] $x [expr {$bottom + 0.085}]
        via mcon $x [expr {$bottom + 0.085}]
    }

    # outer dummies
    foreach segment [list [lindex $lower_segments end] [lindex $upper_segments end]] {
        foreach pad $segment {
            lassign $pad a b c d
            rect metal1 $a $b [expr {$ring_right - 0.05}] $d
        }
    }
    foreach pad [lindex $upper_segments 0] {
        lassign $pad a b c d
        rect metal1 [expr {$ring_left + 0.05}] $b $c $d
    }

    # Rx in two tiers
    set active [lrange $upper_segments 1 end-1]
    for {set index 1} {$index < $upper} {incr index} {
        set end [expr {$index % 2}]
        lassign [lindex $active [expr {$index - 1}] $end] a b
        lassign [lindex $active $index $end] - - c d
        rect metal1 $a $b $c $d
    }
    set rxtop_pad [lindex $active 0 0]
    set active [lrange $lower_segments 1 end-1]
    for {set index 1} {$index < $lower} {incr index} {
        set end [expr {($lower - $index) % 2}]
        lassign [lindex $active [expr {$index - 1}] $end] a b
        lassign [lindex $active $index $end] - - c d
        rect metal1 $a $b $c $d
    }

    # filter node between the tiers
    lassign [lindex $active end 0] a b c d
    lassign [lindex $upper_segments end-1 1] - - - upper_d
    rect metal1 $a $b $c $upper_d
    set filter_x [middle_x [lindex $active end 0]]
    set filter_y [expr {($b + $upper_d) / 2.0}]

    # degen
    set degen_pad [lindex $active 0 1]
    set degen_y [lindex [centre $degen_pad] 1]
    foreach pad [list $rb_bottom $degen_pad] {
        via via1 [middle_x $pad] $degen_y
    }
    wire metal2 0.4 $degen_x $degen_y [middle_x $degen_pad] $degen_y
    via via2 $degen_x $degen_y
    wire metal3 0.5 $degen_x $degen_y $degen_x $degen_low

    # filter capacitor
    set cap [sized $devices xcrx]
    lassign [extent [shapes $cap metal3]] cx1 cy1 cx2 cy2
    set cap_x [expr {$filter_x - 1.75 - $cx2}]
    set cap_y [expr {$filter_y - ($cy1 + $cy2) / 2.0}]
    place $cap crx $cap_x $cap_y
    foreach type {via1 via2 via3} {
        via $type $filter_x $filter_y
    }

    # The kit's MIM brings its bottom plate up to metal4 along its right edge, so the top plate is
    # reached over the capacitor's upper edge and the bottom plate from below.
    lassign [centre [extent [shapes $cap mimcapcontact]]] tx ty
    set over_y [expr {$cap_y + $cy2 + 1.0}]
    wire metal4 0.5 $filter_x $filter_y $filter_x $over_y
    wire metal4 0.5 $filter_x $over_y [expr {$cap_x + $tx}] $over_y
    wire metal4 1.0 [expr {$cap_x + $tx}] $over_y [expr {$cap_x + $tx}] [expr {$cap_y + $ty}]
    lassign [extent [shapes $cap via3]] ex1 - ex2 -
    set edge_x [expr {$cap_x + ($ex1 + $ex2) / 2.0}]
    set under_y [expr {$cap_y + $cy1 - 1.6}]
    set ring_x [expr {$ring_right - 0.085}]
    wire metal4 0.5 $edge_x [expr {$cap_y + $cy1 + 1.0}] $edge_x $under_y
    wire metal4 0.5 $edge_x $under_y $ring_x $under_y
    foreach type {via1 via2 via3} {
        via $type $ring_x $under_y
    }
    return [dict create right $ring_right top $ring_top rxtop [centre $rxtop_pad] \
        vss [list [expr {$ring_left + 0.25}] [lindex [centre [lindex $upper_segments 0 0]] 1]]]
}

# start-up and enable line
# The line is built from the schematic's nodes rather than a fixed list, so that a planted fault
# in these devices still draws and is left for the benches to catch.
proc kelf::startup_line {devices names bottom} {
    set line {}
    set column_nets {nbias pbias rxtop}
    set gates {ena}
    foreach kind {nfet pfet} supply {vss vdd} {
        foreach name $names {
            if {![string match *${kind}* [dict get $devices $name model]]} continue
            lassign [dict get $devices $name nodes] drain gate source body
            if {$body ne $supply} {
                error "$name has its body on $body, the drawing expects $supply"
            }
            lappend line $name [list $source $drain] $gate $supply
            lappend column_nets $source $drain
            lappend gates $gate
        }
    }
    if {[llength $line] != 4 * [llength $names]} {
        error "the start-up line draws MOS devices only"
    }
    set columns [concat {vdd vss} [lsort -unique [lsearch -all -inline -not -regexp $column_nets {^(vdd|vss)$}]]]
    set gates [lsort -unique $gates]
    set ties {}
    foreach net $gates {
        if {$net in $columns} {
            lappend ties $net
        }
    }

    lassign [stack $bottom $columns] below line_bottom
    set line_bottom [expr {$line_bottom + 0.5}]
    set x [expr {2.2 + 0.7 * [llength $ties] + 1.5}]
    set previous ""
    set line_top 0
    foreach {name nets gate supply} $line {
        set def [sized $devices $name topc 1 botc 0 guard 1 viagl 100 viagr 0]
        lassign [ring_of $def] a b c d
        if {$previous ne "" && $previous ne $supply} {
            set x [expr {$x + 1.5}]
        }
        set previous $supply
        set origin_x [expr {$x - $a}]
        set origin_y [expr {$line_bottom + ($supply eq "vdd" ? 0.5 : 0.0) - $b}]
        place $def [string range $name 1 end] $origin_x $origin_y
        set placed($name) [mos $def $origin_x $origin_y]
        set line_top [expr {max($line_top, $origin_y + $d)}]
        set x [expr {$x + $c - $a + 2.0}]
    }
    lassign [stack [expr {$line_top + 0.3}] $gates] above top

    foreach {name nets gate supply} $line {
        set device $placed($name)
        foreach column [dict get $device columns] net $nets {
            reach $net [middle_x $column] [expr {[lindex $column 1] + 0.16}] [dict get $below $net]
        }
        lassign [lindex [dict get $device gates] 0] a b c d
        set gate_x [expr {($a + $c) / 2.0}]
        rect metal1 [expr {$gate_x - 0.13}] $b [expr {$gate_x + 0.13}] [expr {$b + 0.4}]
        reach $gate $gate_x [expr {$b + 0.24}] [dict get $above $gate]
        lassign [dict get $device ring] ring_x ring_y
        reach $supply [expr {$ring_x + 0.085}] [expr {$ring_y + 0.35}] [dict get $below $supply]
    }

    # gate rails tied to column rails
    set x 2.2
    foreach net $ties {
        tie $net $x [dict get $below $net] [dict get $above $net]
        set x [expr {$x + 0.7}]
    }
    return [dict create below $below above $above top $top]
}

proc kelf::draw_bias {} {
    set devices [netlist spice/kelf_bias.spice kelf_bias]
    set diodes [expect $devices xmn* {nbias nbias vss vss}]
    set ratio_units [expect $devices xmk* {pbias nbias degen vss}]
    set pdiodes [expect $devices xmp* {pbias pbias vdd vdd}]
    set mirrors [expect $devices xmr* {nbias pbias vdd vdd}]
    expect $devices xrb {degen vss vss}
    set matched [concat $diodes $ratio_units $pdiodes $mirrors xrb xcrx [matching $devices xrx*]]
    set startup {}
    foreach name [dict keys $devices] {
        if {$name ni $matched} {
            lappend startup $name
        }
    }
    start kelf_bias

    # arrays, resistors and start-up line
    set left 0.5
    set bottom 0.125
    set nfets [nfet_array $devices $diodes $ratio_units $left $bottom]
    set nfet_top [dict get $nfets top]
    set pbottom [expr {$nfet_top + 1.38}]
    set pfets [pfet_array $devices $pdiodes $mirrors $left $pbottom]
    set pfet_top [dict get $pfets top]
    set degen_x [dict get $nfets vertical degen]
    set ring_left [expr {$degen_x + 1.7}]
    set resistors [bias_resistors $devices $ring_left $bottom $degen_x [dict get $nfets low]]
    set line [startup_line $devices $startup [expr {$pfet_top - 3.0}]]
    set below [dict get $line below]
    set above [dict get $line above]
    set top_edge [dict get $line top]

    # vss straps and edge rail
    set strap_x [expr {$left + 0.085}]
    set strap_y [expr {$bottom + 0.085}]
    wire metal1 0.29 $strap_x $strap_y $strap_x [expr {$nfet_top - 0.085}]
    foreach y [dict get $nfets centres] {
        via via1 $strap_x $y
        via via2 $strap_x $y
    }
    rect metal3 0 $bottom 1.0 $nfet_top
    for {set x [expr {$left + 2.0}]} {$x < [dict get $nfets right] - 1.0} {set x [expr {$x + 4.0}]} {
        via mcon $x $strap_y
    }
    wire metal1 0.29 $strap_x $strap_y [expr {$ring_left + 0.2}] $strap_y
    via mcon [expr {$ring_left + 0.085}] $strap_y

    # vdd strap and edge rail
    wire metal1 0.29 $strap_x [expr {$pbottom + 0.085}] $strap_x [expr {$pfet_top - 0.085}]
    foreach y [dict get $pfets centres] {
        via via1 $strap_x $y
        via via2 $strap_x $y
    }
    rect metal3 0 $pbottom 1.0 [expr {[dict get $below vdd] + 0.25}]
    land vdd [dict get $below vdd] 0.5

    # vss over the vdd rail
    land vss [dict get $below vss] 0.5
    via via3 0.5 [dict get $below vss]
    via via3 0.5 [expr {$nfet_top - 0.5}]
    wire metal4 1.0 0.5 [expr {$nfet_top - 0.5}] 0.5 [dict get $below vss]
    reach vss {*}[dict get $resistors vss] [dict get $below vss]

    # nbias and pbias risers
    set join [dict create nbias [expr {$nfet_top - 1.5}] pbias [expr {$nfet_top - 0.5}]]
    foreach net {nbias pbias} {
        set x [dict get $nfets vertical $net]
        set riser [dict get $pfets vertical $net]
        set y [dict get $join $net]
        wire metal3 0.5 $x [dict get $nfets high] $x $y
        via via3 $x $y
        wire metal4 0.5 $x $y $riser $y
        via via3 $riser [dict get $pfets low]
        land $net [dict get $below $net] $riser
        via via3 $riser [dict get $below $net]
        wire metal4 0.5 $riser $y $riser $top_edge
    }
    set ena_x [expr {[dict get $pfets vertical nbias] - 2.0}]
    land ena [dict get $above ena] $ena_x
    via via3 $ena_x [dict get $above ena]
    wire metal4 0.5 $ena_x [dict get $above ena] $ena_x $top_edge

    # rxtop
    reach rxtop {*}[dict get $resistors rxtop] [dict get $below rxtop]
    draw_rails

    # ports
    terminal vdd metal3 1 0 [expr {$pbottom + 1.0}] 1.0 [expr {$pbottom + 2.0}]
    terminal vss metal3 2 0 [expr {$bottom + 1.0}] 1.0 [expr {$bottom + 2.0}]
    set index 3
    foreach {net x} [list ena $ena_x nbias [dict get $pfets vertical nbias] pbias [dict get $pfets vertical pbias]] {
        terminal $net metal4 $index [expr {$x - 0.4}] [expr {$top_edge - 0.8}] [expr {$x + 0.4}] $top_edge
        incr index
    }
    finish kelf_bias

    # floor plan outline
    select top cell
    lassign [bbox] x1 y1 x2 y2
    select clear
    puts "kelf_bias: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
    if {$x2 - $x1 > 150.0 || $y2 - $y1 > 115.0} {
        error "kelf_bias is [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um, over its 150 x 115 um outline"
    }
}
