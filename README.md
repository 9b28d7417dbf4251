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

Every figure is from transistor schematics, since no block is drawn yet (none is extracted) and
the Verilog-A model is not built. All of them come from one CI run: `bash .ci/run` on a clean clone
on 2026-12-23, whose `signoff run signoff/rfwake.toml` ran every bench at the three corners of
signoff/corners.toml. Limits are the specification's locked rows, and from burst_peak down the
project's own rows from the design review (doc/design_review.rst).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical, function: WAKE time from trip - 10 mV, -11 dBm, phase pi, 1 Mohm | <= 10 us | 0.424 us | 0.530 us | 0.367 us | met |
| vout_m11dbm: VOUT at -11 dBm, 1 Mohm and the detector | >= 1.10 V | 1.690 V | 1.782 V | 1.563 V | met |
| pce_m10dbm: efficiency at -10 dBm into 10 kohm | >= 20% | 10.5% (0.324 V) | 6.7% (0.259 V) | 11.4% (0.338 V) | missed |
| phase_ratio_m14dbm: VOUT at 3pi/4 over VOUT at pi, -14 dBm | >= 0.60 | 0.955 (1.592 V over 1.668 V) | | | met |
| vout_max_0dbm: VOUT at 0 dBm, 1 Mohm | <= 1.90 V | 1.709 V | 1.803 V | 1.584 V | met |
| vout_m14dbm (stretch): VOUT at -14 dBm, 1 Mohm | >= 1.0 V | 1.668 V | 1.657 V | 1.542 V | met (stretch) |
| trip_rise_trimmed: rising trip after trim, 30 samples | 0.96 to 1.04 V | 22 of 30, in 0.996 to 1.004 V | 21 of 30, in 0.996 to 1.003 V | 20 of 30, in 0.997 to 1.004 V | missed |
| hysteresis, 30 samples | 50 to 120 mV | 22 of 30, in 75.7 to 94.6 mV | 21 of 30, in 72.5 to 96.1 mV | 20 of 30, in 75.4 to 89.1 mV | missed |
| trip_rise_untrimmed_sigma (stretch) | reported | not measured (8 samples give no value); 11.8 mV over the other 22 | 11.9 mV over 21 | 12.1 mV over 20 | not measured |
| idle_current: detector and limiter at 1.2 V | <= 0.6 uA | 0.236 uA | | | met |
| iref_startup: VOUT at 90% of the reference current, worse of 1 s and 1 ms ramps | <= 0.9 V | 0.787 V | 0.853 V | 0.728 V | met |
| limiter_phase_margin | >= 45 deg | 70.4 deg | 72.7 deg | 69.5 deg | met |
| model_vout_error, wake_burst_model | | not built | | | pending |
| burst_peak: peak VOUT on a 0 dBm burst from VOUT = 0 (Norton drive, no RF) | <= 1.90 V | 1.710 V | 1.802 V | 1.590 V | met |
| no_false_wake: least WAKE/VPU on ramps to trip - 20 mV and with VREF at 0 V or open | >= 0.9 | 0.9997 | 0.9994 | 0.9966 | met |
| iref_held_start: the reference held off at 0.9 V starts | 1 | 1 (627 us) | 1 (7.06 ms) | 1 (15 us) | met |
| rdy_by_078: VOUT at RDY on the 1 ms ramp | <= 0.78 V | 0.844 V | 0.949 V | 0.776 V | missed |
| comp_delay: from zero overdrive on a 2 mV/us ramp | <= 2 us | 0.846 us | 0.857 us | 0.802 us | met |
| wake_vol: WAKE low level over VPU at VOUT 0.9 V, 47 kohm | <= 0.2 | 0.010 | 0.065 | 0.005 | met |
| limiter_i_1v2: limiter current at 1.20 V | <= 200 nA | 0.90 nA | 0.14 nA | 5.47 nA | met |
| limiter_v_clamp: VOUT at 0.5 mA | <= 1.85 V | 1.732 V | 1.821 V | 1.617 V | met |
| limiter_knee: 0.2 uA to 0.5 mA | <= 150 mV | 92.6 mV | 75.8 mV | 124.0 mV | met |
| settling_m11: residual of the -11 dBm crossing, % of its load current | <= 2% | 0.086% | 0.284% | 0.016% | met |
| npn_collector_m11 (stretch): overlay collector current at the -11 dBm crossing | <= 100 nA | 249 nA | 41 nA | 1343 nA | printed |
| body_bias_m11 (stretch): peak DTMOS body forward bias there | <= 0.45 V | 0.696 V | 0.709 V | 0.653 V | printed |

The -11 dBm and 0 dBm crossings lie where the limiter clamps: at -11 dBm the limiter and detector
draw 14.4, 10.0 and 15.2 uA there, against 1.7 uA into 1 Mohm, so the rectifier could give more
than the clamp lets VOUT show. In the trim rows every failing sample fails the same way: RDY is not
high within 1 ms at VOUT 0.80 V (doc/design-notes.md, detector), so its thresholds are not
measured, and signoff reports no untrimmed spread. The spreads in the table are the sample standard
deviation of vtrip_untrimmed over the samples that did print it, read from the same run's logs.

Each bench prints its core time (core_s: CPU seconds of the bench and its ngspice runs; for a
plain deck, ngspice's analysis time). In the CI run, at tt, ss_cold and ff_hot (seconds):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| rect_m11 | 229 | 386 | 259 |
| rect_m10 | 223 | 215 | 173 |
| rect_m14 | 330 | 982 | 279 |
| rect_0dbm | 216 | 280 | 312 |
| rect_phase (tt only, its two crossings side by side) | 1380 | | |
| trim, mean of the samples that measured | 11.6 | 14.1 | 15.2 |
| frontend | 92 | 135 | 85 |
| nofalse | 15.8 | 15.9 | 12.7 |
| burst_overshoot | 11.5 | 11.2 | 10.4 |
| startup | 3.0 | 5.5 | 6.1 |
| comp_ramp | 4.4 | 4.1 | 4.1 |
| limiter_dc | 1.4 | 1.2 | 1.4 |
| idle (tt only) | 0.5 | | |
| limiter_ac | 0.02 | 0.02 | 0.02 |

CI wall time: 1247 s (21 minutes) for `make test` on 8 cores, against the 30 minute aim
(design-review F11); the whole sign-off took 110 core-minutes, and rect_phase and rect_m14 at
ss_cold set the end. The whole list of what is unmet or not built is signoff/pending, which CI
prints.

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
| spice/ | one block a file: rect, limiter, divider, iref, comp; the levels above (detector, rfwake, and rf_path, the RF part alone for forced-VOUT runs), the npn overlay of the rectifier (rect_npn) and the estimated wire loads |
| benches/ | ngspice decks and Python command benches, the L-match include |
| rfwake/ | measurement code: port bookkeeping, forced-VOUT I-V and its crossing, the limiter and detector load line, efficiency, settling, threshold runs and trim search, reading ngspice output |
| signoff/ | the configuration (rfwake.toml), the locked limits and corners (copied unchanged), pending |
| tests/ | pytest tests, cases/ (inputs the project writes) |
| doc/ | design notes, the review table (design_review.rst) |
