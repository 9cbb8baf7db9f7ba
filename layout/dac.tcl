# common-centroid map of the unit sinks: bit 0 at the centre, every other group in pairs
# point-symmetric about it; an odd base count pairs its last unit with an inner dummy
proc kelf::dac_map {base bits pitch_x pitch_y} {
    set need [expr {$base + (1 << $bits) - 1 + $base % 2}]

    # odd rows and columns, fewest spare cells within a factor of 2 of square
    set best ""
    for {set columns 1} {$columns <= 15} {incr columns 2} {
        set rows [expr {($need + $columns - 1) / $columns}]
        set rows [expr {$rows + 1 - $rows % 2}]
        set spare [expr {$rows * $columns - $need}]
        set shape [expr {abs(log(($rows * $pitch_y) / ($columns * $pitch_x)))}]
        set score [expr {($shape > log(2.0)) * 1e6 + $spare + $shape}]
        if {$best eq "" || $score < [lindex $best 3]} {
            set best [list $rows $columns $spare $score]
        }
    }
    lassign $best rows columns spare
    set ci [expr {($rows - 1) / 2}]
    set cj [expr {($columns - 1) / 2}]

    # mirror pairs, nearest the centre first
    set pairs {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set mi [expr {$rows - 1 - $i}]
            set mj [expr {$columns - 1 - $j}]
            if {$i * $columns + $j >= $mi * $columns + $mj} continue
            set dx [expr {($j - $cj) * $pitch_x}]
            set dy [expr {($i - $ci) * $pitch_y}]
            lappend pairs [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $i $j $mi $mj]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]

    # an odd base unit next to the centre, so that the dummy that pairs with it moves the base least,
    # then the groups spread over the radii and spare dummies outermost
    set shares [dict create base [expr {$base / 2}]]
    for {set bit [expr {$bits - 1}]} {$bit > 0} {incr bit -1} {
        dict set shares bit$bit [expr {1 << ($bit - 1)}]
    }
    set order [concat [expr {$base % 2 ? "odd" : ""}] [interleave $shares]]
    for {set index 0} {$index < $spare / 2} {incr index} {
        lappend order dummy
    }
    set map [dict create [list $ci $cj] bit0]
    foreach pair $pairs kind $order {
        lassign $pair - - i j mi mj
        dict set map [list $i $j] [expr {$kind eq "odd" ? "base" : $kind}]
        dict set map [list $mi $mj] [expr {$kind eq "odd" ? "dummy" : $kind}]
    }
    return [list $rows $columns $map]
}

proc kelf::draw_dac {} {
    set devices [netlist spice/kelf_dac.spice kelf_dac]
    set bits 5
    set base [expect $devices xbase* {tail nbias vss vss}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[llength [expect $devices xunit${bit}_* [list group$bit nbias vss vss]]] != (1 << $bit)} {
            error "bit $bit needs [expr {1 << $bit}] units"
        }
        expect $devices xon$bit [list tail trim$bit group$bit vss]
        expect $devices xoff$bit [list vdd trimb$bit group$bit vss]
        expect $devices xinvn$bit [list trimb$bit trim$bit vss vss]
        expect $devices xinvp$bit [list trimb$bit trim$bit vdd vdd]
    }
    if {[llength [matching $devices xunit*]] != (1 << $bits) - 1} {
        error "units beyond bit [expr {$bits - 1}]"
    }
    covered $devices {xbase* xunit* xon? xoff? xinvn? xinvp?}
    start kelf_dac

    # unit sink with its gate contact on top, the rings of neighbours laid onto each other
    set unit [sized $devices [concat $base [matching $devices xunit*]] topc 1 botc 0]
    lassign [ring_of $unit] rx1 ry1 rx2 ry2
    set pitch_x [expr {$rx2 - $rx1 - 0.17}]
    set pitch_y [expr {$ry2 - $ry1 - 0.17}]
    lassign [lsort -real -index 0 [shapes $unit ndiffc]] source drain
    lassign [lindex [dict get [mos $unit 0 0] gates] 0] - pad_b - -
    set mid [lindex [centre $source] 1]
    set bottom [expr {[lindex $source 1] - 0.06}]
    set strap [list [expr {$bottom - 0.345}] [expr {$bottom - 0.145}]]

    # drain and gate tracks on metal2 over the right of each unit, so that the left stays free for the switches
    set nets {nbias group4 group3 group2 group1 group0 tail}
    set last [expr {[lindex $drain 0] - 0.03 - 0.45}]
    set first [expr {$last - 0.6 * ([llength $nets] - 1)}]
    if {$first < [lindex $source 2] + 0.03 + 0.45} {
        error "units too short for [llength $nets] tracks"
    }
    set slot [dict create]
    foreach net $nets {
        dict set slot $net [expr {$first + 0.6 * [lsearch $nets $net]}]
    }

    lassign [dac_map [llength $base] $bits $pitch_x $pitch_y] rows columns map

    # rows from the bottom: vss rail, inverters, vdd rail, switches, buses, array, nbias bus
    set nfet [sized $devices [matching $devices xinvn*] topc 1 botc 0 guard 1 viagl 100 viagr 100]
    set pfet [sized $devices [matching $devices xinvp*] topc 0 botc 1 guard 1 viagl 100 viagr 100]
    set switch [sized $devices [concat [matching $devices xon?] [matching $devices xoff?]] topc 0 botc 1 guard 1 viagl 100 viagr 100]
    lassign [ring_of $nfet] na nb nc nd
    lassign [ring_of $pfet] pa pb pc pd
    lassign [ring_of $switch] sa sb sc sd
    set vss_y 0.5
    set nfet_y [expr {1.6 - $nb}]
    set gap_y [expr {$nfet_y + $nd + 0.7}]
    set pfet_y [expr {$gap_y + 0.7 - $pb}]
    set vdd_y [expr {$pfet_y + $pd + 0.75}]
    set switch_y [expr {$vdd_y + 0.75 - $sb}]
    set bus_y [dict create vdd [expr {$switch_y + $sd + 0.75}]]
    foreach net {group0 group1 group2 group3 group4 tail} {
        dict set bus_y $net [expr {[tcl::mathfunc::max {*}[dict values $bus_y]] + 1.0}]
    }
    set ax 2.5
    set ay [expr {[dict get $bus_y tail] + 0.75}]

    # array with its ring of dummies
    set tops [dict create]
    set lows [dict create]
    for {set i 0} {$i < $rows + 2} {incr i} {
        for {set j 0} {$j < $columns + 2} {incr j} {
            set x [expr {$ax - $rx1 + $j * $pitch_x}]
            set y [expr {$ay - $ry1 + $i * $pitch_y}]
            set kind dummy
            if {[dict exists $map [list [expr {$i - 1}] [expr {$j - 1}]]]} {
                set kind [dict get $map [list [expr {$i - 1}] [expr {$j - 1}]]]
            }
            place $unit [expr {$kind eq "dummy" ? "dummy" : $kind}]_${i}_$j $x $y
            set source_x [expr {$x + ([lindex $source 0] + [lindex $source 2]) / 2.0}]
            set drain_x [expr {$x + ([lindex $drain 0] + [lindex $drain 2]) / 2.0}]

            # source, and for a dummy drain and gate too, onto the vss strap below or above
            rect metal1 [expr {$source_x - 0.115}] [expr {$y + [lindex $strap 0]}] [expr {$source_x + 0.115}] [expr {$y + $bottom}]
            if {$kind eq "dummy"} {
                rect metal1 [expr {$drain_x - 0.115}] [expr {$y + [lindex $strap 0]}] [expr {$drain_x + 0.115}] [expr {$y + $bottom}]
                rect metal1 [expr {$x - 0.3}] [expr {$y + $pad_b}] [expr {$x + 0.3}] [expr {$y + $pitch_y + [lindex $strap 1]}]
                continue
            }

            # drain stub to its track, gate to the nbias track
            set net [expr {$kind eq "base" ? "tail" : "group[string range $kind 3 end]"}]
            set track_x [expr {$x + [dict get $slot $net]}]
            rect metal1 [expr {$track_x - 0.13}] [expr {$y + $mid - 0.16}] [expr {$drain_x + 0.115}] [expr {$y + $mid + 0.16}]
            via via1 $track_x [expr {$y + $mid}]
            dict set tops [list $net $j] [expr {$y + $mid}]
            set gate_x [expr {$x + [dict get $slot nbias]}]
            rect metal1 [expr {$gate_x - 0.13}] [expr {$y + $pad_b}] [expr {$gate_x + 0.13}] [expr {$y + $pad_b + 0.4}]
            via via1 $gate_x [expr {$y + $pad_b + 0.24}]
            if {![dict exists $lows $j]} {
                dict set lows $j [expr {$y + $pad_b + 0.24}]
            }
        }
    }
    set array_right [expr {$ax + ($columns + 2) * $pitch_x + 0.17}]
    set array_top [expr {$ay + ($rows + 2) * $pitch_y + 0.17}]

    # vss straps, one under each row and one over the top, on a spine over the outer ring
    set spine [expr {$ax + 0.085}]
    for {set i 0} {$i <= $rows + 2} {incr i} {
        set y [expr {$ay - $ry1 + $i * $pitch_y}]
        rect metal1 [expr {$spine - 0.145}] [expr {$y + [lindex $strap 0]}] $array_right [expr {$y + [lindex $strap 1]}]
        if {$i < $rows + 2} {
            via mcon $spine [expr {$y + $mid}]
        }
    }
    rect metal1 [expr {$spine - 0.145}] [expr {$ay - $ry1 + [lindex $strap 0]}] [expr {$spine + 0.145}] \
        [expr {$ay - $ry1 + ($rows + 2) * $pitch_y + [lindex $strap 1]}]
    reach vss $spine [expr {$ay - $ry1 + [lindex $strap 0] + 0.16}] $vss_y

    # every slot of every column, dummies included, runs the whole height of the array, so that
    # each gate sees the same metal2; the drain tracks go on down to the buses, nbias up to its bus,
    # and a slot that no unit of its column uses is tied to the vss strap below the array
    set nbias_y [expr {$array_top + 0.75}]
    set strap_y [expr {$ay - $ry1 + ([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    set tracks {}
    for {set j 0} {$j < $columns + 2} {incr j} {
        foreach net $nets {
            set x [expr {$ax - $rx1 + $j * $pitch_x + [dict get $slot $net]}]
            if {$net eq "nbias" && [dict exists $lows $j]} {
                wire metal2 0.3 $x $ay $x $nbias_y
                via via2 $x $nbias_y
                land nbias $nbias_y $x
            } elseif {[dict exists $tops [list $net $j]]} {
                wire metal2 0.3 $x $array_top $x [dict get $bus_y $net]
                via via2 $x [dict get $bus_y $net]
                land $net [dict get $bus_y $net] $x
                lappend tracks $x
            } else {
                wire metal2 0.3 $x $ay $x $array_top
                via via1 $x $strap_y
            }
        }
    }

    # switches and inverters, one slice a bit, placed clear of the tracks
    set inverter_half [expr {max(($nc - $na) / 2.0, ($pc - $pa) / 2.0)}]
    set switch_half [expr {($sc - $sa) / 2.0}]
    set spread [expr {2.0 * ($inverter_half + 0.5)}]
    lassign [lsort -real -index 0 [shapes $switch ndiffc]] column
    set offset [expr {abs(([lindex $column 0] + [lindex $column 2]) / 2.0)}]
    set slice_x [expr {$ax + 1.0 + $switch_half}]
    set slices {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        while 1 {
            set clear 1
            foreach x [list [expr {$slice_x - $offset}] [expr {$slice_x + $offset}] \
                    [expr {$slice_x + $spread - $offset}] [expr {$slice_x + $spread + $offset}]] {
                foreach track $tracks {
                    if {abs($x - $track) < 0.75} {
                        set clear 0
                    }
                }
            }
            if {$clear} break
            set slice_x [expr {$slice_x + 0.05}]
        }
        lappend slices $bit $slice_x
        set slice_x [expr {$slice_x + $spread + 2.0 * $switch_half + 1.0}]
    }

    foreach {bit trim_x} $slices {
        set trimb_x [expr {$trim_x + $spread}]
        set inverter_x [expr {$trim_x + $spread / 2.0}]

        # switches: on from tail, off from vdd, gates below
        place $switch on$bit $trim_x $switch_y
        place $switch off$bit $trimb_x $switch_y
        set on [mos $switch $trim_x $switch_y]
        set off [mos $switch $trimb_x $switch_y]
        foreach device [list $on $off] nets [list [list tail group$bit] [list group$bit vdd]] \
                side [list left right] input [list $trim_x $trimb_x] {
            foreach column [dict get $device columns] net $nets {
                lassign [centre $column] x
                reach $net $x [expr {[lindex $column 3] - 0.16}] [dict get $bus_y $net]
            }
            lassign [lindex [dict get $device gates] 0] a b c d
            rect metal1 [expr {$input - 0.13}] [expr {$d - 0.4}] [expr {$input + 0.13}] $d
            via via1 $input [expr {$d - 0.24}]
            lassign [dict get $device ring] left lower right upper
            set ring_x [expr {$side eq "left" ? $left + 0.085 : $right - 0.085}]
            reach vss $ring_x [expr {$lower + 0.35}] $vss_y
        }
        lassign [lindex [dict get $on gates] 0] - - - on_gate
        lassign [lindex [dict get $off gates] 0] - - - off_gate

        # inverter, gates facing across the gap
        place $nfet invn$bit $inverter_x $nfet_y
        place $pfet invp$bit $inverter_x $pfet_y
        set n [mos $nfet $inverter_x $nfet_y]
        set p [mos $pfet $inverter_x $pfet_y]
        lassign [lindex [dict get $n gates] 0] - - - n_top
        lassign [lindex [dict get $p gates] 0] - p_bottom - -
        rect metal1 [expr {$inverter_x - 0.15}] [expr {$n_top - 0.2}] [expr {$inverter_x + 0.15}] [expr {$p_bottom + 0.2}]
        wire metal1 0.3 $trim_x $gap_y $inverter_x $gap_y
        foreach device [list $n $p] {
            lassign [centre [lindex [dict get $device columns] 0]] x y
            rect metal1 [expr {[lindex [dict get $device ring] 0] + 0.085}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
        }
        lassign [dict get $n ring] left lower - -
        reach vss [expr {$left + 0.085}] [expr {$lower + 0.35}] $vss_y
        lassign [dict get $p ring] - - right upper
        reach vdd [expr {$right - 0.085}] [expr {$upper - 0.35}] $vdd_y

        # trim from the bottom edge to the inverter and the on switch
        via via1 $trim_x $gap_y
        wire metal2 0.2 $trim_x 0.3 $trim_x [expr {$on_gate - 0.24}]
        terminal trim$bit metal2 [expr {9 - $bit}] [expr {$trim_x - 0.3}] 0 [expr {$trim_x + 0.3}] 0.6

        # inverted trim to the off switch
        lassign [centre [lindex [dict get $n columns] 1]] out_x n_y
        lassign [centre [lindex [dict get $p columns] 1]] - p_y
        via via1 $out_x $n_y
        via via1 $out_x $p_y
        wire metal2 0.2 $out_x $n_y $out_x $p_y
        wire metal2 0.2 $out_x $gap_y $trimb_x $gap_y
        wire metal2 0.2 $trimb_x $gap_y $trimb_x [expr {$off_gate - 0.24}]
    }

    # supplies tied at the left, pins
    set edge [expr {$array_right + 1.0}]
    tie vdd 1.5 $vdd_y [dict get $bus_y vdd]
    rail_pin vdd 1 vdd 0.3 $vdd_y
    rail_pin vss 2 vss 0.3 $vss_y
    rail_pin nbias 3 nbias 0.3 $nbias_y
    rail_pin tail 4 tail [expr {$edge - 0.3}] [dict get $bus_y tail]
    land vss $vss_y [expr {$edge - 0.3}] 1.0
    land vdd $vdd_y [expr {$edge - 0.3}]
    draw_rails
    finish kelf_dac
}
