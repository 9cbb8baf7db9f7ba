file delete -force build/layout
file mkdir build/layout
source layout/common.tcl
source layout/r1.tcl
source layout/c1.tcl
source layout/carray.tcl
source layout/dac.tcl
source layout/ota.tcl
source layout/dda.tcl
cd $kelf::out
drc off

if {[catch {
    kelf::draw_carray
    kelf::draw_c1
    kelf::draw_r1
    kelf::draw_dac
    kelf::draw_ota
    kelf::draw_dda
    kelf::start kelf_core

    # C array at the origin, R1 left of its out pin, C1 left of R1
    kelf::place kelf_carray carray 0 0
    set out [kelf::pin carray out]
    kelf::place kelf_r1 r1 0 0
    lassign [kelf::bounds r1] - - r1_right -
    lassign [kelf::pin r1 out] - - - r1_pin_top
    kelf::remove r1
    set r1_y [expr {[lindex $out 1] - 1.0 - $r1_pin_top}]
    kelf::place kelf_r1 r1 [expr {-4.0 - $r1_right}] $r1_y
    lassign [kelf::bounds r1] r1_left - - -
    kelf::place kelf_c1 c1 0 0
    lassign [kelf::bounds c1] - c1_bottom c1_right -
    kelf::remove c1
    kelf::place kelf_c1 c1 [expr {$r1_left - 6.0 - $c1_right}] [expr {-$c1_bottom}]

    # out from R1 to the C array on metal2
    lassign [kelf::centre [kelf::pin r1 out]] x1 y1
    lassign [kelf::centre $out] x2 y2
    kelf::wire metal2 0.6 $x1 $y1 $x1 $y2
    kelf::wire metal2 0.6 $x1 $y2 $x2 $y2

    # vss trunk under the blocks
    set trunk_y -3.0
    foreach block {carray r1 c1} {
        lassign [kelf::centre [kelf::pin $block vss]] x y
        kelf::wire metal2 0.6 $x $y $x $trunk_y
        lappend trunk $x
    }
    kelf::wire metal2 0.6 [tcl::mathfunc::min {*}$trunk] $trunk_y [tcl::mathfunc::max {*}$trunk] $trunk_y

    # DAC, OTA and DDA in a row below the trunk, not wired yet
    set x 0.0
    foreach block {dac ota dda} {
        kelf::place kelf_$block $block 0 0
        lassign [kelf::bounds $block] - bottom right top
        kelf::remove $block
        kelf::place kelf_$block $block $x [expr {$trunk_y - 6.0 - $top}]
        set x [expr {$x + $right + 6.0}]
    }

    # the core's ports that these blocks carry, numbered in the schematic's order
    foreach {name index block} {
        vdd 1 carray vss 2 carray out 4 carray w 7 r1
        trim4 9 carray trim3 10 carray trim2 11 carray trim1 12 carray trim0 13 carray
    } {
        kelf::terminal $name metal2 $index {*}[kelf::pin $block $name]
    }
    kelf::finish kelf_core
} problem]} {
    puts stderr "layout: $problem\n$::errorInfo"
    exit 1
}
quit -noprompt
