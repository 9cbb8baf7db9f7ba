Poly resistors lost in a second GDS write
=========================================

The first whole core matched nothing of its poly resistors: R1, Rs and the
DDA's nulling resistor extracted as res_generic_po, while each block alone had
matched. The layout script wrote one GDS for each block and then the core's,
all in one Magic session. Only the first GDS that Magic writes in a session
carries the rpm layer (86/20) of a res_high_po. In every later one the layer is
missing, so the extraction reads plain n+ poly. A core holding only R1, written
first and then again under another name, showed the same thing: the first
matched and the second did not.

The script now saves each block's .mag and writes one GDS, the core's, at the
end of the session. The core then matched its schematic with the estimated wire
loads removed (`signoff run` on a scratch configuration with `--only lvs`).
