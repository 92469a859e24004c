# gm servo losing its loop gain

When the tail-bias diode MD was doubled, the PMOS MX that feeds it carried twice the current at
the same size, its Vsg grew, and the servo OTA's output VCX fell until the OTA's output NMOS
left saturation. The servo loop gain fell from 24 to 4 dB at tt and the tail current moved by
11 %.

Fix: MX keeps the current density of the OTA's mirror diode (96u/4u for 8 tail fingers in MD),
so VCX sits near the mirror node at every corner.
