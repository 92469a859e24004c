# Order of the wake-up

The first power-down circuit opened every switch with EN. At wake, MS's drain joined MD
while RS was still at VSS, since ITX, MSN and the RX string come back with the bias.
MS, with the held VG on its gate, pulled MD from 0.65 V to 20 mV within nanoseconds, the
Miller capacitor took VG from 0.57 to 0.42 V with it, and everything that cascodes on VG
(MLS, MTC, the master pair) fell out with it. The loop needed about 2 us to recover, and the
replica OTA, released at the same time with TA and TB still moving, pulled VCTRL down by
15 mV (wakeup bench at tt, run at 1 MHz with a waveform dump).

## Fix

Two enables come from EN. PD and PD_B switch the bias lines, the outputs, MS's drain and
MS's feed at once. RUN follows EN through about 1 us of RC delay in `bias_mirror`
(1 Mohm of rhigh into 1.2 pF, emptied at once when EN falls), and releases what holds a
node: MD's clamp to VOCM, and the tails and mirrors of the three OTAs, whose outputs hold
VCTRL, VCX and VG. The OTAs thus restart with their inputs already at the operating point.

Releasing MS's drain and feed with PD instead, which an early version did, brings the
collapse of MD back: the pair's gate bias then ended 17 mV low after the wake and the gain
took 13 us to come within 0.1 dB at tt (wakeup bench, code 4). They stay on RUN.

MS's drain switch carries 31 uA at 0.65 V. At slow_cold (1.08 V, -40 C) a transmission gate
there is a PMOS with about 0.15 V of overdrive, and with its well at VDD it dropped 137 mV.
The switch is 160 um wide with its well on its source now. Sensing MS's drain behind the
switch, so that the drop stayed out of MS's Vds, put the Miller capacitor on the far side of
the switch's resistance: the drain loop crossed over at 10 MHz with -61 degrees of margin at
slow_cold (drain bench), so ms_ota senses MD as before.

## Operating point

With RUN made by 1 Mohm of rhigh into 1.2 pF, ngspice found no operating point at
slow_cold: Newton, gmin stepping and source stepping all failed, and the transient fallback
ran 2 minutes to a point where the drain loop did not regulate. With RUN from an ideal
source the same deck converged at once, and so it did with 100 kohm in the delay. The delay
node's only path to its DC value was the megohm resistor, while every junction on it pulled
it to VSS during gmin stepping, so RUN flipped late and abruptly on the way. The delay is
100 kohm into a 12 pF gate capacitor now.
