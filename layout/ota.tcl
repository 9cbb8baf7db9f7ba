proc kelf::draw_ota {} {
    set devices [netlist spice/kelf_ota.spice kelf_ota]
    set plus [expect $devices xinp* {mirror vp tail vss}]
    set minus [expect $devices xinn* {z vn tail vss}]
    set diode [expect $devices xmird* {mirror mirror vdd vdd}]
    set output [expect $devices xmiro* {z mirror vdd vdd}]
    covered $devices {xinp* xinn* xmird* xmiro*}
    start kelf_ota

    # input pair below, mirror above
    lassign [row_plan $devices [dict create plus $plus minus $minus] 10.0 0 bottom] pair pair_order
    lassign [row_plan $devices [dict create diode $diode output $output] 12.0 0 top] mirror mirror_order
    lassign [ring_of $pair] pa pb pc pd
    lassign [ring_of $mirror] ma mb mc md

    # each row has rails of its own, since drops from both rows onto two shared rails would cross
    set left 2.0
    set low [dict create vss 0.5 vn 1.75 vp 2.75]
    set pair_bottom 3.5
    lassign [stack [expr {$pair_bottom + $pd - $pb}] {tail mirror z}] pair_rails -
    lassign [stack [expr {[dict get $pair_rails z] + 0.25}] {z mirror vdd}] mirror_rails mirror_bottom
    dict set pair_rails vss [dict get $low vss]
    set mirror_left [expr {$left + (($pc - $pa) - ($mc - $ma)) / 2.0}]
    set gate_rail [expr {$mirror_bottom + $md - $mb + 0.75}]

    set nets [dict create plus {gate vp drain mirror} minus {gate vn drain z}]
    put_row [list $pair $pair_order] pair $left $pair_bottom $nets tail vss $pair_rails $low
    set nets [dict create diode {gate mirror drain mirror} output {gate mirror drain z}]
    put_row [list $mirror $mirror_order] mirror $mirror_left $mirror_bottom $nets vdd vdd \
        $mirror_rails [dict create mirror $gate_rail]

    # z and mirror tied beside the rows
    set right [expr {$left + max($pc - $pa, $mirror_left - $left + $mc - $ma)}]
    tie z [expr {$right + 1.0}] [dict get $pair_rails z] [dict get $mirror_rails z]
    tie mirror [expr {$right + 1.8}] [dict get $pair_rails mirror] [dict get $mirror_rails mirror] $gate_rail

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
