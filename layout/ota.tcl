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

    # each row has rails of its own, so that no drop from one row crosses a drop from the other
    set left 2.0
    set pair_bottom 3.5
    set pair_top [expr {$pair_bottom + $pd - $pb}]
    set low [dict create vss 0.5 vn 1.75 vp 2.75]
    set pair_rails [dict create tail [expr {$pair_top + 0.75}] mirror [expr {$pair_top + 1.75}] \
        z [expr {$pair_top + 2.75}] vss 0.5]
    set mirror_rails [dict create z [expr {$pair_top + 3.75}] mirror [expr {$pair_top + 4.75}] \
        vdd [expr {$pair_top + 5.75}]]
    set mirror_bottom [expr {$pair_top + 6.5}]
    set mirror_left [expr {$left + (($pc - $pa) - ($mc - $ma)) / 2.0}]
    set mirror_top [expr {$mirror_bottom + $md - $mb}]
    set gate_rail [expr {$mirror_top + 0.75}]

    set nets [dict create plus {gate vp drain mirror} minus {gate vn drain z}]
    row $pair pair [expr {$left - $pa}] [expr {$pair_bottom - $pb}] $pair_order $nets tail vss $pair_rails $low
    set nets [dict create diode {gate mirror drain mirror} output {gate mirror drain z}]
    row $mirror mirror [expr {$mirror_left - $ma}] [expr {$mirror_bottom - $mb}] $mirror_order $nets vdd vdd \
        $mirror_rails [dict create mirror $gate_rail]

    # z and mirror tied beside the rows
    set right [expr {$left + max($pc - $pa, $mirror_left - $left + $mc - $ma)}]
    tie z [expr {$right + 1.0}] [dict get $pair_rails z] [dict get $mirror_rails z]
    tie mirror [expr {$right + 1.8}] [dict get $pair_rails mirror] [dict get $mirror_rails mirror]
    tie mirror [expr {$right + 1.8}] [dict get $mirror_rails mirror] $gate_rail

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
