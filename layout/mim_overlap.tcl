source layout/common.tcl
set kelf::out [file join $kelf::root build mim_overlap]
file delete -force $kelf::out
file mkdir $kelf::out
cd $kelf::out
drc off

# Each MIM size of the core alone in a cell of its own, extracted as the core is. With no wiring
# beside it, all the capacitance that Magic reports between its plates is the metal4 contact over
# its own bottom plate, which the kit's model already holds.
if {[catch {
    set sizes {}
    foreach {path cell} {spice/kelf_carray.spice kelf_carray spice/kelf_c1.spice kelf_c1} {
        set devices [kelf::netlist $path $cell]
        foreach name [dict keys $devices] {
            if {[string match *cap_mim* [dict get $devices $name model]]} {
                lappend sizes [kelf::size $devices $name w]/[kelf::size $devices $name l]
            }
        }
    }
    foreach size [lsort -unique $sizes] {
        lassign [split $size /] width length
        set cell [string map {. p} "mim_${width}_${length}"]
        set def [kelf::device sky130_fd_pr__cap_mim_m3_1 [list w $width l $length ccov 20]]
        kelf::start $cell
        kelf::place $def unit 0 0
        lassign [kelf::extent [kelf::shapes $def metal3]] x1 y1
        lassign [kelf::centre [kelf::extent [kelf::shapes $def mimcapcontact]]] cx cy
        kelf::terminal top metal4 1 [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
        kelf::terminal bottom metal3 2 $x1 $y1 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
        kelf::finish $cell
        load $cell
        select top cell
        expand
        extract do local
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice cthresh 0
        extract no resistance
        extract all
        ext2spice -o $cell.spice
        puts "mim $width $length $cell.spice"
    }
} problem]} {
    puts stderr "mim overlap: $problem\n$::errorInfo"
    exit 1
}
quit -noprompt
