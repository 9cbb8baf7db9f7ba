Shared rails between facing rows
================================

The first drawing of kelf_ota dropped the drains of the input pair and of the
mirror onto one z rail and one mirror rail between the two rows, the pair from
below and the mirror from above. ``signoff run`` with a configuration of kind
analog listing kelf_ota alone (``--only drc,lvs``) failed LVS with "the port z
also has 1 nfet_01v8_lvt source/drain, 1 pfet_01v8 gate" and the mirror net
unmatched, and DRC found metal2 spacing errors next to the rails.

With two shared rails, a pair drain on its way up to the upper rail and a
mirror drain on its way down to the lower one both cross the space between the
rails. Where a pair column and a mirror column fell within a stub's width of
each other, the two stubs touched and joined z to the mirror node.

Each row now has rails of its own, and the rails of one net are tied on metal2
beside the rows, which gives a clean match. Two rows may still share a rail
when it is the only net they share, as the DDA's mirror gates and input pair
drains share m. Stubs of one net that land within 0.6 um of each other on a
shared rail are joined on metal2 under a single via, because two vias there
broke the via2 spacing.
