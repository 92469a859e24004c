# Gain 0.15 to 0.25 dB low with the core extracted

The first run with `vga_core` extracted from its layout read every code 0.15 to 0.25 dB below
the schematic, and code 4 fell to 11.01 dB at ss_hot_bcs, so `function` counted 4 codes there.
The extraction holds capacitance only, and at 1 MHz that capacitance hardly loads the array,
so the likely cause is the devices as drawn (the extracted netlist gives each its own junction
areas and perimeters) against the gm servo's master, which is still a schematic. We did not
separate the two effects.

Fix: the gain was fitted again on the extracted core, with the load segments at 28.25 um and
half a unit more in group 4 (22 units). Code 4 reads 11.20 to 12.67 dB over the seven corners.
