rfwake design review
====================

The plan was reviewed before design work (F1 to F11), a second time for two cases (C1, C2), and
again on the first cut (R1 to R13), on the schematic closure (R14 to R22, the project's own), on
the device models of that closure (R23 to R27) and on the drawn rect and limiter (R28 to R33).
R34 to R40 are cases that the model, the faults, the phase sweep, the temperature crossings and
the datasheet's trim figures raised; no separate reviewer read them. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A run
named here is a bench of ``signoff/rfwake.toml`` (``signoff sim signoff/rfwake.toml BENCH
--corner C`` while designing, ``signoff run`` in CI). Figures up to R27
are from transistor schematics. From R28 on, rect and limiter are extracted (capacitance only)
and the detector's blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Each DTMOS is also a vertical npn (n+ emitter, p-well base, deep n-well collector). With
       body = gate the base is forward-biased every cycle and beta times that current is drawn
       from VOUT, which diodes alone never show.
     - binding rows
     - npn_05v5 overlay scaled to each n+ area in its own instance (``spice/rect_npn.sp``), kept in
       every rectifier and whole-circuit run. The plan's bounds (0.45 V, 0.1 uA) are replaced by
       printed figures (R4).
     - every rect bench prints npn_ic_na and vbody_fwd_peak; stretch rows npn_collector_m11 and
       body_bias_m11
   * - F2
     - A plain diode stack drifts about 0.4 V over the corners and its knee takes 0.3 V more,
       against a 0.7 V window.
     - binding rows
     - Two drops, mirror gain of six into a 5.9 Mohm pull-down, a standard-VT clamp sized at
       ss_cold, biased from VOUT alone.
     - limiter_dc rows limiter_i_1v2, limiter_v_clamp, limiter_knee
   * - F3
     - A 0 dBm burst charges 100 pF at about 2 V/us and a nanoamp stack lags, so VOUT overshoots
       the static clamp.
     - project row
     - MIM feed-forward from VOUT to the clamp gate, 3.6 pF with a mirror gain of 7 (was 5.4 pF,
       gain 6; R9).
     - burst_overshoot, row burst_peak (1.784 V at ss_cold; 1.825 V at the ss_cold_passives_low
       crossing)
   * - F4
     - pfet_01v8 needs about 0.8 V of VSG at nA, which leaves no headroom at the 0.84 V falling
       trip.
     - binding rows
     - lvt PMOS in iref and comp, headroom sums at 0.84 V, ss_cold, in the netlists.
     - trim at ss_cold, startup
   * - F5
     - Power-up and VREF states: the output stage is undefined below 0.8 V, HYS can start
       asserted, and a missing VREF reads as a trip.
     - function
     - RDY from iref gates WAKE and HYS together with a VREF-gated NMOS and a long pull-down.
     - nofalse (no_false_wake), startup (no_false_wake_powerup, rdy_by_078)
   * - F6
     - A released WAKE sits at up to 1.98 V, above the 1.8 V devices' rating.
     - reliability
     - nfet_g5v0d10v5 WAKE device.
     - the comp netlist; comp_ramp row wake_vol
   * - F7
     - Starting 10 mV below the trip lies inside the hysteresis band, so the comparator's start
       state is arbitrary.
     - function rows
     - Settled start from runs of its own, then released; the run fails unless WAKE >= 0.9 VPU at
       the release.
     - frontend, rows function_typical, function, frontend_start_released
   * - F8
     - A relative stop rule never converges near zero net current, and coarse interpolation across
       the clamp reads the 0 dBm crossing low.
     - binding rows
     - Settled forced points (spaced windows, extrapolated tail), a bracket with a settled point on
       each side, 5 mV on the crossing; a missing crossing fails.
     - tests/test_iv.py; every rect bench prints settle_pct and points; row settling_m11
   * - F9
     - One match cannot be optimal for both the 1 Mohm and the 10 kohm rows.
     - binding rows
     - One match for every row and corner, tuned for about twice the heavy-load input resistance,
       its arithmetic in ``benches/match.inc``.
     - rect_m11 and rect_m10 at three corners with the same include
   * - F10
     - With VOUT only 60 mV above the trip the slow approach, comparator and divider lag add up
       to the 10 us limit.
     - function rows
     - VOUT at least trip + 0.15 V at every corner, comparator delay bounded on a 2 mV/us ramp, a
       compensated divider.
     - comp_ramp row comp_delay; frontend t_wake at ss_cold
   * - F11
     - The planned benches add up to 230 to 260 core-minutes against 30 minutes on 8 cores.
     - schedule
     - Few forced points, trim stepped only around a computed code, short fault benches, core_s
       printed by every bench.
     - CI log (per-bench core_s), README (21 minutes in the last CI run)
   * - C1
     - The adjacent-window settling test accepts a point that is still drifting slowly.
     - binding rows
     - The rule also bounds the tail extrapolated from three spaced windows; the first window of a
       point is discarded.
     - tests/test_iv.py; row settling_m11
   * - C2
     - A 1 ms start-up ramp can start the reference through its own capacitances and hide a dead
       start-up.
     - start-up row
     - startup also runs a 1 s ramp and a start held at 0.9 V from the off state.
     - startup rows iref_startup, iref_held_start
   * - R1
     - No rectifier bench finished within 900 s, since the limiter and detector in the RF transient
       cut its speed sixfold and the limiter's gate node never settled.
     - binding rows
     - RF transient of the RF path alone (``spice/rf_path.sp``), one batch run a forced point, and
       the limiter and detector current on the load line from their own run at the same corner and
       sample.
     - rect_m11, rect_m10, rect_m14, rect_0dbm, rect_phase at every corner, each printing its
       figure in the CI run
   * - R2
     - The tank is steep: 60 fF less on each gate node halves the current at one point.
     - extracted rows
     - The match is tuned to the extracted core at tt (38.9 nH, 7.77 ohm, 0.28 pF from Rin
       1134 ohm and Cin 0.394 pF, benches/match.inc) and used unchanged at every row and corner.
     - ``make match_sensitivity`` (doc/match-sensitivity.md): pce_m10dbm 24.73% and 24.68% with
       both Cm at -10% and +10%, against 24.98%; rect_m10 at every corner in CI
   * - R3
     - Efficiency at -10 dBm is about 14% against 20%, and retuning the match does not move it.
     - binding row
     - A power budget at that point (``make power_budget``, doc/power-budget.md) and three
       attempts at its largest terms: the match retuned to the measured input, every device 1.5
       times wider, the NMOS-side Csp 1.0 pF. Reflection fell from 12.0 to 0.5 uW and the load's
       share from 10.5 to 16.0 uW; 51 of the 86 uW into the rectifier is lost in the MOS channels,
       whose gates (their bodies) the junctions clamp near 0.4 V.
     - rect_m10: those attempts reached 16.1%, 11.5% and 16.3% at tt, ss_cold and ff_hot on the
       kit's npn subcircuit and were taken out. Closed with R23 to R25: 24.40%, 23.22% and
       21.10% (rect_m10 at every corner, CI)
   * - R4
     - The plan's F1 bounds contradict body = gate, since the body bias is the gate drive.
     - plan
     - npn_collector_m11 and body_bias_m11 are stretch rows, printed and gating nothing; the overlay
       stays in every binding run, which carries its cost.
     - rect_m11 (stretch rows)
   * - R5
     - RDY rises late on a fast VOUT ramp, so a model with an instant detector could pass the burst
       row on a circuit that does not.
     - model honesty
     - A cold-start bench at every corner (limiter and detector from VOUT = 0 on the rectifier's
       -10 dBm Norton equivalent) with stretch rows. The model's detector carries a ready state
       fitted to RDY on a 0.15 V/us ramp from 0, which gates its comparator.
     - cold_start (rows cold_start_wake, cold_start_trip_to_wake, cold_start_rise); burst (row
       wake_burst_model, the model's WAKE waits on its ready state, R37)
   * - R6
     - Mismatch samples that never assert WAKE or trip 40 to 170 mV high.
     - binding rows
     - Read again on the threshold bench that waits for RDY and EN (R10). The eight to ten
       failing draws had RDY low after 1 ms at 0.80 V. Two causes: the 7/8 replica pair's 4 mV
       sigma against a 5 mV margin, and the reference current's spread (0.34 to 33 nA over the
       draws at tt), which starved the replica. Fix: a one-unit replica with a W 8 L 16 pair
       against a 7/8 copy and shorter stacks.
     - trim, 30 samples at three corners: 30, 30 and 30 meet both rows; the failing draws are
       listed in the design notes with their figures before and after
   * - R7
     - The review table must be ``doc/design_review.rst``.
     - specification
     - This file; the documents moved under ``doc/``.
     - this file
   * - R8
     - The overlay counts two junctions twice, and frontend loaded a bench file by path.
     - documentation
     - The overlay's comment says which junctions and that it errs towards loss; the trim search
       moved into ``rfwake/threshold.py``.
     - ``spice/rect_npn.sp``; tests/test_trim.py
   * - R9
     - The limiter sets the -11 dBm point, so a model without it is more than 10% off, and its
       feed-forward slows a cold start.
     - binding row (model)
     - The feed-forward stays (without it the loop oscillates between 0.73 and 1.88 V on a cold
       start), at 3.6 pF with a mirror gain of 7: the clamp takes 312 pC instead of 511 pC before
       the trip at tt and VOUT rises at 28 mV/us instead of 19. The model carries the limiter's DC
       I-V and its gate node as ddt state, and a project row compares model and transistors at
       -14 dBm (R34).
     - cold_start and limiter_ac (phase margin 59.5, 62.0 and 59.1 deg at tt, ss_cold, ff_hot);
       model (rows model_vout_error, model_vout_error_m14)
   * - R10
     - The threshold bench ramped at a fixed time, so a slow RDY was timed instead of the trip.
     - binding rows
     - VOUT held at least 50 mV below the trip until RDY and EN are high, the run failing past a
       set limit, then the ramp.
     - trim; tests/test_threshold.py
   * - R11
     - frontend took 970 core-seconds a corner and the burst run hours.
     - schedule
     - frontend starts from the settled states of short runs of its own; the burst becomes a
       limiter and detector deck driven by the rectifier's Norton equivalent.
     - frontend (85 to 135 core-seconds a corner), burst_overshoot (about 11)
   * - R12
     - A swap of trim segments cannot fail a row, since production trim absorbs it.
     - fault plan
     - The detector fault is a slip that a short bench sees: the VREF-enable NMOS gated from VOUT
       (R35).
     - [[fault]] comp_vref_enable_from_vout (no_false_wake)
   * - R13
     - One work item held too much to iterate within its runs.
     - schedule
     - The work is split into benches, design closure, layout and model.
     - none needed
   * - R14
     - The match assumed 0.36 pF of rectifier input while the rectifier presents 0.43 pF, so 12%
       of the -10 dBm power was reflected.
     - binding row
     - A match designed from the port admittance measured in the budget's transient cut the
       reflection to 0.5 uW. The kept match is tuned to the measured ff_hot input of the
       corrected core (R25), and reflects 2.0 and 0.8 uW at tt and ff_hot.
     - make power_budget (doc/power-budget.md, doc/power-budget-ff_hot.md)
   * - R15
     - The reference's unit current spread from 0.34 to 33 nA over the 30 draws at tt: MD and MR
       sat near weak inversion, where their ratio hardly depends on NG, so the loop amplified
       every offset (NG moved 18.8 mV per mV of MP2's threshold). Every comparator bias, the idle
       current and the delay scale with it.
     - function on a die
     - Core in moderate-to-strong inversion: M2 eight times M1, MR and MD stacks of W 0.42 L 20,
       PMOS mirror W 8 L 16. Spread 16.6%, 17.7% and 10.9% sigma/mean at tt, ss_cold and ff_hot.
     - trim, 30 samples a corner (iref_unit_na per sample, stretch row iref_unit_spread)
   * - R16
     - RDY rises before the reference reaches 90% of its current on a slow ramp (1 s ramp: 0.449,
       0.493 and 0.503 V against 0.719, 0.754 and 0.751 V), so it marks its replica's headroom,
       not the reference's 90%.
     - architecture (F5)
     - None yet. At ss_cold only 26 mV lie between the core's 90% point on the slow ramp and the
       0.78 V of rdy_by_078, less than the flag's own fall time on the 1 ms ramp. WAKE stays
       released on every ramp. The R20 fix moved RDY earlier still (0.382, 0.386 and 0.469 V
       against 0.719, 0.754 and 0.728 V).
     - startup (rdy_by_078 0.660, 0.745 and 0.583 V; no_false_wake_powerup met); open, in
       signoff/pending
   * - R17
     - At ss with the passives low (a crossing) the clamp reached 0.5 mA only at 1.861 V, over
       1.85 V, and a 2.7 pF feed-forward left 48.1 deg of phase margin there.
     - binding rows
     - Mirror gain 7 and 3.6 pF feed-forward.
     - make crossings, limiter_dc and limiter_ac at ss_cold_passives_low: 1.840 V, 51.3 deg
   * - R18
     - The -14 dBm points climb for thousands of cycles with the 1.2 kohm match, so rect_m14 and
       rect_phase need their longer reruns. A point started above the NMOS sub-circuit nodes'
       clamp level reads a settled but wrong current (0.95 against 0.50 uA at 1.55 V, tt),
       because only leakage pulls such a node down.
     - schedule, wrong figure
     - Only the first two points of a search start cold, from below, and each next point starts
       from the state that the previous one left, moved to its VOUT with each sub-circuit node
       kept at its distance from its clamping rail (rect_iv). On the corrected core (R23 to R25)
       a cold -14 dBm point settles from below within about 400 cycles, and both first points
       meet the judge at 1,200 cycles at every corner, so the longer first run at ss_cold went.
     - rect_m14 and rect_phase at every corner in CI; a cold 2,400-cycle point at the tt crossing
       (scratch, 1899.3 to 1900.5 nA against the bench's bracket of 1920.3 and 1878.3 nA)
   * - R19
     - The inversion core's start-up latched in the cold start at ff_hot: its sink XSN sits on NB
       and counts the injected current, so with the injectors lifting NB it held S low (NB
       0.87 V, S 0.22 V, 5.5 uA injected against 0.39 uA of loop current), and WAKE never
       asserted.
     - function on a die
     - XSN a fortieth of M1 (four W 0.42 L 16 in series), about three times inside the share
       that latched (0.8 of a tenth latched at 1.9 V, ff_hot), and MSB W 1.
     - cold_start at every corner (WAKE 22.3, 28.4 and 19.0 us); startup at every corner and at
       ss_cold_highvdd and ff_hot_lowvdd
   * - R20
     - The start-up lets go early in some mismatch draws: iref_startup over 0.9 V in 7 of 30
       draws at ff_hot (up to 0.920 V) and rdy_by_078 0.7805 V in one draw at ss_cold. The
       first core did worse (iref_startup over 0.9 V in 9 of 30 draws at ff_hot and 7 of 30
       at ss_cold, up to 1.790 V).
     - binding rows, yield
     - MSB's off-state leak into NG made the core's current climb 9 to 11% above 0.8 V at
       ff_hot, and at ss_cold the flag's copy carried 0.81 of its replica (a model bin edge).
       MSB is now two W 1 L 2 in series, MSA W 0.84, and the copy W 4.8 (0.72 of the replica).
     - startup with 30 samples at ff_hot and ss_cold (outside CI): iref_startup 0.843 to
       0.865 V at ff_hot, rdy_by_078 0.740 to 0.754 V at ss_cold; startup at every corner and
       the four crossings in CI and make crossings
   * - R21
     - The idle bench stopped at ss_cold_highvdd: the kit's res_xhigh_po overflowed in its
       operating point ('out of range for ^').
     - check that cannot run
     - The bench starts from uic with VOUT ramped up in 20 us.
     - make crossings, idle at the four crossings (0.191 to 0.283 uA); idle at tt 0.2117 uA
   * - R22
     - CI took 34 to 37 minutes: rect_m14 at ss_cold and rect_phase ran five to nine points in a
       row from starts 50 mV or more from their crossings.
     - schedule
     - Each search starts at its corner's last crossing with two points side by side, a near
       point runs 600 cycles first, the estimate is a parabola through three points, and a cold
       -14 dBm point at ss_cold runs 2,400 cycles first.
     - CI run, 1,556 s on 8 cores
   * - R23
     - The npn overlay placed the kit's whole npn_05v5 subcircuit with m = n+ area, so its
       junction capacitances (cjc 17.3, cje 5.5, cjs 30 fF a unit behind 602 ohm) counted the
       DTMOS junctions a second time beside rect's own MOS, pw2dn and ps2dn diodes.
     - binding row pce_m10dbm
     - The overlay is the project's transport-only card from the kit card, with cjc, cje and cjs
       zero, one instance a device with area = n+ area on its Q element.
     - tests/test_rect_npn.py (a body node's capacitance at its -10 dBm bias within 1% with and
       without the overlay, 17.4% off with the kit's subcircuit)
   * - R24
     - Without that false capacitance the rectifier transient stopped ("timestep too small"): the
       kit's pw2dn card leaves fcs at 0.5 and ngspice-45 stops once a pw2dn passes fcs x php
       (0.267 V at 27 C). Its rs (about 1e-10 ohm) quantised the forward current.
     - binding rows, schedule
     - Project copies of pw2dn and ps2dn (spice/parasitics.sp) with fcs 0.95 and rs 0, every
       junction kept.
     - tests/test_parasitics.py (C-V within 1% of the kit card from -1.8 to 0.2 V at 0, 27 and
       70 C, smooth forward current, a 954 MHz one-diode transient past the knee); every rect
       bench in CI runs with every junction
   * - R25
     - With R23 and R24 fixed, efficiency was decided at ff_hot (15.9% with Cm 0.31 pF), where
       the DTMOS body junctions drain the gate nodes at 70 C.
     - binding row pce_m10dbm
     - The budget splits each channel's forward and reverse loss. Reverse flow is 2.15 uW at
       ff_hot, so the body junctions are the term. Main PMOS 16 um, NMOS sub-circuit 3.36 um,
       and one match tuned to the ff_hot input (37.5 nH, 7.49 ohm, 0.35 pF).
     - rect_m10 at every corner (24.40%, 23.22%, 21.10%); make power_budget at tt and ff_hot
   * - R26
     - The burst and cold-start Norton drives were fitted to the old rectifier, and rect_m14 at
       ss_cold took 1,549 core-seconds from its cold points.
     - binding rows, CI time
     - ``make norton`` refits both drives and writes benches/norton_drives.toml and
       benches/norton_burst.inc; the norton_check bench reruns one fitted point. Each next
       forced point starts from the previous point's state (R18).
     - norton_check at tt in CI (row norton_drive_m10, at most 5%; 1.5% at tt, 1.2% and 1.9% at
       ss_cold and ff_hot outside CI); burst_overshoot and cold_start at every corner
   * - R27
     - The PMOS n-wells had no junction to the substrate (about 27 fF a stage).
     - loading (minor)
     - One ps2nw diode a stage (105.7 um^2, 46.4 um from the intended layout), the kit's
       ngspice-library card with the combined n-well corner values.
     - tests/test_parasitics.py (against the kit card); every rect bench in CI
   * - R28
     - Magic extracts no well diode but a linear capacitance of every well (120 aF/um^2), so with
       the kit's full junctions in the overlay each well would be counted twice; left in rect,
       the diodes would fail LVS.
     - extracted rows
     - The well diodes moved to the overlay rect_wells above rect, with the drawn areas, and
       carry their current only (c=0 on the project's copies); the extraction holds the charge.
     - tests/test_parasitics.py (c=0: no capacitance, the same current forward and reverse);
       signoff run signoff/rect.toml (LVS); every rect bench in CI
   * - R29
     - Magic's extraction adds metal 4 over metal 3 across every MIM unit beside the MIM device
       (726 fF in all, about 5% of each unit), which the top plate shields in silicon.
     - extracted rows (minor)
     - None in the sign-off, which simulates the extraction as it is (signoff/pending,
       mim_plate_extraction, a tool row).
     - ``make mim_check``: rect_m10 at tt 24.93% without it, 24.98% with it
   * - R30
     - RFP and RFN must see equal parasitics, or the phase rows and the two ports' match part.
     - binding rows
     - The two phases of each stage are drawn as mirror images about the rails, with the RF
       feeds on metal 4 down the two outer edges. Only the crossing of the cross-coupled nodes
       is not mirrored (0.3 to 0.4 fF between NA and NB, PA and PB).
     - ``make match_input``: Rin and Cin of ports A and B within 0.2%; rect_phase at tt in CI
       (phase_ratio_m14dbm 0.922, extracted)
   * - R31
     - Each DTMOS needs its p-well tap on its gate and its own p-well in the deep n-well; a
       missed tie or a shared p-well changes the body and the npn overlay's base.
     - binding rows
     - Each NMOS's guard ring is its p-well tap, tied to the gate by a contact on the ring, and
       n-well fills the deep n-well around the four p-wells.
     - signoff run signoff/rect.toml (DRC and LVS, which compares every body terminal)
   * - R32
     - A strap of a MIM unit landing on the wrong node spine is a slip that the script's
       coordinates make easy, and the schematic's simulation cannot see it.
     - layout
     - LVS against spice/rect.sp, with the slip planted as a layout fault.
     - [[fault]] csp_on_main_node in signoff/rect.toml (tests/faults/rect_csp_on_main_node.patch):
       each stage's PMOS Csp strapped to the main node's spine, caught by LVS
   * - R33
     - Every MOS gate is contacted at one end, and the extraction is capacitance only, so the
       16 um main PMOS's poly resistance (a few hundred ohm estimated, about 30 ps against a
       1.05 ns cycle) is not simulated.
     - loading (minor)
     - None: estimated, not extracted.
     - estimate only
   * - R34
     - The model must follow the transistors where the rectifier decides VOUT, not only at
       -11 dBm, where the clamp hides the rectifier (R9).
     - binding row (model)
     - One command bench fits the model at its corner from the blocks' own runs (ten forced
       points of the RF path at -15, -12 and -10 dBm at pi and -10 dBm at 3pi/4, the limiter's DC
       sweep and gate step, the detector's trips, supply and ready time), then runs it at -11 and
       -14 dBm, 1 Mohm, against rect_iv's crossings. Neither power is in the fit.
     - model (rows model_vout_error, model_vout_error_m14); tests/test_model_fit.py
   * - R35
     - The comparator's enable must come from VREF, or a host with VREF at 0 V or floating sees a
       wake once the reference runs.
     - fault plan
     - The slip (XMNV's gate on VOUT) is planted as a circuit fault.
     - [[fault]] comp_vref_enable_from_vout: no_false_wake reads 0.0008, 0.0008 and 0.0009
       against 0.9997, 0.9994 and 0.9966 (design notes, circuit faults)
   * - R36
     - A rectifier slip must show below the clamp and move the model, since at -11 dBm the
       limiter hides it (R9).
     - fault plan
     - The main NMOS pair drawn as standard-VT nfet_01v8, in the schematic and the layout alike
       so LVS still matches, is planted as a circuit fault on pce_m10dbm_temp. A Cmp of one unit
       was tried first and raised efficiency (design notes).
     - [[fault]] rect_main_nmos_standard_vt: pce_m10dbm_temp 17.97% at ss_cold, 70 C; the model
       bench on the patched copy at tt (design notes, circuit faults)
   * - R37
     - The model's WAKE after a -10 dBm burst must not come from a detector that is still
       starting.
     - stretch row
     - The burst bench fits its own model at the corner (rect at -10 dBm only) and runs it from
       VOUT = 0; WAKE waits on the model's ready state.
     - burst (row wake_burst_model): 18.2, 22.7 and 15.5 us at tt, ss_cold and ff_hot, against
       18.9, 23.3 and 16.4 us on transistors driven by the Norton equivalent (cold_start). A single
       start time constant had given 13.3 us at tt (design notes, model)
   * - R38
     - Near phase 0 the ports drive the rectifier in common mode, and the floating sub-circuit
       nodes charge from leakage alone, so a forced point does not settle.
     - record
     - None: the phase sweep records pi/4 and 0 as not settled (signoff/pending, phase_sweep).
     - ``make phase_sweep`` (doc/phase-sweep.md)
   * - R39
     - At 70 C, tt and ss_cold, body junctions sank the NMOS gates: 16.66 and 12.35%.
     - binding row
     - Main NMOS two 5 um fingers on one drain, sub-circuit 5.04 um, match retuned.
     - pce_m10dbm_temp: 23.86% least
   * - R40
     - The datasheet gave the trim as 8 mV steps, -64 to +56 mV; the trip goes as the inverse of
       the string below VTAP.
     - document
     - Ends stated as about -55 and +65 mV from code 1000.
     - Divider design values
