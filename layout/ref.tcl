# Rows are wired on metal1 and metal2 only, so that the MIMs can lie over them. Metal3 is kept
# for the bottom plates, the supply trunks and the landings of the top plates.

variable kelf::lines [dict create]
variable kelf::claims [dict create]

# shapes checked against other nets

proc kelf::claim {layer net x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    if {[dict exists $kelf::claims $layer]} {
        foreach other [dict get $kelf::claims $layer] {
            lassign $other name a b c d
            if {$name ne $net && $left < $c + 0.139 && $a < $right + 0.139 \
                    && $bottom < $d + 0.139 && $b < $top + 0.139} {
                error "$layer of $net meets $name near [format {%.2f %.2f} $left $bottom]"
            }
        }
    }
    dict lappend kelf::claims $layer [list $net $left $bottom $right $top]
}

proc kelf::claimed {layer net x1 y1 x2 y2} {
    claim $layer $net $x1 $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 $y2
}

proc kelf::run {layer net width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        claimed $layer $net [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        claimed $layer $net [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "run of $net is neither horizontal nor vertical"
    }
}

proc kelf::via1 {net x y} {
    via via1 $x $y
    claim metal1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    claim metal2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc kelf::via2 {net x y} {
    via via2 $x $y
    claim metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

# metal2 rails

proc kelf::line {net y x} {
    dict lappend kelf::lines [list $net [ongrid $y]] $x
}

proc kelf::draw_lines {} {
    dict for {key xs} $kelf::lines {
        lassign $key net y
        set xs [lsort -real $xs]
        claimed metal2 $net [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.2}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.2}]
    }
    set kelf::lines [dict create]
}

# metal1 drop to a rail
proc kelf::drop {net x y rail {width 0.23}} {
    run metal1 $net $width $x $y $x $rail
    via1 $net $x $rail
    line $net $rail $x
}

# rails of one net joined on metal1
proc kelf::tie_line {net x ys {span {}}} {
    set all [lsort -real [concat $ys $span]]
    run metal1 $net 0.23 $x [lindex $all 0] $x [lindex $all end]
    foreach y $ys {
        via1 $net $x $y
        line $net $y $x
    }
}

# supply trunk on metal3
proc kelf::trunk {net x bottom top ys} {
    rect metal3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
    foreach y $ys {
        via2 $net $x $y
        line $net $y $x
    }
}

# top plate landing on a tie
proc kelf::landing {net x y} {
    via1 $net $x $y
    via2 $net $x $y
    via via3 $x $y
}

# rail heights of each net
proc kelf::gather {args} {
    set rails [dict create]
    foreach channel $args {
        dict for {net y} $channel {
            dict lappend rails $net $y
        }
    }
    return $rails
}

# nearest rail on one side
proc kelf::pick_rail {rails net side middle} {
    if {![dict exists $rails $net]} {
        error "no rail for $net"
    }
    set best ""
    foreach y [dict get $rails $net] {
        if {($side eq "above" && $y < $middle) || ($side eq "below" && $y > $middle)} continue
        if {$best eq "" || abs($y - $middle) < abs($best - $middle)} {
            set best $y
        }
    }
    if {$best eq ""} {
        error "no rail for $net $side the row"
    }
    return $best
}

# A planned row like kelf::row, its columns dropped up or down, its gates to the side of their
# contacts. Where the kit alternates gate contacts between both sides (L = 0.15), no column can
# leave on metal1, so a strap collects that net on metal2 across the device and leaves at one end.
proc kelf::flat_row {plan name x y nets source ring rails way ring_way {straps {}}} {
    lassign $plan def order
    lassign [ring_of $def] a b
    set x [expr {$x - $a}]
    set y [expr {$y - $b}]
    lassign $order fingers columns
    place $def $name $x $y
    set device [mos $def $x $y]
    set contacts [dict get $device columns]
    set pads [dict get $device gates]
    set count [expr {[llength $fingers] + 2}]
    if {[llength $pads] != $count || [llength $contacts] != $count + 1} {
        error "$name has [llength $pads] gates and [llength $contacts] columns for $count fingers"
    }
    set roles [concat [lindex $columns 0] $columns [lindex $columns end]]
    set column_nets [lmap role $roles {expr {$role eq "source" ? $source : [dict get $nets $role drain]}}]
    set gate_nets [concat [lindex $column_nets 0] [lmap group $fingers {dict get $nets $group gate}] [lindex $column_nets end]]
    lassign [dict get $device ring] left bottom right top
    set middle [expr {($bottom + $top) / 2.0}]
    set toward [expr {$way eq "up" ? "above" : "below"}]

    # device metal1
    foreach contact $contacts net $column_nets {
        lassign $contact ca cb cc cd
        claim metal1 $net [expr {$ca - 0.03}] [expr {$cb - 0.06}] [expr {$cc + 0.03}] [expr {$cd + 0.06}]
    }
    foreach pad $pads net $gate_nets {
        claim metal1 $net {*}$pad
    }
    claim metal1 $ring [expr {$left - 0.03}] $bottom [expr {$left + 0.2}] $top
    claim metal1 $ring [expr {$right - 0.2}] $bottom [expr {$right + 0.03}] $top

    # columns
    set strapped [dict create]
    foreach contact $contacts net $column_nets {
        lassign $contact ca cb cc cd
        set cx [expr {($ca + $cc) / 2.0}]
        if {[dict exists $straps $net]} {
            set strap_y($net) [expr {($cb + $cd) / 2.0 + [lindex [dict get $straps $net] 0]}]
            via1 $net $cx $strap_y($net)
            dict lappend strapped $net $cx
        } else {
            set rail [pick_rail $rails $net $toward $middle]
            drop $net $cx [expr {$rail > $middle ? $cd - 0.16 : $cb + 0.16}] $rail
        }
    }

    # gates
    for {set index 1} {$index < $count - 1} {incr index} {
        lassign [lindex $pads $index] a b c d
        set side [expr {$b > $middle ? "above" : "below"}]
        set net [lindex $gate_nets $index]
        drop $net [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] [pick_rail $rails $net $side $middle] 0.26
    }

    # dummy gates
    foreach index [list 0 [expr {$count - 1}]] column [list 0 end] {
        lassign [lindex $pads $index] a b c d
        lassign [lindex $contacts $column] ca cb cc cd
        set net [lindex $column_nets $column]
        if {$b > $middle} {
            claimed metal1 $net [expr {$ca - 0.03}] $cd [expr {$cc + 0.03}] $d
        } else {
            claimed metal1 $net [expr {$ca - 0.03}] $b [expr {$cc + 0.03}] $cb
        }
        if {$index == 0} {
            claimed metal1 $net [expr {$ca - 0.03}] $b $a $d
        } else {
            claimed metal1 $net $c $b [expr {$cc + 0.03}] $d
        }
    }

    # guard ring
    foreach side [list [expr {$left + 0.085}] [expr {$right - 0.085}]] column [list 0 end] {
        if {[lindex $column_nets $column] eq $ring} {
            lassign [centre [lindex $contacts $column]] cx cy
            claimed metal1 $ring $side [expr {$cy - 0.2}] $cx [expr {$cy + 0.2}]
        } else {
            set rail [pick_rail $rails $ring $ring_way $middle]
            drop $ring $side [expr {$rail > $middle ? $top - 0.35 : $bottom + 0.35}] $rail
        }
    }

    # straps
    dict for {net xs} $strapped {
        set xs [lsort -real $xs]
        if {[lindex [dict get $straps $net] 1] eq "left"} {
            set exit [expr {$left - 0.6}]
            run metal2 $net 0.3 $exit $strap_y($net) [lindex $xs end] $strap_y($net)
        } else {
            set exit [expr {$right + 0.6}]
            run metal2 $net 0.3 [lindex $xs 0] $strap_y($net) $exit $strap_y($net)
        }
        via1 $net $exit $strap_y($net)
        drop $net $exit $strap_y($net) [pick_rail $rails $net $toward $middle]
    }
    return $device
}

# poly resistors

# fewest equal pieces of at most limit um
proc kelf::pieces {lengths limit} {
    set total [tcl::mathop::+ {*}$lengths]
    for {set count 1} {$count <= 100} {incr count} {
        set piece [expr {$total / $count}]
        if {$piece > $limit || abs($piece * 200 - round($piece * 200)) > 1e-6} continue
        set whole 1
        foreach length $lengths {
            if {abs($length / $piece - round($length / $piece)) > 1e-6} {
                set whole 0
            }
        }
        if {$whole} {
            return [list $count [ongrid $piece]]
        }
    }
    error "no equal pieces of at most $limit um for $lengths"
}

proc kelf::piece {devices names piece args} {
    set model [model $devices $names]
    if {![regexp {res_high_po_(\d)p(\d+)$} $model -> whole fraction]} {
        error "$names are not res_high_po"
    }
    return [device $model [concat [list w $whole.$fraction l $piece nx 1] $args]]
}

# series chain, entering the first piece at its bottom; nodes holds the net after each piece and
# pieces that are not side by side are joined on metal2
proc kelf::chain {pads places nodes} {
    for {set index 0} {$index < [llength $places] - 1} {incr index} {
        set end [expr {$index % 2 ? 1 : 0}]
        set net [lindex $nodes $index]
        set from [lindex $places $index]
        set to [lindex $places [expr {$index + 1}]]
        set here [lindex [dict get $pads $from] $end]
        set next [lindex [dict get $pads $to] $end]
        if {abs($from - $to) == 1} {
            lassign $here a b c d
            lassign $next e f g h
            claimed metal1 $net [expr {min($a, $e)}] [expr {max($b, $f)}] [expr {max($c, $g)}] [expr {min($d, $h)}]
        } else {
            lassign [centre $here] x1 y1
            lassign [centre $next] x2
            via1 $net $x1 $y1
            via1 $net $x2 $y1
            run metal2 $net 0.3 $x1 $y1 $x2 $y1
        }
    }
}

proc kelf::bottom_pad {pads place} {
    return [lindex [dict get $pads $place] 1]
}

# Both halves are cut into the same number of equal pieces, so that each carries as many end
# resistances as the other, and the pieces are placed ABBA. The upper half runs left to right and the
# lower one back, so that vdd, half and open leave at the bottom and the cascode tap at the top.
proc kelf::draw_divider {devices x y rails} {
    set upper {xrt1 xrt2}
    set lower {xrb1 xrb2}
    lassign [pieces [lmap name $upper {size $devices $name l}] 22.0] count upper_piece
    lassign [pieces [lmap name $lower {size $devices $name l}] 22.0] lower_count lower_piece
    if {$count != $lower_count || $count % 2} {
        error "the divider halves need the same even number of pieces, not $count and $lower_count"
    }
    set upper_def [piece $devices $upper $upper_piece guard 0]
    set lower_def [piece $devices $lower $lower_piece guard 0]
    set pitch 1.17

    # places, dummies at both ends
    set upper_places {}
    set lower_places {}
    for {set place 0} {$place < 2 * $count} {incr place} {
        if {$place % 4 == 0 || $place % 4 == 3} {
            lappend upper_places $place
        } else {
            lappend lower_places $place
        }
    }
    set lower_places [lreverse $lower_places]
    lassign [extent [shapes $upper_def xpolycontact]] contact_left contact_bottom contact_right contact_top
    set centre_y [expr {$y + 0.65 - $contact_bottom}]
    set pads [dict create]
    for {set place -1} {$place <= 2 * $count} {incr place} {
        set def [expr {$place in $lower_places ? $lower_def : $upper_def}]
        set px [expr {$x + 0.65 - $contact_left + $pitch * ($place + 1)}]
        place $def divider_[expr {$place + 1}] $px $centre_y
        dict set pads $place [lindex [segments $def $px $centre_y] 0]
    }
    set ring_left $x
    set ring_bottom $y
    set ring_right [expr {$x + 1.3 + $contact_right - $contact_left + $pitch * (2 * $count + 1)}]
    set ring_top [expr {$y + 1.3 + $contact_top - $contact_bottom}]

    # nets between pieces
    set steps [expr {round([size $devices xrt1 l] / $upper_piece)}]
    set upper_nodes {}
    set lower_nodes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend upper_nodes [expr {$index == $steps - 1 ? "cascode" : $index == $count - 1 ? "half" : "upper$index"}]
        lappend lower_nodes [expr {$index == $count - 1 ? "open" : "lower$index"}]
    }
    chain $pads $upper_places $upper_nodes
    chain $pads $lower_places $lower_nodes

    # half
    if {abs([lindex $upper_places end] - [lindex $lower_places 0]) != 1} {
        error "the divider halves do not meet side by side"
    }
    lassign [bottom_pad $pads [lindex $upper_places end]] a b c d
    lassign [bottom_pad $pads [lindex $lower_places 0]] e f g h
    claimed metal1 half [expr {min($a, $e)}] [expr {max($b, $f)}] [expr {max($c, $g)}] [expr {min($d, $h)}]

    # substrate ring and dummies
    box values [ongrid [expr {$ring_left + 0.085}]]um [ongrid [expr {$ring_bottom + 0.085}]]um \
        [ongrid [expr {$ring_right - 0.085}]]um [ongrid [expr {$ring_top - 0.085}]]um
    sky130::subconn_guard_draw
    set sides [list [expr {$ring_left + 0.085}] [expr {$ring_right - 0.085}]]
    foreach side $sides {
        rect viali [expr {$side - 0.085}] [expr {$ring_bottom + 0.17}] [expr {$side + 0.085}] [expr {$ring_top - 0.17}]
        claimed metal1 vss [expr {$side - 0.115}] [expr {$ring_bottom + 0.11}] [expr {$side + 0.115}] [expr {$ring_top - 0.11}]
    }
    foreach place [list -1 [expr {2 * $count}]] side $sides {
        foreach pad [dict get $pads $place] {
            lassign $pad a b c d
            claimed metal1 vss [expr {min($a, $side)}] $b [expr {max($c, $side)}] $d
        }
    }

    # terminals
    foreach net {vdd open half} place [list [lindex $upper_places 0] [lindex $lower_places end] [lindex $upper_places end]] {
        lassign [bottom_pad $pads $place] a b c d
        drop $net [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] [pick_rail $rails $net below $b] 0.4
    }
    drop vss [lindex $sides 0] [expr {$ring_bottom + 0.35}] [pick_rail $rails vss below $ring_bottom]

    set tap [lsearch $upper_nodes cascode]
    if {$tap % 2} {
        error "the cascode tap is drawn at the top of the divider"
    }
    lassign [centre [lindex [dict get $pads [lindex $upper_places $tap]] 0]] tap_x tap_y
    return [dict create ring [list $ring_left $ring_bottom $ring_right $ring_top] tap [list $tap_x $tap_y]]
}

# filter resistor
proc kelf::draw_filter {devices x y rails} {
    lassign [pieces [list [size $devices xrf l]] 22.0] count length
    if {$count % 2} {
        error "the filter resistor needs an even number of pieces, not $count"
    }
    set def [piece $devices xrf $length nx [expr {$count + 2}] viagl 100 viagr 100]
    lassign [extent [shapes $def metal1]] left bottom
    set x [expr {$x - $left}]
    set y [expr {$y - $bottom}]
    place $def filter $x $y
    set ring [shift [extent [shapes $def metal1]] $x $y]
    lassign $ring ring_left ring_bottom ring_right ring_top
    set segments [segments $def $x $y]
    tie_dummies $segments [expr {$ring_left + 0.115}] [expr {$ring_right - 0.115}]
    claim metal1 vss $ring_left $ring_bottom [expr {$ring_left + 0.23}] $ring_top
    claim metal1 vss [expr {$ring_right - 0.23}] $ring_bottom $ring_right $ring_top
    set pads [dict create]
    set nodes {}
    for {set index 0} {$index < $count} {incr index} {
        dict set pads $index [lindex $segments [expr {$index + 1}]]
        lappend nodes [expr {$index == $count - 1 ? "filtered" : "filter$index"}]
    }
    chain $pads [dict keys $pads] $nodes
    foreach net {half filtered} place [list 0 [expr {$count - 1}]] {
        lassign [bottom_pad $pads $place] a b c d
        drop $net [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] [pick_rail $rails $net below $b] 0.4
    }
    drop vss [expr {$ring_left + 0.115}] [expr {$ring_bottom + 0.35}] [pick_rail $rails vss below $ring_bottom]
    return $ring
}

# The kit's MIM generator clips a side beyond its own limit without failing, so such a size is refused.
proc kelf::mim_def {devices names} {
    set limits [sky130::[model $devices $names]_defaults]
    foreach key {w l} {
        set side [same $devices $names $key]
        if {$side > [dict get $limits ${key}max]} {
            error "[lindex $names 0] has $key=$side, beyond the MIM generator's [dict get $limits ${key}max] um"
        }
    }
    return [sized $devices $names]
}

proc kelf::plate_size {def} {
    lassign [extent [shapes $def metal3]] left bottom right top
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# one unit placed by the corner of its bottom plate that anchor names, such as {left top}
proc kelf::draw_mim {devices names net instance x y anchor} {
    set def [mim_def $devices $names]
    lassign [extent [shapes $def metal3]] left bottom right top
    lassign $anchor side edge
    set x [expr {$x - ($side eq "right" ? $right : $left)}]
    set y [expr {$y - ($edge eq "top" ? $top : $bottom)}]
    place $def $instance $x $y
    set mim [dict create net $net \
        plate [shift [extent [shapes $def metal3]] $x $y] \
        cap [shift [extent [shapes $def mimcap]] $x $y] \
        contact [shift [extent [shapes $def mimcapcontact]] $x $y] \
        strip [shift [extent [shapes $def via3]] $x $y]]

    # plate metal4, so that no route crosses a pickup strip
    lassign [dict get $mim contact] a b c d
    claim metal4 $net [expr {$a - 0.005}] [expr {$b - 0.005}] [expr {$c + 0.005}] [expr {$d + 0.005}]
    lassign [dict get $mim strip] a b c d
    claim metal4 vss [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    return $mim
}

# Units stacked top first are joined as the generator's own arrays are, except that the bottom
# plates meet on metal3 beside the pickup strips, so that a top plate route can pass over them.
proc kelf::stack_mims {column} {
    foreach upper [lrange $column 0 end-1] lower [lrange $column 1 end] {
        lassign [dict get $upper plate] - upper_bottom upper_right
        lassign [dict get $lower plate] - - lower_right lower_top
        set left [expr {max([lindex [dict get $upper cap] 2], [lindex [dict get $lower cap] 2]) + 0.5}]
        set right [expr {min($upper_right, $lower_right)}]
        if {$right - $left < 0.5} {
            error "the pickup strips of stacked MIMs are not above one another"
        }
        rect metal3 $left $lower_top $right $upper_bottom
        set net [dict get $upper net]
        if {$net eq [dict get $lower net]} {
            lassign [centre [dict get $upper contact]] x
            lassign [centre [dict get $lower contact]] lower_x
            if {abs($x - $lower_x) > 0.01} {
                error "the top plates of $net are not above one another"
            }
            run metal4 $net 0.8 $x [expr {[lindex [dict get $lower contact] 3] - 0.5}] \
                $x [expr {[lindex [dict get $upper contact] 1] + 0.5}]
        }
    }
}

# bottom plates of a stack to the vss rails under them
proc kelf::plate_to_vss {column rails} {
    set found 0
    foreach mim $column {
        lassign [dict get $mim plate] - bottom - top
        lassign [dict get $mim cap] - - cap_right
        lassign [dict get $mim strip] strip_left
        set x [expr {($cap_right + $strip_left) / 2.0}]
        foreach y [dict get $rails vss] {
            if {$y > $bottom + 0.3 && $y < $top - 0.3} {
                via2 vss $x $y
                line vss $y $x
                incr found
            }
        }
    }
    if {!$found} {
        error "no vss rail under the MIMs of [dict get [lindex $column 0] net]"
    }
}

proc kelf::draw_ref {} {
    set top [netlist spice/kelf_ref.spice kelf_ref]
    set buffer [netlist spice/kelf_ref.spice kelf_ref_buffer]
    foreach {name nodes} {xrt1 {vdd cascode vss} xrt2 {cascode half vss} xrb1 {half lower vss} xrb2 {lower open vss}
            xsw {open ena vss vss} xrf {half filtered vss} xcf* {filtered vss} xbp {hold ena vdd vdd}
            xbn {hold nbias vss vss} xbc {hold vss} xip {holdb hold vdd vdd} xin {holdb hold vss vss}
            xbs {half hold filtered vss} xbt {half holdb filtered vdd} xbuf {vdd vss nbias filtered fb vref cascode}} {
        expect $top $name $nodes
    }
    if {[dict get $top xbuf model] ne "kelf_ref_buffer"} {
        error "xbuf is not kelf_ref_buffer"
    }
    set filter_units [matching $top xcf*]
    covered $top {xrt1 xrt2 xrb1 xrb2 xsw xrf xcf* xbp xbn xbc xip xin xbs xbt xbuf}
    set units [expect $buffer xmt* {tail nbias vss vss}]
    foreach {name nodes} {xma {pa inp tail vss} xmb {pb fb tail vss} xka {mirror cascode pa vss}
            xkb {out cascode pb vss} xmc {mirror mirror vdd vdd} xmd {out mirror vdd vdd}} {
        expect $buffer $name $nodes
    }
    set output_units [expect $buffer xcc* {out vss}]
    covered $buffer {xma xmb xka xkb xmc xmd xmt* xcc*}
    set devices [dict merge $top $buffer]
    start kelf_ref

    # rows from the bottom, the buffer's inp and out drawn as filtered and vref
    set plans [dict create \
        tail [row_plan $devices [dict create h xbn t $units] 8.0 1 bottom] \
        pair [row_plan $devices {a xma b xmb} 4.0 0 bottom] \
        cascode_a [row_plan $devices {k xka} 4.0 1 bottom] \
        cascode_b [row_plan $devices {k xkb} 4.0 1 bottom] \
        mirror [row_plan $devices {d xmc o xmd} 4.0 0 top] \
        pass_p [row_plan $devices {s xbt} 4.0 1 bottom] \
        inverter_p [row_plan $devices {s xip} 4.0 1 bottom] \
        precharge [row_plan $devices {s xbp} 4.0 1 bottom] \
        pass_n [row_plan $devices {s xbs} 4.0 1 bottom] \
        inverter_n [row_plan $devices {s xin} 4.0 1 bottom] \
        switch [row_plan $devices {s xsw} 5.0 1 bottom]]
    dict for {name plan} $plans {
        lassign [ring_of [lindex $plan 0]] a b c d
        set width($name) [expr {$c - $a}]
        set height($name) [expr {$d - $b}]
    }
    set middle_rows {mirror pass_p inverter_p precharge pass_n inverter_n switch}

    # In each channel the rails of the row below come first and those of the row above last, so that
    # drops from both sides cannot overlap.
    lassign [stack 1.0 {nbias}] channel0 band1
    set top1 [expr {$band1 + $height(tail)}]
    lassign [stack $top1 {tail hold vss cascode filtered fb}] channel1 band2
    set top2 [expr {$band2 + max($height(pair), $height(cascode_a), $height(cascode_b))}]
    lassign [stack $top2 {tail pa pb mirror vref vss vdd hold holdb ena}] channel2 band3
    set top3 [expr {$band3 + [tcl::mathfunc::max {*}[lmap name $middle_rows {set height($name)}]]}]
    lassign [stack $top3 {mirror holdb hold ena vss vdd open half filtered}] channel3 band4

    # ties left of the rows, pins 1.2 um apart
    set ties [dict create]
    foreach net {filtered fb cascode ena tail nbias holdb mirror} {
        dict set ties $net [expr {4.0 + 0.6 * [dict size $ties]}]
    }
    set left [expr {4.0 + 0.6 * [dict size $ties] + 0.9}]
    set gap 2.0

    set rails [gather $channel0 $channel1]
    flat_row [dict get $plans tail] tail $left $band1 {h {gate nbias drain hold} t {gate nbias drain tail}} \
        vss vss $rails up above

    set rails [gather $channel1 $channel2]
    set x $left
    foreach {name nets source} {pair {a {gate filtered drain pa} b {gate fb drain pb}} tail
            cascode_a {k {gate cascode drain mirror}} pa cascode_b {k {gate cascode drain vref}} pb} {
        flat_row [dict get $plans $name] $name $x $band2 $nets $source vss $rails up below
        set x [expr {$x + $width($name) + $gap}]
    }

    set rails [gather $channel2 $channel3]
    flat_row [dict get $plans mirror] mirror $left $band3 {d {gate mirror drain mirror} o {gate mirror drain vref}} \
        vdd vdd $rails down below
    set x [expr {$left + $width(mirror) + $gap}]
    foreach {name nets source ring straps} {
            pass_p {s {gate holdb drain half}} filtered vdd {}
            inverter_p {s {gate hold drain holdb}} vdd vdd {}
            precharge {s {gate ena drain hold}} vdd vdd {hold {0 left} vdd {0 right}}
            pass_n {s {gate hold drain half}} filtered vss {}
            inverter_n {s {gate hold drain holdb}} vss vss {}
            switch {s {gate ena drain open}} vss vss {vss {-0.8 left} open {0.8 right}}} {
        flat_row [dict get $plans $name] $name $x $band3 $nets $source $ring $rails up above $straps
        set x [expr {$x + $width($name) + $gap}]
    }

    set rails [gather $channel3]
    set divider [draw_divider $devices $left $band4 $rails]
    lassign [dict get $divider ring] - - divider_right top4
    set filter [draw_filter $devices [expr {$divider_right + $gap}] $band4 $rails]
    set top4 [expr {max($top4, [lindex $filter 3])}]

    # cascode tap
    set route [expr {$top4 + 0.75}]
    lassign [dict get $divider tap] tap_x tap_y
    run metal2 cascode 0.3 $tap_x $tap_y $tap_x $route
    run metal2 cascode 0.3 [dict get $ties cascode] $route $tap_x $route
    via1 cascode [dict get $ties cascode] $route

    # MIMs over the rows. The filter's units stand in two rows with the route of filtered between them,
    # and a column on the right holds the output's units above the hold capacitor, 3 um below them for
    # the routes of vref and hold. Other units are 1.2 um apart, as in the generator's arrays.
    set rows_right [expr {max($left + $width(tail), $x - $gap, $left + $width(pair) + $gap + $width(cascode_a) + $gap + $width(cascode_b))}]
    if {[llength $filter_units] % 2} {
        error "the filter capacitor's [llength $filter_units] units do not fill two rows"
    }
    set columns [expr {[llength $filter_units] / 2}]
    lassign [plate_size [mim_def $devices $filter_units]] filter_width filter_height
    lassign [plate_size [mim_def $devices $output_units]] output_width output_height
    lassign [plate_size [mim_def $devices xbc]] hold_width hold_height
    set column_height [expr {[llength $output_units] * ($output_height + 1.2) - 1.2 + 3.0 + $hold_height}]
    set block_top [expr {max($route + 0.75, 1.0 + $column_height, 1.0 + 2 * $filter_height + $gap)}]

    set filter_left [expr {[dict get $ties filtered] + 1.5}]
    set filter_caps {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$filter_left + $column * ($filter_width + 1.2)}]
        set upper [draw_mim $devices $filter_units filtered filter_cap[expr {2 * $column}] $x $block_top {left top}]
        set lower [draw_mim $devices $filter_units filtered filter_cap[expr {2 * $column + 1}] \
            $x [expr {$block_top - $filter_height - $gap}] {left top}]
        lappend filter_caps [list $upper $lower]
    }
    set column_right [expr {[lindex [dict get [lindex $filter_caps end 0] plate] 2] + $gap + max($output_width, $hold_width)}]
    set output_caps {}
    set y $block_top
    for {set index 0} {$index < [llength $output_units]} {incr index} {
        set mim [draw_mim $devices $output_units vref output_cap$index $column_right $y {right top}]
        lappend output_caps $mim
        set y [expr {[lindex [dict get $mim plate] 1] - 1.2}]
    }
    lassign [dict get [lindex $output_caps end] plate] - output_bottom
    set hold_cap [draw_mim $devices xbc hold hold_cap $column_right [expr {$output_bottom - 3.0}] {right top}]
    lassign [dict get $hold_cap plate] - - - hold_top

    set all [gather $channel0 $channel1 $channel2 $channel3]
    foreach stack [concat $filter_caps [list $output_caps [list $hold_cap]]] {
        stack_mims $stack
        plate_to_vss $stack $all
    }

    # top plates
    set cap_right [tcl::mathfunc::max {*}[lmap mim [concat $output_caps [list $hold_cap]] {lindex [dict get $mim cap] 2}]]
    set right_tie [expr {max($rows_right + 1.2, $cap_right + 1.6)}]
    dict set ties hold $right_tie
    dict set ties vref [expr {$right_tie + 1.5}]

    lassign [dict get [lindex $filter_caps 0 0] contact] contact_left contact_bottom contact_right contact_top
    set plate_y [expr {($band4 + $top4) / 2.0}]
    if {$plate_y < $contact_bottom + 0.5 || $plate_y > $contact_top - 0.5} {
        error "the filter's landing misses its top plate"
    }
    run metal4 filtered 0.8 [dict get $ties filtered] $plate_y [expr {($contact_left + $contact_right) / 2.0}] $plate_y
    landing filtered [dict get $ties filtered] $plate_y
    set joint_y [expr {$block_top - $filter_height - $gap / 2.0}]
    lassign [centre [dict get [lindex $filter_caps 0 0] contact]] first_x
    lassign [centre [dict get [lindex $filter_caps end 0] contact]] last_x
    run metal4 filtered 0.8 $first_x $joint_y $last_x $joint_y

    lassign [dict get [lindex $output_caps end] contact] contact_left contact_bottom contact_right
    set output_x [expr {($contact_left + $contact_right) / 2.0}]
    set output_y [expr {$output_bottom - 0.9}]
    run metal4 vref 0.8 $output_x [expr {$contact_bottom + 0.5}] $output_x $output_y
    run metal4 vref 0.8 $output_x $output_y [dict get $ties vref] $output_y
    landing vref [dict get $ties vref] $output_y
    lassign [dict get $hold_cap contact] contact_left - contact_right contact_top
    set hold_x [expr {($contact_left + $contact_right) / 2.0}]
    set hold_y [expr {$hold_top + 0.9}]
    run metal4 hold 0.8 $hold_x [expr {$contact_top - 0.5}] $hold_x $hold_y
    run metal4 hold 0.8 $hold_x $hold_y [dict get $ties hold] $hold_y
    landing hold [dict get $ties hold] $hold_y

    # ties
    set pin_y 0.3
    set tied [dict create \
        filtered [list [dict get $channel1 filtered] [dict get $channel3 filtered]] \
        fb [list [dict get $channel1 fb]] \
        cascode [list [dict get $channel1 cascode]] \
        ena [list [dict get $channel2 ena] [dict get $channel3 ena]] \
        tail [list [dict get $channel1 tail] [dict get $channel2 tail]] \
        nbias [list [dict get $channel0 nbias]] \
        holdb [list [dict get $channel2 holdb] [dict get $channel3 holdb]] \
        mirror [list [dict get $channel2 mirror] [dict get $channel3 mirror]] \
        hold [list [dict get $channel1 hold] [dict get $channel2 hold] [dict get $channel3 hold]] \
        vref [list [dict get $channel2 vref]]]
    set spans [dict create filtered $plate_y fb $pin_y cascode $route ena $pin_y nbias $pin_y \
        hold $hold_y vref [list $output_y $pin_y]]
    dict for {net ys} $tied {
        tie_line $net [dict get $ties $net] $ys [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
    }

    # supply trunks
    set vss_ys [dict get $all vss]
    set vdd_ys [dict get $all vdd]
    trunk vss 0.8 0.5 [expr {$block_top - 0.5}] $vss_ys
    trunk vdd 2.4 0.5 [expr {$block_top - 0.5}] $vdd_ys
    draw_lines

    # ports, numbered in the schematic's order
    set middle [expr {$block_top / 2.0}]
    via via3 0.8 [expr {$middle - 4.0}]
    terminal vss metal4 2 0 [expr {$middle - 5.0}] 1.3 [expr {$middle - 3.0}]
    via via3 2.4 [expr {$middle + 4.0}]
    terminal vdd metal4 1 0 [expr {$middle + 3.0}] 2.9 [expr {$middle + 5.0}]
    foreach {net index} {ena 3 nbias 4 vref 5 fb 6} {
        set px [dict get $ties $net]
        via1 $net $px $pin_y
        terminal $net metal2 $index [expr {$px - 0.3}] 0 [expr {$px + 0.3}] 0.6
    }
    finish kelf_ref
}
