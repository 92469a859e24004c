# MIM.e from Magic on its own GDS read back

Magic's full rules find no error in the core as layout/vga_core.tcl draws it, but 8 MIM.e
boxes ("MiM cap spacing to unrelated metal6 < 0.6um") when the written GDS is read back with
`gds read`: four about the edges of each cap's TopMetal1 contact strip, the 40 % of CP and
CN that `ccov 40` covers. The kit's KLayout decks pass that GDS.

The cause: read back, the strip is plain TopMetal1 rather than the generator's plate contact,
so Magic takes it for metal unrelated to the MIM under it. Nothing in the drawing changes.

Fix: the magic_drc bench runs the layout script in a Magic run of its own and counts the
rules on the cells it draws, not on the GDS read back.
