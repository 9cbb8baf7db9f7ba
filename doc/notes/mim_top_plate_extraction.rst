MIM top plates in extraction
============================

Every MIM unit is drawn with its capm contact as a central strip (the
generator's ccov 20) instead of the generator's default, which contacts the
whole plate and covers it with metal4.

Magic's sky130A technology keeps capm on a plane of its own, outside the order
of the metal planes, so its extraction counts the metal4 top-plate
contact over the MIM's own metal3 bottom plate at 84 aF/um², plus the
side overlap, although capm lies between them at the top plate's potential
and shields them in silicon. The kit's MIM model already holds the whole
plate-to-plate capacitance, so this term is counted twice.

With the default contact, ``signoff extract`` on each block alone (configuration
of kind analog listing the block, schematic without its wire loads, Magic's nominal values)
gave:

+-------------------------------+--------------------+--------------+
| Between                       | Full contact       | ccov 20      |
+===============================+====================+==============+
| kelf_carray out and vss       | 187.3 fF           | 91.2 fF      |
+-------------------------------+--------------------+--------------+
| kelf_carray out and plate4    | 79.1 fF            | 37.6 fF      |
+-------------------------------+--------------------+--------------+
| kelf_c1 plate and vss         | 257.0 fF           | 80.5 fF      |
+-------------------------------+--------------------+--------------+

These were taken with the first routing of the C array's plate lines, and the
ccov 20 column is the same layout with only the contact changed. Against the
strip, the full contact adds about 3% to C1, to the fixed part of C and to every
switched unit in every extracted run. What remains with the strip is mostly the strip's own side
overlap and real wiring. The narrower contact leaves the model's series
resistance as it was, and a few ohms more in the capm plate are negligible
against the MIM's reactance at 2.5 MHz.
