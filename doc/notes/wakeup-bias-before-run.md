# Loops released before the bias had returned

RUN released every loop about 0.7 us after EN at tt. The bias lines take longer than that.
The load reference VBPT carries some 30 pF of load gates and is pulled down from VDD only by
MLC's 16 uA, so it settled about 2 us after EN, and VBN's filter about 1.5 us. At RUN the
feed into MD was still a fraction of its current while MS, with VG held, drew all of its
own. MD and VG fell together: VG went from 0.61 to 0.37 V at tt, code 4 (wakeup bench with
the drain switch and hold capacitor of the first repair, node record at 10 ns), and the
pair's gates took the dip in through 1 Mohm. This is W3 of the review: the rejoin of MS's
drain moved charge, but most of the collapse came from a bias that was not yet there.

Fix: RUN comes about 1.3 us after EN at tt (rhigh 34 um in the delay, 0.86 to 1.95 us over
the corners), after VBN, VBP and VBT have settled. The drain loop no longer waits for RUN at
all (`wakeup-held-vg.md`), and the pair's gates rejoin VG only at JOIN, about 1.1 us after
RUN, once the loops that RUN released have settled again.
