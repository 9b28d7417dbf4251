# rfwake

rfwake is an RF-powered wake-up front end for a low-power microcontroller, in SKY130 at transistor
level. It rectifies a differential 954 MHz carrier into its own supply, VOUT, with a three-stage
dynamic-threshold MOS (DTMOS) cross-coupled rectifier with floating sub-circuits; a shunt limiter
caps VOUT; a detector (res_xhigh_po divider with a 4-bit trim, a self-biased nanoamp reference and
a hysteretic comparator) pulls the open-drain WAKE line low once VOUT crosses a trimmed 1.00 V.
WAKE is active low: unpowered, its NMOS has no gate drive and the host's line idles high.

```
 port A 50R - L-match -+                                   +------------ detector -------------+
 (off-core, Q_L 30)    RFP +------+ VOUT +- 100 pF, RL     | divider -VTAP------+              |
 port B 50R - L-match -RFN | rect |------+- limiter        |  T3..T0   HYS<-----+ comp ------- WAKE - 47k - VPU
  (phase B-A swept)        +------+      +- detector ----->| iref -NB, RDY----->|  ^ VREF      | (open drain,
                             + npn overlay                 +-----------------------------------+  active low)
```

The IP has no digital logic: each trim bit drives its own switch and the comparator drives the
hysteresis switch directly, so no RTL, Icarus reset test or OpenROAD flow applies.

## Results

Every figure is from transistor schematics (no block is drawn yet, so none is extracted, and
the Verilog-A model is not built). "CI run" is the whole `signoff run signoff/rfwake.toml` made by
`bash .ci/run` on a clean clone on 2026-12-22; "design run" is `signoff sim signoff/rfwake.toml
BENCH --corner C` made while designing. Limits are the specification's (locked) or, from no_false_wake down,
the project's own rows from the design review.

| row | limit | tt | ss_cold | ff_hot | run | state |
|---|---|---|---|---|---|---|
| function_typical / function: WAKE time from trip - 10 mV, -11 dBm, phase pi, 1 Mohm | <= 10 us | 0.421 us | 0.544 us | 0.357 us | CI run, frontend | met |
| vout_m11dbm: VOUT, -11 dBm, 1 Mohm + detector | >= 1.10 V | not measured (bench time-out); settled points 17.5 uA at 1.5 V and 14.5 uA at 1.7 V against 1.5 and 1.7 uA of load line | not measured | not measured | CI run and design run, rect_m11 | pending |
| pce_m10dbm: efficiency, -10 dBm, 10 kohm | >= 20% | not measured (time-out); first point 31.1 uA at 0.45 V against 45 uA (about 14%) | not measured | not measured | CI run and design run, rect_m10 | pending |
| phase_ratio_m14dbm | >= 0.60 | not measured (time-out) | | | CI run, rect_phase | pending |
| vout_max_0dbm: VOUT at 0 dBm | <= 1.90 V | not measured (time-out); limiter alone at 0.5 mA: 1.732 V | 1.821 V | 1.617 V | CI run, rect_0dbm; limiter_dc | pending |
| vout_m14dbm (stretch) | >= 1.0 V | not measured (time-out) | | | CI run, rect_m14 | stretch |
| trip_rise_trimmed: rising trip after trim, 30 samples (in the failing samples WAKE never asserts, or the trip sits 40 to 170 mV high) | 0.96 to 1.04 V | 26 of 30 in 0.996 to 1.004 V | 24 of 30 in 0.996 to 1.013 V | 23 of 30 in 0.997 to 1.004 V | CI run, trim | pending |
| hysteresis, 30 samples | 50 to 120 mV | 26 of 30 in 75.7 to 94.6 mV | 24 of 30 in 70.6 to 96.1 mV | 23 of 30 in 75.4 to 89.1 mV | CI run, trim | pending |
| trip_rise_untrimmed_sigma (stretch, reported) | | sigma 16 mV (27 samples) | 33 mV (27) | 27 mV (25) | CI run, trim | stretch |
| idle_current: detector + limiter at 1.2 V | <= 0.6 uA | 0.236 uA | | | CI run, idle | met |
| iref_startup: VOUT at 90% of the reference current (worse of 1 s and 1 ms ramps) | <= 0.9 V | 0.787 V | 0.853 V | 0.728 V | CI run, startup | met |
| limiter_phase_margin | >= 45 deg | 70.4 deg | 72.7 deg | 69.5 deg | design run, limiter_ac | pending (the row asks a reason the lock lacks) |
| model_vout_error, wake_burst_model | | not built | | | | pending |
| no_false_wake: least WAKE/VPU (ramps to trip - 20 mV in 1 ms and 20 us, VREF 0 V and open) | >= 0.9 | 0.9997 | 0.9994 | 0.9966 | CI run, nofalse | met |
| iref_held_start: reference held off at 0.9 V starts | 1 | 1 (627 us) | 1 (7.06 ms) | 1 (15 us) | CI run, startup | met |
| rdy_by_078: VOUT at RDY on the 1 ms ramp | <= 0.78 V | 0.844 V | 0.949 V | 0.776 V | CI run, startup | pending |
| comp_delay: from zero overdrive on a 2 mV/us ramp | <= 2 us | 0.846 us | 0.857 us | 0.802 us | CI run, comp_ramp | met |
| wake_vol: WAKE low level / VPU at VOUT 0.9 V, 47 kohm | <= 0.2 | 0.010 | 0.065 | 0.005 | design run, comp_ramp (met in the CI run) | met |
| limiter_i_1v2: limiter current at 1.20 V | <= 200 nA | 0.90 nA | 0.14 nA | 5.47 nA | CI run, limiter_dc | met |
| limiter_v_clamp: VOUT at 0.5 mA | <= 1.85 V | 1.732 V | 1.821 V | 1.617 V | design run, limiter_dc (met in the CI run) | met |
| limiter_knee: 0.2 uA to 0.5 mA | <= 150 mV | 92.6 mV | 75.8 mV | 124.0 mV | CI run, limiter_dc | met |
| npn_collector_m11, body_bias_m11 (F1, ff_hot) | <= 100 nA, <= 0.45 V | | | not measured by rect_m11; scratch: 853 nA, 0.65 V | scratch runs (VOUT forced to 1.45 V) | pending |

CI wall time: 2218 s (37 minutes) on 8 cores (target 30 minutes, design-review F11: missed). The whole list of what is
unmet or not built is signoff/pending, which CI prints.

In the whole-circuit run (frontend) the rectifier delivered 21.2 uA (tt), 15.1 uA (ss_cold) and
22.1 uA (ff_hot) into the forcing source at trip - 10 mV beyond its load (1 Mohm, limiter and detector), and WAKE fell
0.36 to 0.54 us after the release: the -11 dBm operating point lies well above the trip at every
corner, though the rectifier benches could not yet measure where.

## Commands

The main job, the whole front end at tt from -11 dBm (production trim, rising trip, then the
free run from VOUT 10 mV below the trip; prints VOUT at the release, the trip and the WAKE time):

    make frontend

The tests (Python tests of the measurement code, then `signoff run` on each configuration in
signoff/; this is what CI runs):

    make test

## Tools the project needs

- `signoff`, the project's sign-off tool (on the machine's PATH, not part of the project): it runs
  the benches at the corners of signoff/corners.toml with the models of the kit and judges every
  row of signoff/rfwake.limits.toml and the project's own rows in signoff/rfwake.toml. Its last
  line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
  that failed stands in signoff/pending, which CI prints.
- ngspice (45), with the SKY130 kit under $PDK_ROOT (sky130A).
- Python 3 with numpy and pytest (matplotlib for the plots); .ci/run installs the Python packages.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file: rect, limiter, divider, iref, comp; the levels above (detector, rfwake), the npn overlay of the rectifier (rect_npn) and the estimated wire loads |
| benches/ | ngspice decks and Python command benches, the L-match include |
| rfwake/ | measurement code: port bookkeeping, forced-VOUT I-V and load line, efficiency, settling, trim search, reading ngspice output |
| signoff/ | the configuration (rfwake.toml), the locked limits and corners (copied unchanged), pending |
| tests/ | pytest tests, cases/ (inputs the project writes) |
| doc/ | design notes, the review table |
