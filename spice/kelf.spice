* kelf: bias, mid-rail reference and core
* the leaf cells kelf_bias, kelf_ref and kelf_core are included beside this file by the bench runner or by signoff

.subckt kelf vdd vss in out ena trim4 trim3 trim2 trim1 trim0
xbias vdd vss ena nbias pbias kelf_bias
xref vdd vss ena nbias vref vref kelf_ref
xcore vdd vss in out ena vref nbias w w trim4 trim3 trim2 trim1 trim0 kelf_core

* wire loads
cwire_nbias nbias vss 20f
cwire_vref vref vss 30f
cwire_ena ena vss 30f
.ends kelf
