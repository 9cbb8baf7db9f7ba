source layout/common.tcl
source layout/bias.tcl
kelf::folder kelf_bias
drc off

if {[catch {
    kelf::draw_bias
    kelf::write_gds kelf_bias
} problem]} {
    puts stderr "layout: $problem\n$::errorInfo"
    exit 1
}
quit -noprompt
