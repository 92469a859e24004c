# Gate precharge at wake-up, tried and dropped

The pair's gates hang on 8 pF coupling capacitors and reach VG through 1 Mohm, so any error
in their bias after a power-down decays with 8 to 16 us. A precharge was tried first: a
pair of transmission gates joined GP and GN to VG while asleep and for about 3 us after EN
rose (a second RC delay in `bias_mirror`, and GP and GN brought out of `vga_core`).

It held the gates' common mode well, but it cannot tell common mode from signal. The gates
take the input through the coupling capacitors, so releasing them under a tone stores the
tone's value at that instant as a differential offset, up to the whole input swing, which
then decays with the same 8 to 16 us. At code 4 that offset adds to a 0.4 Vppd output. The
wake-up also read slower: 5 us at slow_cold against 3 us without the precharge (wakeup
bench, code 0 and 4, schematic), because the precharge holds the gain off until its release.

It was removed, with the two ports on `vga_core`. The gates keep their bias across a power-
down on their own instead, because VG is held and nothing that leaks hard is left on it
(`doc/notes/held-node-leakage.md`).
