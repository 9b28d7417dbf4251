# rfwake review table

One row for each finding of the design review of the plan (F1 to F11) and each case of the
second review of the plan (C1, C2): what covers it, by which bench or test, or "open" with its
reason. A bench is run by `signoff sim signoff/rfwake.toml BENCH --corner C` while designing and
by `signoff run signoff/rfwake.toml` in CI; rows named here are in signoff/rfwake.limits.toml
(locked) or signoff/rfwake.toml (the project's own). Schematic runs unless said otherwise; no block
is drawn yet, so nothing here is extracted.

| finding | what covers it | bench / test | state |
|---|---|---|---|
| F1 DTMOS vertical NPN | npn_05v5 overlay scaled to each n+ area (spice/rect_npn.sp), instantiated in spice/rfwake.sp beside the rectifier, kept for extracted runs; pw2dn and ps2dn diodes with areas in spice/rect.sp; rect benches print npn_ic_na and vbody_fwd_peak | rect_m11, rect_m10, rect_m14, rect_0dbm, rect_phase | open: rows npn_collector_m11 and body_bias_m11 (ff_hot) not measured by rect_m11 (time-out); scratch runs at VOUT 1.45 V: 853 nA and 0.65 V at ff_hot against 100 nA and 0.45 V; the deep n-well ties do not change the forward-active collector current, so they stay at VOUT |
| F2 limiter window | two drops (hvt PMOS diode over a standard NMOS diode), mirror gain x6 into 5.9 Mohm, standard-VT clamp, VOUT-only bias | limiter_dc rows limiter_i_1v2, limiter_v_clamp, limiter_knee | covered at tt, ss_cold, ff_hot |
| F3 0 dBm burst overshoot | 5.4 pF MIM feed-forward from VOUT to the clamp gate | benches/limiter_burst.sp | open: deck written, not run (hours of 954 MHz whole-circuit transient); in signoff/pending |
| F4 PMOS headroom | lvt PMOS in iref and comp; headroom sums at VOUT 0.84 V, ss_cold, in the comments of spice/iref.sp and spice/comp.sp | trim at ss_cold (trip and hysteresis), startup (vout_ready) | covered |
| F5 power-up and VREF states | RDY from iref to comp; enable by RDY and a VREF-gated NMOS with a long-channel VREF pull-down; disabled = WAKE released, HYS pre-trip | nofalse (row no_false_wake: 1 ms and 20 us ramps to trip - 20 mV, VREF 0 V and floating), startup (no_false_wake_powerup, rdy_by_078) | no false wake met at every corner (CI run); open: RDY by 0.78 V on the 1 ms ramp (0.844 V tt, 0.949 V ss_cold), and on mismatch samples 6, 13, 25 (8, 15 at ff_hot) WAKE never asserts: the enable and RDY are not robust to mismatch (trim rows) |
| F6 WAKE rating | nfet_g5v0d10v5 WAKE device (6 x W 16 L 0.5) in spice/comp.sp | comp_ramp row wake_vol (VOL at VOUT 0.9 V, 47 kohm to the corner's VPU) | covered |
| F7 function bench start | forced 0.80 V then trip - 10 mV with RF on, settled by the rect settling rule, then the bench switch opens; WAKE >= 0.9 VPU at the release or the run fails | frontend (rows function_typical, function, frontend_start_released) | met in the CI run: t_wake 0.421 us (tt), 0.544 us (ss_cold), 0.357 us (ff_hot); WAKE at the release 1.0 VPU |
| F8 forced-VOUT measurement | staircase in one transient, windows of 100 cycles, adjacent-window plus extrapolated-tail rule (C1), bracketing and bisection to 5 mV; missing crossing or unsettled point fails | tests/test_iv.py, tests/test_rect_iv_saves.py; every rect bench prints settle_pct, settle_mv, points, rf_cycles; row settling_m11 | method covered by tests; open: points in the limiter's clamp region do not settle within 40 windows (gate time constant 33 us), and no rectifier bench finishes within 900 s |
| F9 one match | one L-match include for every rectifier row, power and corner, with its arithmetic; retuned to the rectifier's measured 0.36 pF | benches/match.inc; rect_m11 and rect_m10 at the three corners | match covered (retuned to the measured 0.36 pF); efficiency row open (about 14% at tt, three attempts) |
| F10 function timeline | comparator delay specified on a 2 mV/us ramp; MIM-compensated divider | comp_ramp row comp_delay; frontend t_wake at ss_cold | met: comp_delay 0.85, 0.86, 0.80 us (CI run); frontend t_wake 0.544 us at ss_cold |
| F11 CI time | staircase with few points, trim stepping only around the code estimated from one mid-code run, each bench printing core_s | CI log (per-bench core_s) | open: CI took 2218 s (37 minutes) on 8 cores; the RF benches run at about 10 RF cycles a second with the detector attached and stop at their 900 s limit without a crossing |
| C1 settling test accepts drifting points | the settling rule also bounds the remaining error extrapolated from three spaced windows (time constant estimated from them); the step-charge window is discarded; the detector starts before the staircase; the final bracket holds one point each side of the crossing | tests/test_iv.py; row settling_m11 (rect_m11.settle_pct, pending while rect_m11 does not finish) | fixed in the measurement code; the row is open |
| C2 1 ms start-up ramp can start the reference by itself | startup runs a 1 s ramp as well as the 1 ms one (vout_ready is the worse), and holds VOUT at 0.9 V with the loop initialised off, which must start | startup rows iref_startup, iref_held_start | fixed: vout_ready 0.787, 0.853, 0.728 V (worse of the two ramps); held start 627 us, 7.06 ms, 15 us (CI run) |

## Kind-models gaps that the project covers itself

signoff's kind models does not check that the corners are there, that the blocks are
transistors, or that a command bench's figure comes from a simulation. Here: the three locked
corners are in signoff/corners.toml (a byte-equal copy, checked by `signoff lock`); every leaf
block in spice/ is a transistor subcircuit of kit devices (read in each file); every command
bench (rect_iv.py, trim.py, frontend.py, nofalse.py) prints only figures read from the raw
files or measure lines of its own ngspice runs, and exits non-zero when a run fails.
