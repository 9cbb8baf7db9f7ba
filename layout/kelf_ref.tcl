source layout/common.tcl
source layout/ref.tcl
kelf::folder kelf_ref
drc off

if {[catch {
    kelf::draw_ref
    kelf::write_gds kelf_ref
} problem]} {
    puts stderr "layout: $problem\n$::errorInfo"
    exit 1
}
quit -noprompt
