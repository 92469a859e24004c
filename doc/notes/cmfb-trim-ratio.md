# Output common mode 14 mV high after the trim loads were lengthened

Taking the trim loads from L = 0.5 um to 0.75 um at the same W/L left the CMFB diodes at
0.5 um, so the trims delivered less current than the diodes' ratio promised. With the trim
share also 6 % over what the fixed loads leave, the output common mode read 12.5 mV high at tt
and 18.8 mV at fast_hot, code 4 (operating-point probe and `startup`, schematic).

Fix: the CMFB diodes at the trims' L, and 8 um wide, so the trims carry exactly the three
sixteenths of the tail current that the fixed loads leave. The error is -5.3 to 7.7 mV over
the seven corners.
