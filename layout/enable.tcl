proc kelf::draw_enable {} {
    set core [netlist spice/kelf_core.spice kelf_core]
    set dda [netlist spice/kelf_dda.spice kelf_dda]
    foreach {name nodes} {xen {enb ena vdd vdd} xenn {enb ena vss vss}} {
        expect $core $name $nodes
    }
    foreach {name nodes} {xca {a ena vdd vdd} xcn {nd enb vss vss}} {
        expect $dda $name $nodes
    }
    set devices [dict merge [dict filter $core key xen*] [dict filter $dda key xca xcn]]

    # the core's inverter and the DDA's two clamps: nfets below, pfets above
    start kelf_enable
    set plans [dict create \
        inverter_n [row_plan $devices {i xenn} 0.42 1 top] \
        sink [row_plan $devices {c xcn} 0.42 1 top] \
        inverter_p [row_plan $devices {i xen} 1.0 1 bottom] \
        clamp [row_plan $devices {c xca} 0.42 1 bottom]]
    dict for {name plan} $plans {
        lassign [ring_of [lindex $plan 0]] a b c d
        set width($name) [expr {$c - $a}]
        set height($name) [expr {$d - $b}]
    }
    set left 1.5
    set gap 2.0

    lassign [stack 0.0 {vss}] below bottom_n
    set top_n [expr {$bottom_n + max($height(inverter_n), $height(sink))}]
    lassign [stack $top_n {nd enb ena a}] middle bottom_p
    set top_p [expr {$bottom_p + max($height(inverter_p), $height(clamp))}]
    lassign [stack $top_p {vdd}] above -

    set second [expr {$left + max($width(inverter_n), $width(inverter_p)) + $gap}]
    put_row [dict get $plans inverter_n] inverter_n $left $bottom_n [dict create i {gate ena drain enb}] \
        vss vss [dict merge $below [pick $middle {enb enb}]] [pick $middle {ena ena}]
    put_row [dict get $plans sink] sink $second $bottom_n [dict create c {gate enb drain nd}] \
        vss vss [dict merge $below [pick $middle {nd nd}]] [pick $middle {enb enb}]
    put_row [dict get $plans inverter_p] inverter_p $left $bottom_p [dict create i {gate ena drain enb}] \
        vdd vdd [dict merge $above [pick $middle {enb enb}]] [pick $middle {ena ena}]
    put_row [dict get $plans clamp] clamp $second $bottom_p [dict create c {gate ena drain a}] \
        vdd vdd [dict merge $above [pick $middle {a a}]] [pick $middle {ena ena}]

    # the DDA's nodes enter on the left, the core's nets leave on the right
    set edge [expr {$second + max($width(sink), $width(clamp)) + 1.0}]
    rail_pin vss 1 vss 0.3 [dict get $below vss]
    rail_pin nd 2 nd 0.3 [dict get $middle nd]
    rail_pin a 3 a 0.3 [dict get $middle a]
    rail_pin enb 4 enb [expr {$edge - 0.3}] [dict get $middle enb]
    rail_pin ena 5 ena [expr {$edge - 0.3}] [dict get $middle ena]
    rail_pin vdd 6 vdd [expr {$edge - 0.3}] [dict get $above vdd]
    draw_rails
    finish kelf_enable
}

# out's hold, drawn beside out's riser above the channel so that out gains no route
proc kelf::draw_hold {} {
    set devices [netlist spice/kelf_core.spice kelf_core]
    expect $devices xhold {out enb vss vss}
    start kelf_hold
    set plan [row_plan $devices {h xhold} 0.42 1 top]
    lassign [ring_of [lindex $plan 0]] a b c d
    set left 1.5
    lassign [stack 0.0 {vss}] below bottom
    lassign [stack [expr {$bottom + $d - $b}] {out enb}] above -
    put_row $plan hold $left $bottom [dict create h {gate enb drain out}] vss vss \
        [dict merge $below [pick $above {out out}]] [pick $above {enb enb}]
    set edge [expr {$left + $c - $a + 1.0}]
    rail_pin out 1 out 0.3 [dict get $above out]
    rail_pin enb 2 enb [expr {$edge - 0.3}] [dict get $above enb]
    rail_pin vss 3 vss [expr {$edge - 0.3}] [dict get $below vss]
    draw_rails
    finish kelf_hold
}
