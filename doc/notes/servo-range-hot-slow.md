# gm servo at its OTA's floor at the hot slow crossing

At ss, 125 C, 1.08 V with bcs passives the tails need their largest current, and MX needed so
much gate drive that the servo OTA's output VCX sat at 0.48 V, at the floor its input pair
allows. The servo kept 3.7 dB of DC loop gain, gm of M1 times a segment fell to 49 against 55
to 63 at the other corners, and code 4 read 11.05 dB against its 11 dB limit (first crossing
run, schematic).

Fix: MX doubled to 192 um, which lifts VCX by about 0.1 V. The loop gain there is 19.7 dB, and
code 4 reads 11.20 dB with the core extracted. The crossing is a corner of the sign-off run.
