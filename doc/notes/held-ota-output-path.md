# A held OTA still drove its output

servo_ota and replica_ota held their outputs by opening the tail and pulling the mirror
node MIR to VDD while RUN was low. Once the bias returned, the input devices were on (the
gm servo's NA and Q sit near 1.1 V then) and joined OUT to MIR through the tail node, with
nothing to stop current from MIR. VCX rose from 0.707 to 0.824 V in the 2 us before RUN at
tt, so VBT came back at 0.203 V instead of 0.281 V, and the tails, the load reference and
MS's feed all settled to the wrong current (wakeup bench, node record of the servo OTA).
The lift on TS, on RUN, fed the same path from VDD.

Fix: a transmission gate (1 um NMOS, 2 um PMOS) joins the OTA's inner output OI to OUT only
while RUN is high, so the capacitor on OUT is cut from the OTA until the loop is released.
The lift on TS follows the bias lines instead of RUN, so it lifts only while the bias is
off. VCX then moved 1.4 mV before RUN at tt, and VBT came back within 0.5 mV.
