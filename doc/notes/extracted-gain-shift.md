# Gain 0.15 to 0.25 dB low with the core extracted

The first run with `vga_core` extracted from its layout read every code 0.15 to 0.25 dB below
the schematic, and code 4 fell to 11.01 dB at ss_hot_bcs, so `function` counted 4 codes there.
The extraction holds capacitance only, so the shift comes from the devices as drawn (their
junction areas and perimeters replace the schematic's estimates), which the gm servo's master,
still a schematic, does not see.

Fix: the gain was fitted again on the extracted core, with the load segments at 28.25 um and
half a unit more in group 4 (22 units). Code 4 reads 11.20 to 12.67 dB over the seven corners.
