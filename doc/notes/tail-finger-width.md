# Tail current 17 % high from the finger width

The tails were drawn with 10 um fingers against a 6.4 um unit diode. At tt they carried
294 uA instead of 250 uA, the PMOS loads could not match them, and the output common
mode sat at 0.59 V with the CMFB at the end of its range.

Fix: every NMOS mirror device uses the unit finger (tails w=160u ng=25). The tail now
carries 254 uA at tt.
