liavga sleep leakage: the current that each held node loses while asleep, at its working value
.include fixture.inc
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* Start the operating point with gmin stepping (doc/notes/operating-point-newton.md), and
* take ngspice's own gmin, as the wakeup deck does, so that the losses are the devices' own.
.option noopiter
.option gmin=1e-12
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Vsourcep sp 0 {vicm}
Vsourcen sn 0 {vicm}

* HOLDERS
* The held nodes are the pair's gates, VCTRL and VCX; VG is not held, and falls to VSS with
* the bias. Each held node meets a source through 1e15 Ohm, which loads it by under 1 fA while the
* amplifier works. Asleep, the source takes the node's working value through 1 Ohm, and
* its current is what the node would lose: its droop rate is that current over its
* capacitance.
Rhold_gp xdut.xcore.gp hold_gp 1e15
Rhold_gn xdut.xcore.gn hold_gn 1e15
Rhold_vctrl xdut.vctrl hold_vctrl 1e15
Rhold_vcx xdut.vcx hold_vcx 1e15
Vhold_gp hold_gp 0 0
Vhold_gn hold_gn 0 0
Vhold_vctrl hold_vctrl 0 0
Vhold_vcx hold_vcx 0 0

.control
set num_threads=1
op
let gp_v = v(xdut.xcore.gp)
let gn_v = v(xdut.xcore.gn)
let vctrl_v = v(xdut.vctrl)
let vcx_v = v(xdut.vcx)
print gp_v gn_v vctrl_v vcx_v
alter vhold_gp dc = gp_v
alter vhold_gn dc = gn_v
alter vhold_vctrl dc = vctrl_v
alter vhold_vcx dc = vcx_v
alter rhold_gp = 1
alter rhold_gn = 1
alter rhold_vctrl = 1
alter rhold_vcx = 1
alter ven dc = 0
op
* A positive figure is current that leaves the node, which droops.
let gp_leak_na = -i(vhold_gp) * 1e9
let gn_leak_na = -i(vhold_gn) * 1e9
let vctrl_leak_na = -i(vhold_vctrl) * 1e9
let vcx_leak_na = -i(vhold_vcx) * 1e9
print gp_leak_na gn_leak_na vctrl_leak_na vcx_leak_na
print v(outp) v(outn) v(xdut.s1) v(xdut.s2)
.endc
.end
