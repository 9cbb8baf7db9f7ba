namespace eval kelf {
    variable root [pwd]
    variable out [file join [pwd] build layout]
    variable gds [file join [pwd] build layout]
    variable defs [dict create]
}

# schematic sizes

proc kelf::netlist {path cell} {
    set text [read [set channel [open [file join $kelf::root $path]]]]
    close $channel
    set text [string map {"\n+" " "} $text]
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        regsub {\s\$.*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        switch -glob -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq $cell}] }
            .ends { set inside 0 }
            x* - m* - r* - c* {
                if {!$inside} continue
                set nodes {}
                set params [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                dict set devices [lindex $words 0] [dict create \
                    nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
            }
        }
    }
    if {[dict size $devices] == 0} {
        error "no devices of $cell in $path"
    }
    return $devices
}

proc kelf::size {devices name key} {
    if {![dict exists $devices $name params $key]} {
        error "$name has no $key"
    }
    return [dict get $devices $name params $key]
}

proc kelf::same {devices names key} {
    set value [size $devices [lindex $names 0] $key]
    foreach name $names {
        if {[size $devices $name $key] != $value} {
            error "[lindex $names 0] and $name differ in $key"
        }
    }
    return $value
}

proc kelf::model {devices names} {
    set model [dict get $devices [lindex $names 0] model]
    foreach name $names {
        if {[dict get $devices $name model] ne $model} {
            error "[lindex $names 0] and $name are different devices"
        }
    }
    return $model
}

# a kit device with the w and l that the named instances share
# MIM top plates are contacted through a central strip of capm (ccov 20), because Magic's
# sky130A extraction counts metal4 over metal3 across a MIM even where capm shields it.
proc kelf::sized {devices names args} {
    set model [model $devices $names]
    if {[regexp {res_high_po_(\d)p(\d+)$} $model -> whole fraction]} {
        set parameters [list w $whole.$fraction l [same $devices $names l]]
    } else {
        set parameters [list w [same $devices $names w] l [same $devices $names l]]
    }
    if {[string match *cap_mim* $model]} {
        lappend parameters ccov 20
    }
    return [device $model [concat $parameters $args]]
}

proc kelf::matching {devices pattern} {
    return [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] $pattern]]
}

# geometry in um, snapped to the 5 nm grid

proc kelf::ongrid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc kelf::area {x1 y1 x2 y2} {
    set left [ongrid [expr {min($x1, $x2)}]]
    set right [ongrid [expr {max($x1, $x2)}]]
    set bottom [ongrid [expr {min($y1, $y2)}]]
    set top [ongrid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc kelf::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc kelf::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire is neither horizontal nor vertical"
    }
}

proc kelf::bbox {} {
    set scale [cif scale out]
    return [lmap value [box values] {expr {$value * $scale}}]
}

# contacts with their landing pads as width and height, narrow across vertical wires at a 0.44 um pitch
variable kelf::vias {
    mcon {locali 0.17 0.17 metal1 0.29 0.29}
    via1 {metal1 0.26 0.32 metal2 0.26 0.32}
    via2 {metal2 0.28 0.37 metal3 0.5 0.5}
    via3 {metal3 0.5 0.5 metal4 0.5 0.5}
    via4 {metal4 1.18 1.18 metal5 1.6 1.6}
}
array set kelf::cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}

proc kelf::via {type x y} {
    foreach {layer width height} [dict get $kelf::vias $type] {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
    set half [expr {$kelf::cut($type) / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# kit devices: one cell for each set of parameters, read back from its .mag
# so that a block can find the device's own shapes

proc kelf::device {model parameters} {
    set key [list $model $parameters]
    if {[dict exists $kelf::defs $key]} {
        return [dict get $kelf::defs $key]
    }
    set edit [cellname list self]
    box values 0 0 0 0
    set instance [magic::gencell_create $model sky130 $parameters]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    select clear
    cellname filepath $def $kelf::out
    writeall force $def
    dict set kelf::defs $key $def
    load $edit
    return $def
}

proc kelf::shapes {def layer} {
    set channel [open [file join $kelf::out $def.mag]]
    set text [read $channel]
    close $channel
    set unit 0.01
    set rects {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> multiply divide]} {
            set unit [expr {0.01 * $multiply / $divide}]
        }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    return $rects
}

proc kelf::extent {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc kelf::shift {rect x y} {
    lassign $rect a b c d
    return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
}

proc kelf::centre {rect} {
    lassign $rect a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# poly resistor segments of a placed device as {top bottom} contact pads, left to right
proc kelf::segments {def x y} {
    set pads {}
    foreach contact [shapes $def xpolycontact] {
        lassign [shift $contact $x $y] a b c d
        lappend pads [list [expr {$a + 0.05}] [expr {$b + 0.03}] [expr {$c - 0.05}] [expr {$d - 0.03}]]
    }
    set segments {}
    foreach {first second} [lsort -real -index 0 [lsort -real -index 1 $pads]] {
        lappend segments [lsort -real -decreasing -index 1 [list $first $second]]
    }
    return $segments
}

# the outer segments are dummies with both ends on the guard ring
proc kelf::tie_dummies {segments ring_left ring_right} {
    foreach segment [list [lindex $segments 0] [lindex $segments end]] side [list $ring_left $ring_right] {
        foreach pad $segment {
            lassign $pad a b c d
            rect metal1 [expr {min($a, $side)}] $b [expr {max($c, $side)}] $d
        }
    }
}

# a placed MOS device: diffusion contact columns, poly contacts, tap ring and metal1 extent
proc kelf::mos {def x y} {
    set diffusion [expr {[string match *pfet* $def] ? "pdiffc" : "ndiffc"}]
    set tap [expr {[string match *pfet* $def] ? "nsubdiffcont" : "psubdiffcont"}]
    set columns {}
    foreach rect [lsort -real -index 0 [shapes $def $diffusion]] {
        lappend columns [shift $rect $x $y]
    }
    set gates {}
    foreach rect [shapes $def polycont] {
        lassign [shift $rect $x $y] a b c d
        lappend gates [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
    }
    return [dict create columns $columns gates [lsort -real -index 0 $gates] \
        ring [shift [extent [shapes $def $tap]] $x $y] metal [shift [extent [shapes $def metal1]] $x $y]]
}

# a cell placed with its origin at x y, unrotated, under a name of its own
proc kelf::place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
    select clear
    return $name
}

proc kelf::remove {instance} {
    select cell $instance
    delete
    select clear
}

proc kelf::bounds {instance} {
    select cell $instance
    set rect [bbox]
    select clear
    return $rect
}

# pins: a labelled port on metal, and its rectangle as seen from the parent

proc kelf::terminal {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc kelf::pin {instance name} {
    if {[catch {goto $instance/$name}]} {
        error "no pin $name in $instance"
    }
    return [bbox]
}

# cells are written to the block's folder under build/layout, the GDS beside that folder
proc kelf::start {cell} {
    load $cell -silent
    cellname filepath $cell $kelf::out
    box values 0 0 0 0
}

proc kelf::tree {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        lappend cells {*}[tree $child]
    }
    return [lsort -unique $cells]
}

proc kelf::finish {cell} {
    load $cell
    foreach name [tree $cell] {
        writeall force $name
    }
}

# Only the first GDS that Magic writes in a session is whole: a later one loses the poly
# resistors' rpm layer, so they extract as res_generic_po. One GDS is written a session.
proc kelf::write_gds {cell} {
    load $cell
    gds write [file join $kelf::gds $cell.gds]
}

# each block's cells in a folder of its own under build/layout, made afresh
proc kelf::folder {block} {
    set kelf::out [file join $kelf::root build layout $block]
    file delete -force $kelf::out [file join $kelf::gds $block.gds]
    file mkdir $kelf::out
    cd $kelf::out
}

# schematic structure that a drawing relies on

proc kelf::expect {devices pattern nodes} {
    set names [matching $devices $pattern]
    if {[llength $names] == 0} {
        error "no device matches $pattern"
    }
    foreach name $names {
        if {[dict get $devices $name nodes] ne $nodes} {
            error "$name is on [dict get $devices $name nodes], the drawing expects $nodes"
        }
    }
    return $names
}

# every device but the wire loads must be drawn
proc kelf::covered {devices patterns} {
    foreach name [dict keys $devices] {
        if {[string match c* $name]} continue
        set found 0
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set found 1
            }
        }
        if {!$found} {
            error "$name is not drawn"
        }
    }
}

# interdigitated rows

# each place goes to the group furthest behind its share
proc kelf::interleave {counts} {
    set total 0
    dict for {name count} $counts {
        incr total $count
    }
    set placed [dict map {name count} $counts {expr 0}]
    set order {}
    for {set index 0} {$index < $total} {incr index} {
        set best ""
        dict for {name count} $counts {
            set lag [expr {double($count) * ($index + 1) / $total - [dict get $placed $name]}]
            if {[dict get $placed $name] < $count && ($best eq "" || $lag > $best_lag + 1e-9)} {
                set best $name
                set best_lag $lag
            }
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# finger order in one diffusion, where each drain column is shared by a pair of fingers and the
# sources lie between pairs; returns the fingers and the columns (a group's drain or "source")
# The pairs are mirror-symmetric about the middle. With ends set, a group of odd count keeps one
# finger at an end of the row, so that its centroid is off the middle.
proc kelf::arrange {counts {ends 0}} {
    set singles {}
    set middle {}
    set halves [dict create]
    dict for {name count} $counts {
        if {$count % 2} {
            lappend singles $name
        }
        set pairs [expr {$count / 2}]
        if {$pairs % 2} {
            lappend middle $name
        }
        dict set halves $name [expr {$pairs / 2}]
    }
    if {[llength $singles] > ($ends ? 2 : 0) || [llength $middle] > 1} {
        error "no symmetric finger order for $counts"
    }
    set half [interleave $halves]
    set fingers {}
    set columns {}
    if {[llength $singles] > 0} {
        lappend fingers [lindex $singles 0]
        lappend columns [lindex $singles 0]
    }
    lappend columns source
    foreach name [concat $half $middle [lreverse $half]] {
        lappend fingers $name $name
        lappend columns $name source
    }
    if {[llength $singles] > 1} {
        lappend fingers [lindex $singles 1]
        lappend columns [lindex $singles 1]
    }
    return [list $fingers $columns]
}

# the fewest fingers for each instance that keep a finger at most widest um wide and allow an order;
# returns the finger count, the finger width and the order
proc kelf::fingers {devices groups widest {ends 0}} {
    set width [same $devices [concat {*}[dict values $groups]] w]
    foreach fingers {1 2 3 4 5 6 8 10 12 16} {
        set finger [expr {double($width) / $fingers}]
        if {$finger > $widest || $finger < 0.42 || abs($finger * 200 - round($finger * 200)) > 1e-6} continue
        set counts [dict map {name names} $groups {expr {[llength $names] * $fingers}}]
        if {![catch {arrange $counts $ends} order]} {
            return [list $fingers [ongrid $finger] $order]
        }
    }
    error "no finger split for [dict keys $groups]"
}

# the kit device of a row, gates contacted on one side, the guard ring's metal1 on its left and right
proc kelf::row_device {devices groups finger count side} {
    set names [concat {*}[dict values $groups]]
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [device [model $devices $names] [concat [list w $finger l [same $devices $names l] nf $count] \
        $contacts {guard 1 viagl 100 viagr 100}]]
}

# a row's kit device and finger order
proc kelf::row_plan {devices groups widest ends side} {
    lassign [fingers $devices $groups $widest $ends] - width order
    return [list [row_device $devices $groups $width [expr {[llength [lindex $order 0]] + 2}] $side] $order]
}

# a planned row with its guard ring's lower left corner at x y
proc kelf::put_row {plan name x y nets source ring rails gate_rails} {
    lassign $plan def order
    lassign [ring_of $def] a b
    return [row $def $name [expr {$x - $a}] [expr {$y - $b}] $order $nets $source $ring $rails $gate_rails]
}

# some rails of a stack under the nets that land on them, as pairs of net and rail name
proc kelf::pick {rails pairs} {
    set picked [dict create]
    foreach {net name} $pairs {
        dict set picked $net [dict get $rails $name]
    }
    return $picked
}

# rails at a 1 um pitch above bottom; returns them and the lowest edge for what comes next
proc kelf::stack {bottom nets} {
    set rails [dict create]
    set y [expr {$bottom + 0.75}]
    foreach net $nets {
        dict set rails $net $y
        set y [expr {$y + 1.0}]
    }
    return [list $rails [expr {$y - 0.25}]]
}

proc kelf::ring_of {def} {
    set tap [expr {[string match *pfet* $def] ? "nsubdiffcont" : "psubdiffcont"}]
    return [extent [shapes $def $tap]]
}

# rails: metal3 lines that contacts reach down or up to, drawn once every landing is known

variable kelf::landings [dict create]

proc kelf::land {net y x {width 0.5}} {
    set key [list $net [ongrid $y]]
    set xs {}
    if {[dict exists $kelf::landings $key]} {
        set xs [dict get $kelf::landings $key xs]
        set width [expr {max($width, [dict get $kelf::landings $key width])}]
    }
    lappend xs $x
    dict set kelf::landings $key [dict create xs $xs width $width]
}

proc kelf::draw_rails {} {
    set drawn {}
    dict for {key rail} $kelf::landings {
        lassign $key net y
        set xs [lsort -real [dict get $rail xs]]
        set half [expr {[dict get $rail width] / 2.0}]
        set line [list $net [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half}]]
        foreach other $drawn {
            lassign $other name a b c d
            if {$name ne $net && [lindex $line 1] < $c + 0.3 && $a < [lindex $line 3] + 0.3 \
                    && [lindex $line 2] < $d + 0.3 && $b < [lindex $line 4] + 0.3} {
                error "rails $net and $name are too close at y $y"
            }
        }
        lappend drawn $line
        rect metal3 {*}[lrange $line 1 end]
    }
    set kelf::landings [dict create]
}

# a metal1 point taken on metal2 to its net's rail
# A landing next to one of its own net, as where rows on both sides share a rail, joins it on metal2.
proc kelf::reach {net x y rail} {
    via via1 $x $y
    wire metal2 0.2 $x $y $x $rail
    set key [list $net [ongrid $rail]]
    if {[dict exists $kelf::landings $key]} {
        foreach other [dict get $kelf::landings $key xs] {
            if {abs($other - $x) < 0.6} {
                rect metal2 [expr {min($x, $other) - 0.1}] [expr {$rail - 0.185}] [expr {max($x, $other) + 0.1}] [expr {$rail + 0.185}]
                return
            }
        }
    }
    via via2 $x $rail
    land $net $rail $x
}

# rails of one net tied on metal2
proc kelf::tie {net x args} {
    set ys [lsort -real $args]
    wire metal2 0.3 $x [lindex $ys 0] $x [lindex $ys end]
    foreach y $ys {
        via via2 $x $y
        land $net $y $x
    }
}

# a pin on metal2 at a cell edge, on a rail
proc kelf::rail_pin {name index net x y} {
    via via2 $x $y
    land $net $y $x
    terminal $name metal2 $index [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc kelf::rail_at {rails net} {
    if {![dict exists $rails $net]} {
        error "no rail for $net"
    }
    return [dict get $rails $net]
}

# one row of a kit device with a dummy finger at each end, every terminal of which is on the net of
# its outer column, so that the match drops it; each other column and gate drops to its net's rail
proc kelf::row {def name x y order nets source ring rails gate_rails} {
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

    # columns, from the end nearer their rail
    foreach contact $contacts net $column_nets {
        lassign $contact a b c d
        set rail [rail_at $rails $net]
        reach $net [expr {($a + $c) / 2.0}] [expr {$rail > $middle ? $d - 0.16 : $b + 0.16}] $rail
    }

    # gates, each pad lengthened away from the channel for its contact
    for {set index 1} {$index < $count - 1} {incr index} {
        lassign [lindex $pads $index] a b c d
        set x [expr {($a + $c) / 2.0}]
        if {$b > $middle} {
            rect metal1 [expr {$x - 0.13}] $b [expr {$x + 0.13}] [expr {$b + 0.4}]
            set via_y [expr {$b + 0.24}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$d - 0.4}] [expr {$x + 0.13}] $d
            set via_y [expr {$d - 0.24}]
        }
        reach [lindex $gate_nets $index] $x $via_y [rail_at $gate_rails [lindex $gate_nets $index]]
    }

    # dummy gates tied to their outer column
    foreach index [list 0 [expr {$count - 1}]] column [list 0 end] {
        lassign [lindex $pads $index] a b c d
        lassign [lindex $contacts $column] ca cb cc cd
        if {$b > $middle} {
            rect metal1 [expr {$ca - 0.03}] $cd [expr {$cc + 0.03}] $d
        } else {
            rect metal1 [expr {$ca - 0.03}] $b [expr {$cc + 0.03}] $cb
        }
        if {$index == 0} {
            rect metal1 [expr {$ca - 0.03}] $b $a $d
        } else {
            rect metal1 $c $b [expr {$cc + 0.03}] $d
        }
    }

    # guard ring on both sides, joined on metal1 to an outer column of its own net
    foreach side [list [expr {$left + 0.085}] [expr {$right - 0.085}]] column [list 0 end] net [list [lindex $column_nets 0] [lindex $column_nets end]] {
        if {$net eq $ring} {
            lassign [centre [lindex $contacts $column]] x y
            rect metal1 $side [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        } else {
            set rail [rail_at [dict merge $gate_rails $rails] $ring]
            reach $ring $side [expr {$rail > $middle ? $top - 0.35 : $bottom + 0.35}] $rail
        }
    }
    return $device
}
