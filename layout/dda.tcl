proc kelf::draw_dda {} {
    set devices [netlist spice/kelf_dda.spice kelf_dda]
    set units [expect $devices xu* {pd nbias vss vss}]
    set diode [expect $devices xpd {pd pd vdd vdd}]
    set sources [expect $devices xps* {nd pd vdd vdd}]
    set tail_sources [expect $devices xpt* {ndt pd vdd vdd}]
    set sink [expect $devices xnd {nd nd vss vss}]
    set tail_diode [expect $devices xnt {ndt ndt vss vss}]
    set tail1 [expect $devices xt1? {t1 ndt vss vss}]
    set tail2 [expect $devices xt2? {t2 ndt vss vss}]
    set outputs [expect $devices xs* {w nd vss vss}]
    foreach {name nodes} {x1n {m v t1 vss} x1p {a z t1 vss} x2n {m fb t2 vss} x2p {a vref t2 vss}
            xm1 {m m vdd vdd} xm2 {a m vdd vdd} xo {w a vdd vdd} xcc {w cm} xrz {a cm vss}} {
        expect $devices $name $nodes
    }
    # the power-down clamps are drawn with the core's enable devices, on the pins a and nd
    expect $devices xca {a ena vdd vdd}
    expect $devices xcn {nd enb vss vss}
    covered $devices {xu* xpd xps* xpt* xnd xnt xt1? xt2? xs* x1n x1p x2n x2p xm1 xm2 xo xcc xrz xca xcn}
    if {[llength $units] % 2} {
        error "the bias units are drawn as two equal rows"
    }
    start kelf_dda

    # rows from the bottom: bias units twice, sinks, tails, input pairs, mirror and second stage, bias mirror
    set half [expr {[llength $units] / 2}]
    set plans [dict create \
        units_a [row_plan $devices [dict create u [lrange $units 0 $half-1]] 8.0 1 top] \
        units_b [row_plan $devices [dict create u [lrange $units $half end]] 8.0 1 top] \
        sinks [row_plan $devices [dict create nd $sink s $outputs] 8.0 1 top] \
        tails [row_plan $devices [dict create nt $tail_diode t1 $tail1 t2 $tail2] 8.0 1 top] \
        pair1 [row_plan $devices {n x1n p x1p} 10.0 0 bottom] \
        pair2 [row_plan $devices {n x2n p x2p} 10.0 0 bottom] \
        mirror [row_plan $devices {d xm1 o xm2} 12.0 0 bottom] \
        stage [row_plan $devices {o xo} 12.0 0 bottom] \
        bias [row_plan $devices [dict create d $diode s $sources t $tail_sources] 4.0 1 bottom]]
    dict for {name plan} $plans {
        lassign [ring_of [lindex $plan 0]] a b c d
        set width($name) [expr {$c - $a}]
        set height($name) [expr {$d - $b}]
    }

    # supply and bias nets tied left of the rows, signal nets right of them
    set ties [dict create]
    foreach net {vdd vss nbias pd nd ndt t1} {
        dict set ties $net [expr {1.3 + 0.7 * [dict size $ties]}]
    }
    set left [expr {1.3 + 0.7 * [dict size $ties] + 0.5}]
    set gap 1.5

    # wells of pfet rows side by side need 1.27 um between them
    set well_gap 2.0
    set main [expr {max($width(sinks), $width(tails), $width(pair1) + $gap + $width(pair2), \
        $width(mirror) + $well_gap + $width(stage), $width(bias))}]
    foreach net {t2 m a w} index {0 1 2 3} {
        dict set ties $net [expr {$left + $main + 1.0 + 0.7 * $index}]
    }

    # rails of each row, between the rows
    set vss_y 0.5
    lassign [stack 1.0 {pd}] below_a bottom_a
    dict set below_a vss $vss_y
    set top_a [expr {$bottom_a + $height(units_a)}]
    lassign [stack $top_a {nbias pd vss}] above_a bottom_b
    set top_b [expr {$bottom_b + $height(units_b)}]
    lassign [stack $top_b {nbias vss nd w}] above_b bottom_s
    set top_s [expr {$bottom_s + $height(sinks)}]
    lassign [stack $top_s {nd vss ndt t1 t2}] above_s bottom_t
    set top_t [expr {$bottom_t + $height(tails)}]
    lassign [stack $top_t {ndt vss v z fb vref}] above_t bottom_p
    set top_p [expr {$bottom_p + max($height(pair1), $height(pair2))}]
    lassign [stack $top_p {t a m gate}] above_p bottom_m
    set top_m [expr {$bottom_m + max($height(mirror), $height(stage))}]
    lassign [stack $top_m {vdd a m w pd}] above_m bottom_d
    set top_d [expr {$bottom_d + $height(bias)}]
    lassign [stack $top_d {nd ndt pd}] above_d -
    set vdd_y [expr {[dict get $above_d pd] + 1.25}]
    dict set above_d vdd $vdd_y

    set nets [dict create u {gate nbias drain pd}]
    put_row [dict get $plans units_a] units_a $left $bottom_a $nets vss vss $below_a [pick $above_a {nbias nbias}]
    put_row [dict get $plans units_b] units_b $left $bottom_b $nets vss vss [pick $above_a {pd pd vss vss}] [pick $above_b {nbias nbias}]

    set nets [dict create nd {gate nd drain nd} s {gate nd drain w}]
    put_row [dict get $plans sinks] sinks $left $bottom_s $nets vss vss [dict remove $above_b nbias] [pick $above_s {nd nd}]

    set nets [dict create nt {gate ndt drain ndt} t1 {gate ndt drain t1} t2 {gate ndt drain t2}]
    put_row [dict get $plans tails] tails $left $bottom_t $nets vss vss [dict remove $above_s nd] [pick $above_t {ndt ndt}]

    set gates [dict remove $above_t ndt]
    set nets [dict create n {gate v drain m} p {gate z drain a}]
    put_row [dict get $plans pair1] pair1 $left $bottom_p $nets t1 vss [pick $above_p {t1 t a a m m}] $gates
    set nets [dict create n {gate fb drain m} p {gate vref drain a}]
    set pair2_x [expr {$left + $width(pair1) + $gap}]
    put_row [dict get $plans pair2] pair2 $pair2_x $bottom_p $nets t2 vss [pick $above_p {t2 t a a m m}] $gates

    set nets [dict create d {gate m drain m} o {gate m drain a}]
    put_row [dict get $plans mirror] mirror $left $bottom_m $nets vdd vdd [pick $above_m {vdd vdd a a m m}] [pick $above_p {m m}]
    set nets [dict create o {gate a drain w}]
    set stage_x [expr {$left + $width(mirror) + $well_gap}]
    put_row [dict get $plans stage] stage $stage_x $bottom_m $nets vdd vdd [pick $above_m {vdd vdd w w}] [pick $above_p {a gate}]

    set nets [dict create d {gate pd drain pd} s {gate pd drain nd} t {gate pd drain ndt}]
    put_row [dict get $plans bias] bias $left $bottom_d $nets vdd vdd $above_d [pick $above_m {pd pd}]

    # Miller capacitor right of the ties, top plate first as written; nulling resistor above it
    set cap [sized $devices xcc]
    lassign [extent [shapes $cap metal3]] px1 py1 px2 py2
    lassign [centre [extent [shapes $cap mimcapcontact]]] tx ty
    set cap_x [expr {[dict get $ties w] + 2.0 - $px1}]
    set cap_y [expr {$bottom_s + 1.0 - $py1}]
    place $cap cc $cap_x $cap_y
    set plate_top [expr {$cap_y + $py2}]

    set resistor [sized $devices xrz viagl 100 viagr 100]
    lassign [extent [shapes $resistor metal1]] rx1 ry1 rx2 ry2
    set rz_x [expr {$cap_x + $px2 - 2.0 - $rx2}]
    set rz_y [expr {$plate_top + 1.5 - $ry1}]
    place $resistor rz $rz_x $rz_y
    lassign [lindex [segments $resistor $rz_x $rz_y] 0] upper lower
    lassign [centre $upper] ux uy
    lassign [centre $lower] lx ly

    # cm: lower end down to a tab of the bottom plate
    set tab_y [expr {$plate_top + 0.6}]
    rect metal3 [expr {$lx - 0.3}] [expr {$plate_top - 0.1}] [expr {$lx + 0.3}] [expr {$tab_y + 0.25}]
    via via1 $lx $ly
    wire metal2 0.2 $lx $ly $lx $tab_y
    via via2 $lx $tab_y

    # a: upper end to a rail over the resistor
    set a_y [expr {$rz_y + $ry2 + 0.75}]
    reach a $ux $uy $a_y

    # resistor ring to vss, down the right of the capacitor to the sinks' vss rail
    set ring_x [expr {$rz_x + $rx2 - 0.115}]
    set ring_y [expr {$rz_y + $ry1 + 0.35}]
    set vss_x [expr {$cap_x + $px2 + 1.0}]
    via via1 $ring_x $ring_y
    wire metal2 0.3 $ring_x $ring_y $vss_x $ring_y
    wire metal2 0.3 $vss_x $ring_y $vss_x [dict get $above_b vss]
    via via2 $vss_x [dict get $above_b vss]
    land vss [dict get $above_b vss] $vss_x

    # w: top plate on metal4 to its tie
    set strip_y [expr {$cap_y + $ty}]
    via via3 [dict get $ties w] $strip_y
    wire metal4 1.0 [dict get $ties w] $strip_y [expr {$cap_x + $tx}] $strip_y

    # rails of one net tied beside the rows
    set tied [dict create \
        vdd [list [dict get $above_m vdd] $vdd_y] \
        vss [list $vss_y [dict get $above_a vss] [dict get $above_b vss] [dict get $above_s vss] [dict get $above_t vss]] \
        nbias [list [dict get $above_a nbias] [dict get $above_b nbias]] \
        pd [list [dict get $below_a pd] [dict get $above_a pd] [dict get $above_m pd] [dict get $above_d pd]] \
        nd [list [dict get $above_b nd] [dict get $above_s nd] [dict get $above_d nd]] \
        ndt [list [dict get $above_s ndt] [dict get $above_t ndt] [dict get $above_d ndt]] \
        t1 [list [dict get $above_s t1] [dict get $above_p t]] \
        t2 [list [dict get $above_s t2] [dict get $above_p t]] \
        m [list [dict get $above_p m] [dict get $above_m m]] \
        a [list [dict get $above_p a] [dict get $above_p gate] [dict get $above_m a] $a_y] \
        w [list [dict get $above_b w] $strip_y [dict get $above_m w]]]
    dict for {net ys} $tied {
        tie $net [dict get $ties $net] {*}$ys
    }

    # pins, w at the right edge below the capacitor
    set edge [expr {max($cap_x + $px2, $vss_x, $left + $width(units_a)) + 1.0}]
    foreach {name index net y} [list vdd 1 vdd $vdd_y vss 2 vss $vss_y nbias 3 nbias [dict get $above_a nbias] \
            z 4 z [dict get $above_t z] v 5 v [dict get $above_t v] fb 6 fb [dict get $above_t fb] \
            vref 7 vref [dict get $above_t vref]] {
        rail_pin $name $index $net 0.3 $y
    }
    rail_pin w 8 w [expr {$edge - 0.3}] [dict get $above_b w]
    rail_pin nd 9 nd [expr {$edge - 0.3}] [dict get $above_d nd]
    rail_pin a 10 a [expr {$edge - 0.3}] $a_y
    land vss $vss_y [expr {$edge - 0.3}] 1.0
    land vdd $vdd_y [expr {$edge - 0.3}] 1.0
    draw_rails
    finish kelf_dda
}
