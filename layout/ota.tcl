# one cell of the degenerated mirror: two fingers with the drain between the sources; the kit puts
# the first finger's gate contact below and the second's above
proc kelf::mirror_cell {def name x y drain drain_rail gate_low gate_high source source_rail} {
    place $def $name $x $y
    set device [mos $def $x $y]
    lassign [dict get $device columns] left middle right
    lassign [dict get $device gates] low high
    lassign [dict get $device ring] - bottom - top
    if {[lindex $low 1] > [lindex $high 1]} {
        error "$name has its first gate contact above"
    }
    lassign [centre $middle] dx
    lassign [centre $left] sx_left
    lassign [centre $right] sx_right

    # drain down, both sources up
    reach $drain $dx [expr {[lindex $middle 1] + 0.16}] $drain_rail
    foreach column [list $left $right] {
        lassign $column a - c d
        reach $source [expr {($a + $c) / 2.0}] [expr {$d - 0.16}] $source_rail
    }

    # gates, taken past the ring and over to a column that runs the other way
    lassign $low a b c d
    set jog [expr {$bottom - 0.5}]
    rect metal1 $a $jog $c $d
    rect metal1 [expr {$sx_left - 0.13}] [expr {$jog - 0.15}] $c [expr {$jog + 0.15}]
    reach mirror $sx_left $jog $gate_low
    lassign $high a b c d
    set jog [expr {$top + 0.5}]
    rect metal1 $a $b $c $jog
    rect metal1 [expr {$dx - 0.13}] [expr {$jog - 0.15}] $c [expr {$jog + 0.15}]
    reach mirror $dx $jog $gate_high
    return $device
}

# a dummy cell with every terminal on its ring
proc kelf::mirror_dummy {def name x y} {
    place $def $name $x $y
    set device [mos $def $x $y]
    lassign [dict get $device metal] a - c -
    set pads [dict get $device gates]
    rect metal1 $a [lindex $pads 0 1] $c [lindex $pads 1 3]
    return $device
}

proc kelf::draw_ota {} {
    set devices [netlist spice/kelf_ota.spice kelf_ota]
    set plus [expect $devices xinp* {mirror vp tail vss}]
    set minus [expect $devices xinn* {z vn tail vss}]

    # each mirror device on a chain of four resistor segments from vdd to its own source
    set sources {}
    set chains {}
    foreach name [matching $devices xmir*] {
        set side [string index $name 4]
        set tag [string range $name 4 end]
        set source s$tag
        expect $devices $name [list [expr {$side eq "d" ? "mirror" : "z"}] mirror $source vdd]
        set nodes [list vdd r${tag}ab r${tag}bc r${tag}cd $source]
        set chain {}
        foreach letter {a b c d} from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
            expect $devices xr$tag$letter [list $from $to vss]
            lappend chain xr$tag$letter
        }
        dict set sources $tag $source
        dict set chains $tag $chain
    }
    if {[lsort [dict keys $sources]] ne {d1 d2 o1 o2}} {
        error "the mirror needs devices d1, d2, o1 and o2"
    }
    covered $devices {xinp* xinn* xmir* xr*}
    start kelf_ota

    # input pair below, mirror cells above it, the resistors on top
    lassign [row_plan $devices [dict create plus $plus minus $minus] 10.0 0 bottom] pair pair_order
    set mirror_names [matching $devices xmir*]
    set cell [device [model $devices $mirror_names] [list w [expr {[same $devices $mirror_names w] / 2.0}] \
        l [same $devices $mirror_names l] nf 2 topc 1 botc 0 guard 1 viagl 100 viagr 100]]
    set resistor_names [concat {*}[dict values $chains]]
    set resistor [sized $devices $resistor_names nx [expr {[llength $resistor_names] + 2}] viagl 100 viagr 100]
    lassign [ring_of $pair] pa pb pc pd
    lassign [ring_of $cell] ma mb mc md
    lassign [extent [shapes $resistor metal1]] ra rb rc rd

    # each row has rails of its own, since drops from both rows onto two shared rails would cross
    set left 2.0
    set low [dict create vss 0.5 vn 1.75 vp 2.75]
    set pair_bottom 3.5
    lassign [stack [expr {$pair_bottom + $pd - $pb}] {tail mirror z}] pair_rails -
    lassign [stack [expr {[dict get $pair_rails z] + 0.25}] {z mirror vdd}] mirror_rails mirror_bottom
    dict set pair_rails vss [dict get $low vss]

    # mirror cells in the order d o o d between dummies, rings laid onto each other
    set order {dummy d1 o1 o2 d2 dummy}
    set pitch [expr {$mc - $ma - 0.17}]
    set mirror_width [expr {$pitch * ([llength $order] - 1) + $mc - $ma}]
    set pair_width [expr {$pc - $pa}]
    set mirror_left [expr {$left + ($pair_width - $mirror_width) / 2.0}]
    set mirror_top [expr {$mirror_bottom + $md - $mb}]
    lassign [stack [expr {$mirror_top + 0.6}] {mirror sd1 so1 so2 sd2}] gate_rails gate_top
    lassign [stack [expr {$gate_top + 0.5}] {sd1 so1 so2 sd2 vdd vss}] upper_rails upper_top

    set nets [dict create plus {gate vp drain mirror} minus {gate vn drain z}]
    put_row [list $pair $pair_order] pair $left $pair_bottom $nets tail vss $pair_rails $low
    set first ""
    set last ""
    foreach tag $order index [lsearch -all $order *] {
        set x [expr {$mirror_left + $index * $pitch - $ma}]
        set y [expr {$mirror_bottom - $mb}]
        if {$tag eq "dummy"} {
            set device [mirror_dummy $cell dummy$index $x $y]
        } else {
            set drain [expr {[string index $tag 0] eq "d" ? "mirror" : "z"}]
            set source [dict get $sources $tag]
            set device [mirror_cell $cell mirror_$tag $x $y $drain [dict get $mirror_rails $drain] \
                [dict get $mirror_rails mirror] [dict get $gate_rails mirror] $source [dict get $gate_rails $source]]
        }
        if {$first eq ""} {
            set first $device
        }
        set last $device
    }

    # the shared ring to vdd from both outer sides
    foreach device [list $first $last] side {0 2} {
        lassign [dict get $device ring] a b c
        set x [expr {[lindex [list $a - $c] $side] + ($side ? -0.115 : 0.115)}]
        reach vdd $x [expr {$b + 0.35}] [dict get $mirror_rails vdd]
    }

    # resistor segments in groups of four for d1 o1 o2 d2, a dummy at each end; each group runs
    # up and down and has both ends at the bottom
    set res_left $left
    set x [expr {$res_left - $ra}]
    set y [expr {$upper_top + 0.6 - $rb}]
    place $resistor resistors $x $y
    lassign [shift [list $ra $rb $rc $rd] $x $y] ring_left ring_bottom ring_right ring_top
    set segments [segments $resistor $x $y]
    tie_dummies $segments $ring_left $ring_right
    set index 1
    foreach tag {d1 o1 o2 d2} {
        set group [lrange $segments $index [expr {$index + 3}]]
        foreach from {0 1 2} end {0 1 0} {
            lassign [lindex $group $from $end] a b
            lassign [lindex $group [expr {$from + 1}] $end] - - c d
            rect metal1 $a $b $c $d
        }
        foreach segment [list [lindex $group 0] [lindex $group 3]] net [list vdd [dict get $sources $tag]] {
            lassign [centre [lindex $segment 1]] px py
            reach $net $px $py [dict get $upper_rails $net]
        }
        incr index 4
    }
    set vx [expr {$ring_left + 0.115}]
    set vy [expr {$ring_bottom - 0.5}]
    wire metal1 0.23 $vx $ring_bottom $vx $vy
    reach vss $vx $vy [dict get $upper_rails vss]

    # rails of one net tied beside the rows, within the width of the input pair; above the mirror
    # the source ties share the columns of the z and mirror ties, which end below them
    set right [expr {$left + $pair_width}]
    set free [expr {max($mirror_left + $mirror_width, $ring_right) + 0.7}]
    if {$free + 0.8 > $right - 0.3} {
        error "no room for the ties beside the mirror and the resistors"
    }
    tie z [expr {$right + 1.0}] [dict get $pair_rails z] [dict get $mirror_rails z]
    tie mirror [expr {$right + 1.8}] [dict get $pair_rails mirror] [dict get $mirror_rails mirror] [dict get $gate_rails mirror]
    tie vdd $free [dict get $mirror_rails vdd] [dict get $upper_rails vdd]
    foreach net {sd1 so1 so2 sd2} x [list [expr {$free + 0.8}] [expr {$right + 1.0}] [expr {$right + 1.8}] [expr {$right + 2.6}]] {
        tie $net $x [dict get $gate_rails $net] [dict get $upper_rails $net]
    }
    tie vss 1.2 [dict get $low vss] [dict get $upper_rails vss]

    # pins
    set edge [expr {$right + 3.2}]
    set all [dict merge $low $pair_rails $mirror_rails]
    foreach {name index net} {vdd 1 vdd vss 2 vss vp 3 vp vn 4 vn tail 6 tail} {
        rail_pin $name $index $net 0.3 [dict get $all $net]
    }
    rail_pin z 5 z [expr {$edge - 0.3}] [dict get $pair_rails z]
    land vss 0.5 [expr {$edge - 0.3}] 1.0
    land vdd [dict get $mirror_rails vdd] [expr {$edge - 0.3}]
    draw_rails
    finish kelf_ota
}
