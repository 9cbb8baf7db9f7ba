source layout/common.tcl
source layout/r1.tcl
source layout/c1.tcl
source layout/carray.tcl
source layout/dac.tcl
source layout/ota.tcl
source layout/dda.tcl
source layout/enable.tcl
kelf::folder kelf_core
drc off

# a cell placed with the given orientation and its bounding box's lower left corner at x y
proc kelf::put {def name orientation x y} {
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent 0 0
    identify $name
    select clear
    lassign [bounds $name] left bottom
    remove $name
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent [ongrid [expr {$x - $left}]]um [ongrid [expr {$y - $bottom}]]um
    identify $name
    select clear
    return [bounds $name]
}

proc kelf::middle {instance name} {
    return [centre [pin $instance $name]]
}

# a pin's own metal2 carried straight out to x or y, where it climbs to metal4
proc kelf::out_x {instance name x {climb 1}} {
    lassign [middle $instance $name] px py
    wire metal2 0.6 $px $py $x $py
    if {$climb} {
        climb $x $py
    }
    return [list $x $py]
}

proc kelf::out_y {instance name y {climb 1}} {
    lassign [middle $instance $name] px py
    wire metal2 0.6 $px $py $px $y
    if {$climb} {
        climb $px $y
    }
    return [list $px $y]
}

proc kelf::climb {x y} {
    via via2 $x $y
    via via3 $x $y
}

# vertical lines on metal4, horizontal tracks on metal3
proc kelf::riser {x y1 y2} {
    wire metal4 0.4 $x $y1 $x $y2
}

proc kelf::track {y x1 x2} {
    wire metal3 0.5 $x1 $y $x2 $y
}

proc kelf::tap {x y} {
    via via3 $x $y
}

if {[catch {
    kelf::draw_carray
    kelf::draw_c1
    kelf::draw_r1
    kelf::draw_dac
    kelf::draw_ota
    kelf::draw_dda
    kelf::draw_enable
    kelf::draw_hold
    kelf::start kelf_core

    # floor plan: DAC, OTA and DDA in the lower row, a channel of tracks, then the C array,
    # R1 and C1. The trim lines stay over the DAC and under the left of the C array, while
    # out, z and w run right of them.
    set margin 12.0
    set gap 12.0
    lassign [kelf::put kelf_dac dac 0 $margin 0] - - dac_right dac_top
    lassign [kelf::put kelf_ota ota 0 [expr {$dac_right + $gap}] 0] ota_left - ota_right
    lassign [kelf::put kelf_dda dda 0 [expr {$ota_right + $gap}] 0] dda_left - dda_right dda_top
    lassign [kelf::put kelf_enable enable 0 [expr {$dda_right + 5.0}] 0] - - - enable_height
    kelf::remove enable
    lassign [kelf::put kelf_enable enable 0 [expr {$dda_right + 5.0}] [expr {$dda_top - $enable_height}]] \
        enable_left - enable_right
    set pitch 1.3
    set channel [expr {$dda_top + 2.8}]
    foreach net {vss enb vdd nbias vref in ena fb w out z trim4 trim3 trim2 trim1 trim0} {
        set y($net) $channel
        set channel [expr {$channel + $pitch}]
    }
    set upper [expr {$channel + 1.2}]
    lassign [kelf::put kelf_carray carray h $margin $upper] - - carray_right
    set out_pin [kelf::middle carray out]
    lassign [kelf::put kelf_r1 r1 h [expr {$carray_right + 4.0}] 0] - - r1_right
    lassign [kelf::pin r1 out] - - - r1_pin_top
    kelf::remove r1
    lassign [kelf::put kelf_r1 r1 h [expr {$carray_right + 4.0}] \
        [expr {[lindex $out_pin 1] + 0.3 - $r1_pin_top}]] r1_left r1_bottom r1_right
    lassign [kelf::put kelf_c1 c1 0 [expr {$r1_right + 7.4}] [expr {$upper + 4.0}]] c1_left - c1_right
    set right [expr {max($c1_right, $enable_right + 5.5) + 2.0}]

    # supplies: a vss rail under the lower row, vdd and vss tracks in the channel, joined at the left
    set rail -3.5
    kelf::wire metal3 1.0 1.0 $rail [expr {$dda_left - 1.5}] $rail
    foreach block {dac ota dda} {
        lassign [kelf::middle $block vss] x py
        kelf::out_x $block vss [expr {$x - 1.5}] 0
        kelf::wire metal2 0.6 [expr {$x - 1.5}] $py [expr {$x - 1.5}] $rail
        kelf::via via2 [expr {$x - 1.5}] $rail
    }
    kelf::riser 6.0 $rail $y(vss)
    kelf::tap 6.0 $rail
    kelf::tap 6.0 $y(vss)
    set x_vdd 9.0
    lassign [kelf::out_x dac vdd $x_vdd] - dac_vdd
    lassign [kelf::out_x carray vdd $x_vdd] - carray_vdd
    kelf::riser $x_vdd $dac_vdd $carray_vdd
    kelf::tap $x_vdd $y(vdd)
    foreach {block x_riser} [list ota [expr {$ota_left - 6.0}] dda [expr {$dda_left - 4.0}]] {
        lassign [kelf::out_x $block vdd $x_riser] - py
        kelf::riser $x_riser $py $y(vdd)
        kelf::tap $x_riser $y(vdd)
    }
    lassign [kelf::out_x carray vss [expr {$carray_right + 3.2}]] x_carray py
    kelf::riser $x_carray $py $y(vss)
    kelf::tap $x_carray $y(vss)
    lassign [kelf::out_y r1 vss [expr {$r1_bottom - 2.0}]] x_r1 py
    kelf::riser $x_r1 $py $y(vss)
    kelf::tap $x_r1 $y(vss)
    lassign [kelf::out_y c1 vss [expr {$upper + 2.0}]] x_c1 py
    kelf::riser $x_c1 $py $y(vss)
    kelf::tap $x_c1 $y(vss)
    kelf::track $y(vss) 1.0 $x_c1

    # the enable cell's supplies: vss along the rail under the DDA and up its right side, vdd up to its track
    lassign [kelf::middle enable vss] x_enable_vss py
    kelf::wire metal3 1.0 [expr {$dda_left - 1.5}] $rail $x_enable_vss $rail
    kelf::wire metal3 0.5 $x_enable_vss $rail $x_enable_vss $py
    set x_enable_vdd [expr {$enable_right + 1.5}]
    lassign [kelf::out_x enable vdd $x_enable_vdd] - py
    kelf::riser $x_enable_vdd $py $y(vdd)
    kelf::tap $x_enable_vdd $y(vdd)
    kelf::track $y(vdd) 1.0 $x_enable_vdd

    # bias
    lassign [kelf::out_x dac nbias 7.5] - py
    kelf::riser 7.5 $py $y(nbias)
    kelf::tap 7.5 $y(nbias)
    set x_nbias [expr {$dda_left - 2.5}]
    lassign [kelf::out_x dda nbias $x_nbias] - py
    kelf::riser $x_nbias $py $y(nbias)
    kelf::tap $x_nbias $y(nbias)
    kelf::track $y(nbias) 1.0 $x_nbias

    # tail between the DAC and the OTA, on metal2 in the gap
    set x_tail [expr {$dac_right + 4.0}]
    lassign [kelf::out_x dac tail $x_tail 0] - dac_tail
    lassign [kelf::out_x ota tail $x_tail 0] - ota_tail
    kelf::wire metal2 0.6 $x_tail $dac_tail $x_tail $ota_tail

    # reference and input: OTA v+ and the DDA's inputs, out to the left edge
    set x_vref [expr {$ota_left - 4.5}]
    lassign [kelf::out_x ota vp $x_vref] - py
    kelf::riser $x_vref $py $y(vref)
    kelf::tap $x_vref $y(vref)
    foreach {net pin offset} {z z 10.0 in v 8.5 fb fb 7.0 vref vref 5.5} {
        set x_dda($net) [expr {$dda_left - $offset}]
        lassign [kelf::out_x dda $pin $x_dda($net)] - py_dda($net)
    }
    foreach net {in fb vref} {
        kelf::riser $x_dda($net) $py_dda($net) $y($net)
        kelf::tap $x_dda($net) $y($net)
    }
    kelf::track $y(vref) 1.0 $x_dda(vref)
    kelf::track $y(in) 1.0 $x_dda(in)

    # z: OTA output, DDA input and C1
    lassign [kelf::out_x ota z $x_dda(z)] - py
    kelf::riser $x_dda(z) $py $y(z)
    kelf::tap $x_dda(z) $y(z)
    set x_z [expr {$c1_left - 3.0}]
    lassign [kelf::out_x c1 z $x_z] - py
    kelf::riser $x_z $py $y(z)
    kelf::tap $x_z $y(z)
    kelf::track $y(z) $x_dda(z) $x_z

    # out: C array and R1 beside each other, down the gap between them and over to the OTA's v-
    set x_out [expr {$carray_right + 2.0}]
    lassign $out_pin - out_y
    lassign [kelf::middle r1 out] r1_out_x
    kelf::wire metal2 0.6 [lindex $out_pin 0] $out_y $r1_out_x $out_y
    kelf::climb $x_out $out_y
    kelf::riser $x_out $out_y $y(out)
    kelf::tap $x_out $y(out)
    set x_vn [expr {$ota_left - 3.0}]
    lassign [kelf::out_x ota vn $x_vn] - py
    kelf::riser $x_vn $py $y(out)
    kelf::tap $x_vn $y(out)
    kelf::track $y(out) $x_vn $x_out

    # out's hold beside its riser above the channel, enb up from its track, vss across to R1's riser
    lassign [kelf::put kelf_hold hold 0 [expr {$x_out + 1.0}] [expr {$upper + 1.0}]] - - hold_right
    lassign [kelf::middle hold out] px py
    kelf::wire metal2 0.6 $px $py $x_out $py
    kelf::climb $x_out $py
    set x_enb [expr {$hold_right + 1.0}]
    lassign [kelf::out_x hold enb $x_enb] - py
    kelf::riser $x_enb $py $y(enb)
    kelf::tap $x_enb $y(enb)
    kelf::out_x hold vss $x_r1
    set x_enable_enb [expr {$enable_right + 4.5}]
    lassign [kelf::out_x enable enb $x_enable_enb] - py
    kelf::riser $x_enable_enb $py $y(enb)
    kelf::tap $x_enable_enb $y(enb)
    kelf::track $y(enb) $x_enb $x_enable_enb

    # ena from the left edge to the enable cell
    set x_ena [expr {$enable_right + 2.5}]
    lassign [kelf::out_x enable ena $x_ena] - py
    kelf::riser $x_ena $py $y(ena)
    kelf::tap $x_ena $y(ena)
    kelf::track $y(ena) 1.0 $x_ena

    # nd on metal2 and a on metal3, so that they may cross
    foreach net {nd a} layer {metal2 metal3} x [list [expr {$dda_right + 1.0}] [expr {$dda_right + 2.0}]] {
        lassign [kelf::middle dda $net] from_x from_y
        lassign [kelf::middle enable $net] to_x to_y
        kelf::wire $layer 0.5 $from_x $from_y $x $from_y
        kelf::wire $layer 0.5 $x $from_y $x $to_y
        kelf::wire $layer 0.5 $x $to_y $to_x $to_y
    }

    # w: the DDA's output up its right side, R1 from above, and fb beside it to the right edge
    set x_w [expr {$dda_right + 3.0}]
    lassign [kelf::out_x dda w $x_w] - py
    kelf::riser $x_w $py $y(w)
    kelf::tap $x_w $y(w)
    lassign [kelf::out_y r1 w [expr {$out_y + 2.0}]] x_r1w py
    kelf::riser $x_r1w $py $y(w)
    kelf::tap $x_r1w $y(w)
    kelf::track $y(w) $x_r1w $right
    kelf::track $y(fb) $x_dda(fb) $right

    # trim lines: DAC pins below the array, up over it, then along the channel to the C array's pins
    foreach net {trim4 trim3 trim2 trim1 trim0} {
        lassign [kelf::out_y dac $net -1.8] x_dac
        kelf::riser $x_dac -1.8 $y($net)
        kelf::tap $x_dac $y($net)
        lassign [kelf::out_y carray $net $y($net) 0] x_carray
        kelf::via via2 $x_carray $y($net)
        kelf::track $y($net) $x_dac $x_carray
    }

    # ports, numbered in the schematic's order
    set port 0.6
    kelf::terminal vdd metal3 1 1.0 [expr {$y(vdd) - 0.25}] [expr {1.0 + $port}] [expr {$y(vdd) + 0.25}]
    kelf::terminal vss metal3 2 1.0 [expr {$rail - 0.5}] [expr {1.0 + $port}] [expr {$rail + 0.5}]
    kelf::terminal in metal3 3 1.0 [expr {$y(in) - 0.25}] [expr {1.0 + $port}] [expr {$y(in) + 0.25}]
    lassign [kelf::bounds carray] - - - top
    lassign [kelf::pin r1 out] x1 y1 x2
    kelf::terminal out metal2 4 $x1 $y1 $x2 $top
    kelf::terminal ena metal3 5 1.0 [expr {$y(ena) - 0.25}] [expr {1.0 + $port}] [expr {$y(ena) + 0.25}]
    kelf::terminal vref metal3 6 1.0 [expr {$y(vref) - 0.25}] [expr {1.0 + $port}] [expr {$y(vref) + 0.25}]
    kelf::terminal nbias metal3 7 1.0 [expr {$y(nbias) - 0.25}] [expr {1.0 + $port}] [expr {$y(nbias) + 0.25}]
    kelf::terminal w metal3 8 [expr {$right - $port}] [expr {$y(w) - 0.25}] $right [expr {$y(w) + 0.25}]
    kelf::terminal fb metal3 9 [expr {$right - $port}] [expr {$y(fb) - 0.25}] $right [expr {$y(fb) + 0.25}]
    set index 10
    foreach net {trim4 trim3 trim2 trim1 trim0} {
        lassign [kelf::middle dac $net] px
        kelf::terminal $net metal2 $index [expr {$px - 0.3}] -1.8 [expr {$px + 0.3}] -1.2
        incr index
    }
    kelf::finish kelf_core
    kelf::write_gds kelf_core
} problem]} {
    puts stderr "layout: $problem\n$::errorInfo"
    exit 1
}
quit -noprompt
