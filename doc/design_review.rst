Design review
=============

Findings R1 to R12 were raised against the plan before design work began. Findings N1 to
N4 came up while building the first circuit, and S1 and S2 from a second reading of the
plan. V1 to V10 come from a review of the first transistor circuit at nine corners, G1
to G10 from a review of the gm servo's plan, which changed the architecture. D1 is the
case that led to the loop that holds MS's drain at VOCM, which changed it again, and D2 to
D7 come from a review of that loop's plan. V11 and V17 come from the review of the
signed-off design with ``vga_core`` drawn, and P1 to P4 from the review of the power-down
plan. That review's other findings (V12 to V16, V18 to V20) and P5, which belongs to the
drawn macro, are listed in ``signoff/pending`` until they are built. W2 to W6 come from the
review of the power-down as built; W1, the held gate bias drooping through the pair's own
oxide, is listed in ``signoff/pending`` until it is built. Where the held nodes lose their
charge, per corner, and a first trial that let the pair's channels float, met every wake row
in the wake bench and failed three other rows in CI, are in
``doc/notes/sleep-gate-leakage.md``.

"Now" quotes the schematic sign-off run ``signoff run signoff/liavga.toml`` over the five
corners of the lock and the two crossings kept as corners (ss_hot_bcs, ff_cold_wcs), unless
it names another run. The README gives the same rows with the core extracted.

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
     - ``replica`` prints ``midpoint_mv``, row replica_midpoint; ``ac``
     - Midpoint -4.28 to +1.98 mV over the seven corners, extracted core (``signoff sim``,
       replica bench, after D1).
   * - R2
     - MS mis-biased and rectifying the input tone, 1 to 3.5 dB of gain error.
     - Blocks the gain rows
     - Superseded by N2 and D1: MS is 4 of M1's 32 fingers and sees no signal. A load
       copy feeds it, a tail copy (MSN) sinks it, and ms_ota holds its drain at VOCM by
       setting the gate bias VG.
     - ``replica`` prints ``rs_mv``, row replica_rs
     - RS -0.53 to +1.22 mV from V_S over the seven corners, extracted core
       (``signoff sim``, replica bench).
   * - R3
     - CMFB mirror pole below crossover, 10 to 30 degrees.
     - Blocks pm_cmfb
     - Trim share of about 20 % on L = 0.75 um devices, diode on the VOCM side driving
       the trim gates at the trims' L, fixed loads biased from the tails.
     - ``cmfb`` at every code and corner; CM error in ``function`` and ``startup``
     - pm_cmfb 55.1 to 66.5 degrees; CM error -5.3 to 7.7 mV at the end of
       ``startup``.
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
     - VDD - VCTRL is 0.30 V at slow_cold, 0.34 V at ss_hot_bcs and 0.67 V at
       fast_hot.
   * - R6
     - No V_S window for the code-0 swing.
     - Blocks hd3 at the extremes
     - Superseded by N2: V_S = RS, about 0.3 V at every corner.
     - ``hd3`` prints the Vds - Vdsat margins of M1/M2 and M3/M4
     - hd3 -57.1 dBc or better; the pair's Vds margin is 132 mV at its smallest.
   * - R7
     - Gain law without the body-effect factor n.
     - Blocks the gain rows
     - Unit counts fitted from AC runs over the corners, with the core extracted
       (4, 7.5, 13, 23.5, 45.5 units on).
     - ``ac``
     - All gain and step rows met at the seven corners.
   * - R8
     - 1/gm drift twice the planned figure.
     - Eats the code-4 margin
     - gm of M1 times a segment held by the gm servo (V2); the gds R_L part of the
       transistor term is not held, so tt is centred between the extremes.
     - ``ac``; ``servo``
     - gain_12db 11.25 to 12.65 dB.
   * - R9
     - Start-up slew-limited at 70 to 150 us.
     - Blocks startup
     - Unit L of 1 um; the replica OTA's split no longer stops the loop at 1.08 V (V3).
     - ``startup``; ``function`` steps codes 0 to 4
     - 17.1 to 54.3 us, longest at slow_cold.
   * - R10
     - Offset budget left out the pair.
     - Eats offset_sigma
     - Pair 120 um^2, tails 256 um^2, fixed loads 2080 um^2 per side.
     - ``offset``, 30 samples
     - 0.82 mV sigma at tt. With mismatch on one group at a time (30 samples, the other
       transistors' mismatch off): pair 0.46, tails 0.69, loads 0.30 mV.
   * - R11
     - Replica crossover against the 2f ripple on RS.
     - Eats hd3_0db margin
     - RS no longer sees the signal (N2); crossover set for phase margin.
     - ``hd3`` prints ``vctrl_ripple_mv``; ``replica``
     - pm_replica 58.9 to 88.5 degrees; VCTRL ripple 0.004 to 0.011 mV.
   * - R12
     - VCTRL asked above its ceiling at slow_cold.
     - Inconsistency
     - The replica bench prints the headroom.
     - ``replica`` at slow_cold
     - 0.30 V of headroom.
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
     - The plan's fallback: AC coupling (8 pF, 1 Mohm as two rhigh segments) with the
       gate bias VG from MS.
     - ``hd3``, ``noise``
     - noise_12db 10.7 to 14.4 nV/rtHz (stretch, met).
   * - N3
     - Pair and tail output conductance: gds R_L of M1 was 1.7 at L = 0.13 um, and the
       tails (7 to 15 kohm) shunt the code-0 degeneration.
     - Eats the gain margin
     - M1 at l=0.5u; counts fitted with the tails in place. A constant-gm tail bias is
       the planned remedy for the 1/gm term.
     - ``ac``
     - Gains within 0.75 dB of nominal at every code and corner.
   * - N4
     - The five-transistor OTA needs 10.8 mV between TA and TB at slow_cold to hold VCTRL
       at 0.76 V under a 1.08 V supply.
     - Blocks startup at slow_cold
     - A replica drop of 0.35 V, so the same OTA needs a smaller split (V3).
     - ``startup``, ``replica``
     - Closed: 2.5 mV between TA and TB at slow_cold, startup 54.3 us.
   * - S1
     - Replica mismatch sets R_U through the lift (factor 3.7), with no mismatch row on
       the gain.
     - Eats the gain margin
     - Rows ``gain_0db_mismatch`` and ``gain_12db_mismatch`` in the project's
       configuration: 30 fixed-seed samples at slow_cold and fast_hot.
     - ``ac`` with samples
     - Met: -0.48 to 0.40 dB and 11.55 to 12.55 dB over 60 samples.
   * - S2
     - The specification asks for an own script measuring LU.b and the wide-metal rules.
     - Layout
     - Not written: the project writes no check that signoff makes. The drc report of
       the drawn core shows LU.b run in the front-end deck with no finding, and M1.e,
       M1.f and M2.e to M5.f run in the back-end deck with none. The deck has no
       wide-metal spacing rule for TopMetal.
     - signoff's ``drc`` on the drawn core (``signoff run signoff/vga_core.toml``)
     - Listed in signoff/pending, since the specification's own script is not written.
   * - V1
     - Gain left its limits at the supply crossings: code 0 -1.16 dB at ff, 1.08 V, 125 C
       and +1.15 dB at ss, 1.32 V, -40 C.
     - Blocks the gain rows
     - The lock has five corners with slow_cold_high and fast_hot_low. Four more
       crossings were run once (doc/crossings.md), and two are kept as corners.
     - ``ac`` at every corner
     - gain_0db -0.33 to 0.13 dB, gain_12db 11.25 to 12.65 dB over seven corners.
   * - V2
     - The transistor term (1 + gds R_L)/gm is fixed in ohms and moved code 4 by -1.0 dB
       hot and +0.7 dB cold.
     - Blocks gain_12db
     - gm times an rppd segment held by the gm servo from the 10 uA reference; M1/M2 at
       240 um. The gds R_L part (0.8 to 1.1) is not held.
     - ``servo``, ``ac``
     - gm of M1 times a segment 59.3 to 61.6 at the five corners (an operating-point
       probe); gain_12db within 0.75 dB.
   * - V3
     - The replica OTA's split moved R_U by -7 % to +8 %.
     - Eats the gain margin
     - Two replica units, a drop of 0.35 V (15 uA branches), 8u/24u inputs, a 10u/8u
       mirror, a quarter-unit tail and 20 pF on VCTRL. The five-transistor OTA's gain is
       bounded near 60 by the NMOS inputs' own gm/gds.
     - ``replica`` prints ``split_pct``; row replica_split_mismatch
     - Split -1.53 % (fast_hot) to +1.06 % (slow_cold); -1.88 to +1.37 % over 60
       mismatch samples. 1.5 % is missed at fast_hot by 0.03 %.
   * - V4
     - The output common mode followed V_S and landed 24 mV low at ff_hot_wcs.
     - Blocks hd3 at the hot corners
     - Loads biased from the tails, CMFB tail a copy of the tails with a cascode, CMFB
       diodes matched to the trim loads.
     - ``startup`` prints ``cm_error_mv``
     - -5.3 to 7.7 mV over seven corners, 0.1 mV at ff_hot_wcs.
   * - V5
     - The loads' output resistance shunted R_L and moved with the supply.
     - Eats the gain margin
     - Fixed loads at L = 4 um; trim loads at L = 0.75 um.
     - ``ac`` at both supplies
     - Code 4 moves 0.15 dB (slow_cold to slow_cold_high) and 0.27 dB (fast_hot to
       fast_hot_low).
   * - V6
     - The replica channel sat -14.9 to +6.2 mV from V_S.
     - Eats the gain margin at slow_cold
     - RX fed by a fixed 45 uA, MS fed by a load copy and sunk by a tail copy.
     - ``replica`` prints ``midpoint_mv`` and ``rs_mv``
     - Closed by D1: midpoint -4.28 to +1.98 mV, RS -0.53 to +1.22 mV.
   * - V7
     - hd3 was read at 0.346 Vppd where the gain was low.
     - Eats hd3 margin
     - The tone is set from the gain measured at 2 MHz, and a figure is printed only
       within 2 % of 0.4 Vppd.
     - ``hd3`` prints ``vout_ppd``; tests of measure/hd3.py
     - Every run within 2 % of 0.4 Vppd.
   * - V8
     - Startup gave no figure at slow_cold, and the one-group offset run was not done.
     - Blocks startup
     - V3; the offset run is R10.
     - ``startup``
     - 17.1 to 54.3 us at every corner.
   * - V9
     - A plain ``make`` built only the decoder.
     - Build
     - ``all`` comes first in the Makefile and builds every netlist and the layout.
     - ``make`` in CI
     - Done.
   * - V10
     - Five small sheets were typed out by a script that is not a regular array writer.
     - Sources
     - The sheets are the sources, edited in xschem; only the array of ``vga_core`` keeps
       its script, checked by signoff's rebuilt.
     - ``rebuilt``
     - Done.
   * - G1
     - The servo holds gm R but not the gds terms of the pair, loads and tails.
     - Eats the gain margin
     - Centring between the corners; longer loads (V5).
     - ``ac``
     - As V2.
   * - G2
     - The servo's master pair and its resistors add mismatch (about 4.8 % sigma on gm
       estimated).
     - Eats the mismatch margin
     - Master at 8 of the pair's 32 fingers, long PMOS mirror.
     - gain mismatch rows
     - Met (S1).
   * - G3
     - The planned comparison node NB was no integrator, so the servo had a static error.
     - Blocks the servo
     - A separate servo OTA compares NA with Q and drives VCX with 8 pF.
     - ``servo``
     - DC loop gain 19.7 to 38.9 dB.
   * - G4
     - Loads on VBPT could exceed the tails, leaving the CMFB without range.
     - Blocks the CMFB
     - The fixed loads take 13 sixteenths of the tail current; the trims carry the rest.
     - ``cmfb``, ``startup``
     - As V4.
   * - G5
     - More tail current cuts the pair's headroom and hd3 at the hot corners.
     - Eats hd3 margin
     - Tails of 204.8 um at L = 1.25 um; hd3 prints the Vds margins.
     - ``hd3``
     - hd3 -57.1 dBc or better.
   * - G6
     - A capacitor from VCX to ground would pass supply ripple into the tails.
     - Eats PSRR
     - The servo's 8 pF goes to VDD, as MX's source does; the OTA's own 4 pF stays on
       VSS.
     - ``psrr``
     - psrr_12db 44.8 dB or better (stretch).
   * - G7
     - The servo is a new loop with no stability row.
     - Blocks the servo
     - Row pm_servo in the project's configuration.
     - ``servo``
     - pm_servo 54.8 to 89.5 degrees.
   * - G8
     - I_c flowing the wrong way, or VG lagging, could latch the servo at start-up.
     - Blocks startup
     - Both currents of the ratio come from NMOS sinks behind cascodes on VG.
     - ``startup`` from a supply ramp
     - As V8.
   * - G9
     - A bigger pair loads the AC coupling divider and the bandwidth.
     - Eats bandwidth and gain
     - 8 pF coupling against the pair's gate; counts fitted with it in place.
     - ``ac``
     - bandwidth_12db 28.0 MHz or more.
   * - G10
     - The master and RX need placing in the layout's matching.
     - Layout
     - The servo is a block of its own; the core's array holds the units, replica and
       reference interleaved.
     - ``signoff run signoff/vga_core.toml``
     - See the README for the drawn core.
   * - D1
     - MS was a diode, so its Vds was its VGS (0.25 V hot, 0.44 V cold) against M1's
       0.36 V. DIBL put RS -8.0 mV from V_S at fast_hot and the replica midpoint
       -10.6 mV.
     - Blocks R1 and R2
     - MS's drain is its own node MD, held at VOCM by ms_ota (a symmetrical OTA) that
       drives VG, with 5.4 pF from VG to MD as the Miller capacitor.
     - ``replica``, ``drain``; rows replica_midpoint, replica_rs, pm_drain
     - As R1 and R2. MD -0.6 to +10.2 mV from VOCM.
   * - D2
     - VG low at power-up keeps MLS off, so VBPT and the MS feed carry no current, and
       the OTA sinking VG could hold the core off (seen in the reviewer's own reduced
       circuit, not in ours).
     - Blocks startup
     - None added. MD rises with the supply while MS is still off, so the OTA lifts VG.
       At 2 us on the ramp MD and VG sit within 7 mV of each other at slow_cold.
     - ``startup``; outside CI, the same bench with a 100 us ramp and with VOCM ramping
       with the supply, at tt, slow_cold, slow_cold_high, ff_cold_wcs and fast_hot_low
       (schematic)
     - Every run settled, 10 to 54 us after the supply reached 90 %.
   * - D3
     - VG to MLS, VBPT and MPF is a path into MD of the opposite sign to MS, which could
       take phase margin away if the bench held VBPT.
     - Eats pm_drain
     - The loop is broken at the OTA's + input only, so that path is inside the measured
       loop gain.
     - ``drain``, row pm_drain at codes 0 and 4
     - 62.1 to 75.9 degrees over the seven corners (CI run at 6f189d7), 67.2 and 73.2 at
       ss_cold_bcs and ff_hot_wcs (``doc/crossings.md``).
   * - D4
     - VG now has a loop of its own, and the CMFB tail cascode, the gm servo's master pair
       and MLS take their gate from it.
     - Blocks pm_cmfb, pm_replica, pm_servo until run
     - The three loop benches join the new loop and were rerun at every corner and code.
     - ``cmfb``, ``replica``, ``servo``
     - pm_cmfb 55.5, pm_replica 57.9 and pm_servo 54.4 degrees or more (clean-clone CI
       run at 6f189d7, extracted core).
   * - D5
     - The OTA's 2u/4u pair leaves its tail about 0.15 V at ss, -40 C, 1.08 V, so the tail
       carries about 8.5 of its 10 uA and the OTA's gm spreads about 2 to 1 over the
       corners.
     - Eats margin
     - None. The spread is inside the loop's margin, and a wider pair would need about
       1.8 times the 5.4 pF.
     - ``drain``
     - As D3.
   * - D6
     - Each uA left on VG by the gm servo (XPX against XNX) moves MD by 1/gm of the OTA,
       20 to 40 mV, and about 1 to 2 mV of RS.
     - Eats the replica_rs margin
     - The OTA has a 10 uA tail (a 2.5 uA tail could not absorb the servo's imbalance).
       The replica bench's mismatch samples include XPX, XNX and the OTA.
     - ``replica`` rows replica_rs and replica_split_mismatch
     - RS within 1.9 mV at every corner and crossing run.
   * - D7
     - The plan given to the review left out MPFT, so the MS to M1 current ratio, which
       moves RS by 0.5 to 0.7 mV per percent, could not be checked.
     - Inconsistency
     - MPF (an eighth of the fixed load) and MPFT (one of the eight trim units, on VCMFB)
       are as before the change, and MSN sinks an eighth of a tail.
     - ``replica`` prints ``rs_mv``
     - MS's feed and MSN's sink agree within 1.5 % at slow_cold and fast_hot (schematic
       operating point), and RS is as R2.

   * - V11
     - The startup row settled on the output CM and VCTRL only, while the pair's gates
       charge through 1 Mohm onto 8 pF. ``function`` read code 0 about 0.3 dB above
       ``ac`` at the cold corners, before the bias had settled.
     - Blocks startup and function
     - The settle set holds each gate against VG and RS against the mean of S1 and S2,
       and ``startup`` prints each node's own time. ``function`` holds code 0 until
       100 us after the supply's 90 % point.
     - ``startup``, row startup; ``function`` against ``ac``
     - startup 24.9 to 75.7 us, the gates last at every corner (clean-clone CI run at
       0b98af1, extracted core). ``function`` less ``ac`` at code 0 within 0.03 dB
       (``doc/notes/function-before-bias-settled.md``).
   * - V17
     - ``model_gain`` fits the gains from the same 1 MHz run that it compares against, so
       its figure mostly measures compression.
     - Documentation
     - ``doc/model.md`` says what the row compares and what it does not.
     - ``model``, row model_gain
     - See ``doc/model.md``.
   * - P1
     - VG and the pair's gates were not held. At EN low, RS fell, MS pulled MD and VG
       down through the Miller capacitor, and the gates followed through 1 Mohm.
     - Blocks wakeup
     - Superseded by W3 and W4: VG is no longer held. The pair's gates are cut from it by
       a switch in ms_ota while asleep and rejoin it on JOIN, and the devices that would
       drain VCTRL and VCX have their sources lifted to VDD while asleep
       (``doc/notes/held-node-leakage.md``, ``doc/notes/wakeup-held-vg.md``).
     - ``wakeup`` prints each held node's steps at both edges and droop; row wakeup at both
       codes and every corner
     - wakeup 2.5 to 4.75 us at six corners. At ff_cold_wcs the gates droop through the
       pair's oxide while asleep and the wake has not settled 20 us after EN, so the row
       stands in ``signoff/pending`` with W1 (clean-clone CI run at 50808e0).
   * - P2
     - With EN low through the supply ramp, the core started only because MD rose with
       the ramp.
     - Blocks startup
     - A start-up aid in ms_ota kicks MD while VG is low, released by EN.
     - ``startup`` with EN 50 us after the ramp and with EN halfway up it, rows
       startup_enable_late and startup_enable_ramp at every corner
     - startup_enable_late 27.2 to 80.1 us and startup_enable_ramp 26.8 to 79.6 us
       (clean-clone CI run at 50808e0).
   * - P3
     - A held VCX kept MX sourcing about 45 uA into the tail reference while asleep.
     - Blocks pd_current
     - Switches in MX's and XPX's sources and in the comparison sinks of ``gm_servo``,
       VBT pulled to VSS, and the servo OTA's tail and mirror opened.
     - ``powerdown``, rows pd_current_tt and pd_current; planted fault
       ``servo_tail_bias_left_on.patch`` must fail pd_current
     - 0.018 uA at tt and 0.001 to 1.76 uA over the corners, from the supply ramp and from
       operation; the planted fault is caught (clean-clone CI run at 50808e0).
   * - P4
     - A code change while asleep drained VCTRL into the newly enabled groups, and
       ``agc_search`` kept stepping while the amplifier slept.
     - Blocks wakeup
     - The decoder holds its enables in latches while EN is low. ``agc_search`` has a hold
       input, driven by power-down in ``agc_top``.
     - ``wakeup`` at code 0 moves the code pins to code 4 while asleep and prints
       ``code_change_us``; ``logic`` holds the code through two power-downs
     - code_change_us 3.0 to 4.5 us at every corner; logic_bench 0 failures (clean-clone
       CI run at 50808e0).
   * - W2
     - An EN pulse of 10 ns took the bias away within nanoseconds while RUN, whose delay
       node takes some 20 ns to empty, kept the loops running; the wake took 11.75 us at
       tt, code 4.
     - Blocks wakeup_pulse
     - The bias lines follow SLEEP, which ``bias_mirror`` makes from PD_B and JOIN, so they
       go only once RUN and JOIN have fallen, on any pulse.
     - ``wakeup`` sequence 1, EN low for 10 ns and 100 ns, row wakeup_pulse at both codes
       and every corner; planted fault ``bias_off_with_en.patch`` must fail wakeup_pulse
     - wakeup_pulse 0 us after 10 ns, which leaves RUN high, and 2.25 to 4.25 us after
       100 ns, at both codes and every corner; the planted fault is caught (clean-clone CI
       run at 50808e0).
   * - W3
     - The rejoin of MS's drain at RUN pulled MD and VG from 0.61 to 0.23 V for about 1 us,
       with the gates following through 1 Mohm.
     - Blocks wakeup
     - MS's drain is never switched: the drain loop runs with the bias and rebuilds VG
       while the gates are cut from it, and the gates rejoin VG on JOIN, after RUN, once
       the loops have settled (``doc/notes/wakeup-held-vg.md``,
       ``doc/notes/wakeup-bias-before-run.md``).
     - ``wakeup`` prints each wake's VG minimum from JOIN's rise, and its dip below VG before
       the power-down
     - Over every wake of the run, from JOIN's rise, VG's lowest point is at most 27 mV below
       its value before the power-down, and VG is more than 5 mV below it for at most 16 ns,
       the switch's own charge (clean-clone CI run at 50808e0).
   * - W4
     - With VOCM at 0 V while asleep, MD's clamp and the Miller capacitor pulled the held VG
       to 0.05 V, and the wake had not settled 25 us later.
     - Blocks wakeup_vocm
     - MD's clamp to VOCM is gone and VG is not held; the held nodes (VCTRL, VCX, the gates)
       reach no pin.
     - ``wakeup`` sequence 2, VOCM at 0 V from 10 us into a 50 us power-down until 1 us
       before EN rises, row wakeup_vocm at both codes and every corner
     - wakeup_vocm 2.5 to 4.75 us at six corners, the same as wakeup; at ff_cold_wcs it has
       not settled, for W1's cause, and stands in ``signoff/pending`` (clean-clone CI run
       at 50808e0).
   * - W5
     - A power-down of 1 us had no row and took 9.75 us at slow_cold and 23.75 us at
       ff_cold_wcs.
     - Blocks wakeup_short
     - As W2 and W3.
     - ``wakeup`` sequence 0, second power-down, row wakeup_short at both codes and every
       corner
     - wakeup_short 2.5 to 4.25 us at both codes and every corner (clean-clone CI run at
       50808e0).
   * - W6
     - Power-down figures in the docs that no bench printed: RUN's delay, the retention
       past 0.1 ms, the gates' offset at the wake, the 0.47 dB error and the model's 2 us
       wake time constant.
     - Documentation
     - ``wakeup`` prints RUN's and JOIN's delays and each held node's steps and droop;
       the datasheet quotes them from the CI run, and drops the figures that no bench
       prints. The model's wake time constant is stated as set, not fitted.
     - ``wakeup``, every run
     - RUN 0.95 to 2.54 us and JOIN 1.65 to 4.41 us after EN, quoted per corner in the
       datasheet with the held nodes' steps and drift (clean-clone CI run at 50808e0).
   * - U1
     - Documents offered a 20 kHz high-pass, any input common mode, 1 pF read as a maximum
       load and a restored state after any sleep.
     - Documentation
     - They state what holds.
     - None
     - V18 and W1 stay pending.
