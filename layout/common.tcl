namespace eval kelf {
    variable root [pwd]
    variable out [file join [pwd] build layout]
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

# cells are written to build/layout, the GDS beside them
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
    gds write [file join $kelf::out $cell.gds]
}
