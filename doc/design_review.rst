Design review
=============

Findings R1 to R12 were raised against the plan before design work began. The table
sets each of them against the first transistor circuit. "Now" quotes the schematic
sign-off run ``signoff run signoff/liavga.toml`` at tt, slow_cold and fast_hot unless it
names another run. Findings N1 to N4 came up while building the first circuit, and S1 and
S2 from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 14 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Now
   * - R1
     - Replica unit returned to V_S instead of being centred on it, so every code read
       1.0 to 1.7 dB high.
     - Blocks the gain rows
     - Both replica branches return to X, held dV/2 below RS by RX (twelve unit segments),
       with the lift resistors above.
     - ``replica`` prints ``midpoint_mv``; ``ac``
     - Midpoint -3.5 mV from the mean of S1 and S2 at tt, but -14.9 mV at fast_hot and
       6.2 mV at slow_cold (open, see pending).
   * - R2
     - MS mis-biased and rectifying the input tone, 1 to 3.5 dB of gain error.
     - Blocks the gain rows
     - Superseded by N2: MS is a diode-connected fifth of M1 that sets the gate bias VG,
       and sees no signal. Its bias follows the loads (fixed plus trim part).
     - ``replica`` prints ``rs_mv``
     - RS 0.7 mV from V_S at tt, -5.5 mV at fast_hot and 4.9 mV at slow_cold from MS's
       larger Vds (open, see pending).
   * - R3
     - CMFB mirror pole below crossover, 10 to 30 degrees.
     - Blocks pm_cmfb
     - Trim share of about 25 % on short devices, diode on the VOCM side driving the trim
       gates, fixed loads and tails from one reference with the Vds of MB1 held by a cascode.
     - ``cmfb`` at every code and corner; CM error in ``function`` and ``startup``
     - pm_cmfb 62.7 to 68.0 degrees; CM error 1.4 to 3.5 mV at the end of ``startup``
       (``signoff sim`` at the three corners).
   * - R4
     - Gate drivers inverting the thermometer code.
     - Blocks every gain row
     - Active-low ENB[4:1] from the decoder, GT0's driver input tied low.
     - ``ac`` prints ``gates_ok``; ``function``
     - gates_ok = 5 at every corner; function met at every corner.
   * - R5
     - VCTRL range too small for the mobility spread.
     - Blocks fast_hot gains
     - Units are rppd, triode, rppd with the triode a third of R_U; triode w=2u l=1u.
     - ``replica`` prints ``headroom_v``
     - VDD - VCTRL is 0.32 V at slow_cold and 0.65 V at fast_hot. The hot 1.08 V crossing
       is not run yet.
   * - R6
     - No V_S window for the code-0 swing.
     - Blocks hd3 at the extremes
     - Superseded by N2: V_S = RS, about 0.3 V at every corner.
     - ``hd3`` prints the Vds - Vdsat margins of M1/M2 and M3/M4
     - hd3 -62.4 dBc or better; the pair margin is smallest at fast_hot code 0.
   * - R7
     - Gain law without the body-effect factor n.
     - Blocks the gain rows
     - Unit counts fitted from a tt AC run (4, 7.5, 13, 23.5, 45 units on).
     - ``ac``
     - All gain and step rows met at the three corners.
   * - R8
     - 1/gm drift twice the planned figure.
     - Eats the code-4 margin
     - Partly: the transistor term is (1 + gds R_L)/gm, about 40 % of the code-4
       denominator (N3), so tt is centred between the extremes.
     - ``ac`` prints ``gm1_ms``
     - gain_12db 11.39 to 12.56 dB.
   * - R9
     - Start-up slew-limited at 70 to 150 us.
     - Blocks startup
     - 40 uA OTA tail, unit L of 1 um, 4 pF on VCTRL.
     - ``startup``; ``function`` steps codes 0 to 4
     - 16 us at tt and 7.5 us at fast_hot; no figure at slow_cold (N4).
   * - R10
     - Offset budget left out the pair.
     - Eats offset_sigma
     - Pair 60 um^2, tails 200 um^2, fixed loads 380 um^2.
     - ``offset``, 30 samples
     - 1.23 mV sigma at tt. The one-group-at-a-time run is not done yet.
   * - R11
     - Replica crossover against the 2f ripple on RS.
     - Eats hd3_0db margin
     - RS no longer sees the signal (N2); crossover set for phase margin.
     - ``hd3`` prints ``vctrl_ripple_mv``; ``replica``
     - pm_replica 50.8 to 99.6 degrees. The ripple read 0.04 to 0.08 mV in ``signoff sim``
       at the three corners before the last PMOS resizing, and has not been reread.
   * - R12
     - VCTRL asked above its ceiling at slow_cold.
     - Inconsistency
     - The replica bench prints the headroom.
     - ``replica`` at slow_cold
     - 0.32 V of headroom.
   * - N1
     - The plan put TB on the OTA's diode side. With the branch currents fed from the top,
       TA rises with the replica resistance, and the diode side is the non-inverting input,
       so that wiring is positive feedback and VCTRL runs to a rail.
     - Blocks every gain row
     - TA drives the diode side (the OTA's INP). The planted fault swaps the pair.
     - ``replica`` prints the loop gain's phase at low frequency
     - 0 degrees at 10 Hz; the fault drives gain_12db to -6.1 dB and is caught.
   * - N2
     - With DC-coupled gates V_S spans 0.24 to 0.41 V over the corners (pair alone), and
       the pair area for offset makes it worse.
     - Blocks hd3 and the gain rows at the extremes
     - The plan's fallback: AC coupling (8 pF, 500 kohm, about 40 kHz) with the gate bias
       VG from MS. The bias resistors add about 5 nV/rtHz at the input.
     - ``hd3``, ``noise``
     - noise_12db 13.1 to 16.3 nV/rtHz (stretch, missed at fast_hot).
   * - N3
     - Pair and tail output conductance: gds R_L of M1 was 1.7 at L = 0.13 um, and the
       tails (7 to 15 kohm) shunt the code-0 degeneration.
     - Eats the gain margin
     - M1 at l=0.5u; counts fitted with the tails in place. A constant-gm tail bias is
       the planned remedy for the 1/gm term.
     - ``ac``
     - Gains within 0.61 dB of nominal at every code and corner.
   * - N4
     - The five-transistor OTA needs 10.8 mV between TA and TB at slow_cold to hold VCTRL
       at 0.76 V under a 1.08 V supply.
     - Blocks startup at slow_cold
     - None yet: no room for cascodes on the diode side; a gain stage is needed.
     - ``startup``, ``replica``
     - Open, listed in signoff/pending.
   * - S1
     - Replica mismatch sets R_U through the lift (factor 3.7), with no mismatch row on
       the gain.
     - Eats the gain margin
     - Rows ``gain_0db_mismatch`` and ``gain_12db_mismatch`` in the project's
       configuration: 30 fixed-seed samples at slow_cold and fast_hot.
     - ``ac`` with samples
     - Met: -0.69 to 0.74 dB and 11.17 to 12.75 dB over 60 samples.
   * - S2
     - The specification asks for an own script measuring LU.b and the wide-metal rules.
     - Layout
     - Not written: the project writes no check that signoff makes. The kit's KLayout
       deck that signoff's drc runs holds LU.b (20 um) and M1.e, Mn.e, M1.f and Mn.f,
       read in its rule files. Whether the run applies them is seen once vga_core is drawn.
     - signoff's ``drc`` on the drawn core
     - Open, listed in signoff/pending.
