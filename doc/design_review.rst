rfwake design review
====================

The plan was reviewed before design work (F1 to F11), a second time for two cases (C1, C2), and
again on the first cut (R1 to R13). Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A run named here is a bench of
``signoff/rfwake.toml`` (``signoff sim signoff/rfwake.toml BENCH --corner C`` while designing,
``signoff run`` in CI). Every figure is from transistor schematics, since no block is drawn yet.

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
     - 5.4 pF MIM feed-forward from VOUT to the clamp gate.
     - burst_overshoot, row burst_peak (met, 1.802 V at ss_cold)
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
     - None yet. The match is to be tuned to the extracted core at tt and used unchanged, with
       VOUT and efficiency at +-10% of the match capacitors recorded.
     - open until the rectifier is drawn
   * - R3
     - Efficiency at -10 dBm is about 14% against 20%, and retuning the match does not move it.
     - binding row
     - None yet. A power budget at that point and the largest loss first.
     - rect_m10 (10.5%, 6.7% and 11.4% at tt, ss_cold, ff_hot); open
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
     - None yet. A cold-start bench at every corner, and the model carries that latency.
     - open
   * - R6
     - Mismatch samples that never assert WAKE or trip 40 to 170 mV high.
     - binding rows
     - Read again on the threshold bench that waits for RDY and EN (R10); the draws that still
       fail are circuit faults.
     - trim, 30 samples at three corners: 22, 21 and 20 meet both rows; every failing draw has
       RDY low after 1 ms at 0.80 V, a static fault of RDY's replica comparison; open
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
     - None yet. The model carries the limiter; an agreement row at -14 dBm, below the clamp.
     - open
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
     - The detector fault will be a slip that a short bench sees.
     - open until the faults are built
   * - R13
     - One work item held too much to iterate within its runs.
     - schedule
     - The work is split into benches, design closure, layout and model.
     - none needed
