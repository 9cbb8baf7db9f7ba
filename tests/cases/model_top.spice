* kelf with its wire loads, for the tests of the model's capacitance reader
.subckt kelf vdd vss in out trim4 trim3 trim2 trim1 trim0
xcore vdd vss in out vref nbias w w trim4 trim3 trim2 trim1 trim0 kelf_core
cwire_nbias nbias vss 20f
cwire_vref vref vss 30f
.ends kelf
