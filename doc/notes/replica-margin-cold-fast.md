# Replica loop margin at the cold fast crossing

The first run at the crossings (`doc/crossings.md`) gave pm_replica 49.2 degrees at ff, -40 C,
1.32 V with wcs passives, code 0, under the 50 degrees of the row. Cold fast devices give the
replica loop its highest gain, and with the 10u/8u mirror the OTA's mirror pole sits near
1 MHz.

Fix: VCTRL's capacitor went from 14 to 20 pF. The crossing is now a corner of the sign-off run,
where pm_replica reads 57.9 degrees with the core extracted.
