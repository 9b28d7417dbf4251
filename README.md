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

rect and limiter are drawn (layout/rect.tcl, layout/limiter.tcl) and every bench that places them
simulates their extracted netlists (Magic, capacitance only); the detector's blocks (divider,
iref, comp) are schematics with estimated wire loads. The Verilog-A model (model/rfwake.va) is
fitted at each corner from the blocks' own runs in the same CI run. In the source column, E means
rect and limiter extracted, S schematic only, and M the model. All figures come from
one CI run: `bash .ci/run` on a clean clone of the commit "Rectifier mended for 70 C: main NMOS
in two 5 um fingers on one drain, NMOS sub-circuit 5.04 um, match retuned", whose `signoff run`
ran every bench at the three corners of signoff/corners.toml and ended in SIGNOFF PASS for all
three configurations. Limits are the specification's locked rows. pce_m10dbm_temp and the rows
from burst_peak down are the project's own, from the design review (doc/design_review.rst).

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| function_typical, function: WAKE time from trip - 10 mV, -11 dBm, phase pi, 1 Mohm | <= 10 us | 0.395 us | 0.463 us | 0.356 us | E | met |
| vout_m11dbm: VOUT at -11 dBm, 1 Mohm and the detector | >= 1.10 V | 1.674 V | 1.769 V | 1.543 V | E | met |
| pce_m10dbm: efficiency at -10 dBm into 10 kohm | >= 20% | 30.94% | 28.01% | 30.62% | E | met |
| pce_m10dbm_temp: the same at 0 C / 70 C, each corner's transistors, supply and passives | >= 20% | 30.84% / 28.13% | 28.01% / 23.86% | 33.23% / 30.62% | E | met |
| phase_ratio_m14dbm: VOUT at 3pi/4 over VOUT at pi, -14 dBm | >= 0.60 | 0.909 | | | E | met |
| vout_max_0dbm: VOUT at 0 dBm, 1 Mohm | <= 1.90 V | 1.695 V | 1.789 V | 1.567 V | E | met |
| vout_m14dbm (stretch): VOUT at -14 dBm, 1 Mohm | >= 1.0 V | 1.642 V | 1.723 V | 1.497 V | E | met (stretch) |
| trip_rise_trimmed: rising trip after trim, 30 samples | 0.96 to 1.04 V | 30 of 30 | 30 of 30 | 30 of 30 | S | met (0.9958 to 1.0042 V over all 90) |
| hysteresis, 30 samples | 50 to 120 mV | 30 of 30 | 30 of 30 | 30 of 30 | S | met (77.0 to 90.0 mV over all 90) |
| trip_rise_untrimmed_sigma (stretch) | reported | 11.6 mV | | | S | printed |
| iref_unit_spread (stretch): sigma over mean of the reference's unit current, 30 samples | reported | 16.6% | | | S | printed |
| idle_current: detector and limiter at 1.2 V | <= 0.6 uA | 0.211 uA | | | E | met |
| iref_startup: VOUT at 90% of the reference current | <= 0.9 V | 0.719 V | 0.754 V | 0.856 V | E | met |
| limiter_phase_margin | >= 45 deg | 60.4 deg | 62.9 deg | 60.1 deg | E | met |
| model_vout_error: model VOUT against transistors at -11 dBm, 1 Mohm | <= 10% | 0.054% | 0.042% | 0.078% | M, E | met |
| model_vout_error_m14: the same at -14 dBm, below the clamp | <= 10% | 0.040% | 0.220% | 0.297% | M, E | met |
| wake_burst_model (stretch): WAKE after a -10 dBm burst from VOUT = 0 | <= 50 us | 17.9 us | 22.4 us | 15.0 us | M | met (stretch), a model figure |
| burst_peak: peak VOUT on a 0 dBm burst from VOUT = 0 (Norton drive, no RF) | <= 1.90 V | 1.697 V | 1.788 V | 1.578 V | E | met |
| norton_drive_m10: the cold start's Norton drive against a rerun of its 0.6 V point | <= 5% | 0.54% | | | E | met |
| cold_start_wake (stretch): WAKE after a -10 dBm cold start from VOUT = 0 (Norton drive) | <= 50 us | 18.5 us | 23.0 us | 15.8 us | E | met (stretch) |
| cold_start_trip_to_wake (stretch) | reported | 6.2 us | 9.1 us | 4.0 us | E | printed |
| cold_start_rise (stretch): VOUT rise from 0.8 to 1.2 V | reported | 27.5 mV/us | 22.5 mV/us | 33.4 mV/us | E | printed |
| no_false_wake: least WAKE/VPU on ramps to trip - 20 mV and with VREF at 0 V or open | >= 0.9 | 0.9997 | 0.9994 | 0.9966 | E | met |
| iref_held_start: the reference held off at 0.9 V starts | 1 | 1 | 1 | 1 | E | met |
| rdy_by_078: VOUT at RDY on the 1 ms ramp | <= 0.78 V | 0.660 V | 0.745 V | 0.583 V | E | met |
| comp_delay: from zero overdrive on a 2 mV/us ramp | <= 2 us | 0.961 us | 0.968 us | 0.896 us | S | met |
| wake_vol: WAKE low level over VPU at VOUT 0.9 V, 47 kohm | <= 0.2 | 0.010 | 0.065 | 0.005 | S | met |
| limiter_i_1v2: limiter current at 1.20 V | <= 200 nA | 1.03 nA | 0.16 nA | 6.26 nA | E | met |
| limiter_v_clamp: VOUT at 0.5 mA | <= 1.85 V | 1.712 V | 1.802 V | 1.594 V | E | met |
| limiter_knee: 0.2 uA to 0.5 mA | <= 150 mV | 89.8 mV | 73.3 mV | 120.5 mV | E | met |
| settling_m11: residual of the -11 dBm crossing, % of its load current | <= 2% | 0.0003% | 0.0003% | 0.0009% | E | met |
| npn_collector_m11 (stretch): overlay collector current at the -11 dBm crossing | <= 100 nA | 389 nA | 121 nA | 2035 nA | E | printed |
| body_bias_m11 (stretch): peak DTMOS body forward bias there | <= 0.45 V | 0.677 V | 0.706 V | 0.633 V | E | printed |

The drawn blocks have their own configurations, signoff/rect.toml and signoff/limiter.toml, and
both end in SIGNOFF PASS in that CI run: zero DRC errors (the kit's KLayout deck and Magic's full
rules), an LVS match, and one row on the block alone, extracted.

| block | size | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| rect | 53.8 x 209.3 um (11,269 um^2) | rect_iout_m10: output current at -10 dBm with VOUT forced to 0.447 V | >= 44.72 uA | 57.47 uA | 53.92 uA (least) | 57.65 uA |
| limiter | 41.8 x 105.7 um (4,417 um^2) | limiter_v_clamp: VOUT at 0.5 mA | <= 1.85 V | | 1.802 V (most) | |

![rect layout](doc/rect-layout.png) ![limiter layout](doc/limiter-layout.png)

The pictures come from `make layout_png`. The layout fault of signoff/rect.toml (a PMOS Csp unit
strapped to the main node in every stage, tests/faults/rect_csp_on_main_node.patch) is caught by
LVS in the same run. signoff/rfwake.toml plants two circuit faults, each applied to a copy and
rerun at every corner: the comparator's VREF-enable NMOS gated from VOUT, which no_false_wake
catches, and the rectifier's main NMOS (both fingers) as standard VT in schematic and layout
alike, which pce_m10dbm_temp catches at ss_cold, 70 C (tests/faults/; design notes, circuit
faults).

The WAKE time after a burst (wake_burst_model) is a model figure: the burst bench fits the model at
its corner and runs it from VOUT = 0. The transistors of the limiter and the detector, driven by
the rectifier's Norton equivalent, take 0.6 to 0.8 us longer (cold_start_wake).

The -11 dBm and 0 dBm crossings lie where the limiter clamps, so the rectifier could give more than
the clamp lets VOUT show. The off-core match is tuned to the extracted core at tt and used at every
row and corner (benches/match.inc, `make match_input`); with both its capacitors at -10% and +10%
efficiency at tt reads 30.91% and 30.57% (doc/match-sensitivity.md). The npn stretch rows stay
printed as missed: with body = gate the body's forward bias is the gate drive, and junction leakage
limits it. Magic's extraction counts metal overlap across each MIM unit that the top plate shields
in silicon (about 5% of each unit); without it rect_m10 reads 30.85% at tt against 30.94%
(`make mim_check`, design notes).

Each bench prints its core time (core_s) in the CI log. CI wall time: 2,881 s (48 minutes) for
`make test` on 8 cores, alone on the machine, with the layouts, DRC, LVS, extraction and the
planted faults (the run of the commit "CI: pip into a virtual environment on PATH", with
PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME; every figure above was the same in it). That
is over the 30 minutes that CI aims at. The row pce_m10dbm_temp adds six rect_m10 runs, and the rectifier fault now reruns those
six (469 s for both faults). The longest bench is the model bench, 1,472, 1,636 and 1,448
core-seconds at tt, ss_cold and ff_hot, twice what it took before the rectifier's 70 C change and
over the ten minutes a corner that it aims at; why it doubled is not yet known. Most
rectifier searches closed in their first pair of points; rect_m10 took four to five points at
ss_cold and ff_hot and rect_phase four (563 core-seconds). The rectifier benches start each
search at the corner's crossing from the last runs of the design (and at 0 and 70 C, at that
temperature's crossing), so a design change that moves a crossing by more than a few millivolts
costs points and time until the starts in benches/rect_iv.py are brought up to date.
The whole list of what is unmet or not built is signoff/pending, which CI prints.

## Commands

The main job, the whole front end at tt from -11 dBm (production trim, rising trip, then the
free run from VOUT 10 mV below the trip; prints VOUT at the release, the trip and the WAKE time):

    make frontend

The tests (Python tests of the measurement code, then `signoff run` on each configuration in
signoff/; this is what CI runs):

    make test

Design-time runs outside CI, whose results are recorded under doc/:

| target | what it runs and writes |
|---|---|
| `make norton` | forced points of the RF path at -10 dBm (each corner) and 0 dBm (ss_cold), fitted to Norton drives in benches/norton_drives.toml and benches/norton_burst.inc, which the cold-start and burst benches read |
| `make power_budget` | the rectifier's power budget at the -10 dBm crossing, tt and ff_hot, on the schematic, which the match tuned to the extracted core leaves detuned (doc/power-budget.md, doc/power-budget-ff_hot.md; design notes, extracted core) |
| `make crossings` | each block's shortest benches at the four corner crossings (design notes, corner crossings) |
| `make match_input` | the rectifier's input at -10 dBm, tt, extracted, and the L-match arithmetic (recorded in benches/match.inc) |
| `make match_sensitivity` | vout_m11dbm and pce_m10dbm at tt with both match capacitors at -10% and +10% (doc/match-sensitivity.md) |
| `make mim_check` | rect_m10 at tt without Magic's metal overlap across the MIM units (design notes, extracted core) |
| `make layout_png` | the layout pictures doc/rect-layout.png and doc/limiter-layout.png |
| `make phase_sweep` | VOUT against the ports' phase difference from pi to 0 at tt, -14 and -10 dBm, rect and limiter extracted (signoff/phase/phase.toml; doc/phase-sweep.md, doc/phase-sweep.png, recorded on the rectifier before its main NMOS became two fingers on one drain) |
| `make model_curves` | the model, fitted at tt, against input power and load (doc/model-curves.md, doc/model-curves.png) |
| `make trim_samples` | the trim bench's 30 mismatch samples at tt: trimmed rising trip and hysteresis (doc/trim-samples.md, doc/trim-samples.png) |

## Tools the project needs

- `signoff`, the project's sign-off tool (on the machine's PATH, not part of the project): it runs
  the benches at the corners of signoff/corners.toml with the models of the kit and judges every
  row of signoff/rfwake.limits.toml and the project's own rows in signoff/rfwake.toml. Its last
  line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
  that failed stands in signoff/pending, which CI prints.
- ngspice (45), with the SKY130 kit under $PDK_ROOT (sky130A).
- Magic (8.3), which draws rect and limiter from layout/*.tcl (`make layout`, also part of
  `make test`); signoff runs Magic, netgen and KLayout for DRC, LVS and extraction.
- KLayout's Python module (in $PYTHON_EXE) for `make layout_png`.
- OpenVAF, which compiles model/rfwake.va for ngspice (`make model`, also part of `make test`).
- Python 3 with numpy and pytest (matplotlib for the plots); .ci/run installs the Python packages.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file: rect, limiter, divider, iref, comp; the levels above (detector, rfwake, and rf_path, the RF part alone for forced-VOUT runs), the overlays of the rectifier (rect_npn, the npn of each DTMOS; rect_wells, its well junctions), the project's copies of the kit's well diodes (parasitics) and the detector's estimated wire loads |
| layout/ | Magic Tcl scripts that draw rect and limiter from the kit's device generators, and the script of the layout pictures |
| benches/ | ngspice decks and Python command benches, the L-match include, the fitted Norton drives |
| rfwake/ | measurement code: port bookkeeping, forced-VOUT I-V and its crossing, the limiter and detector load line, efficiency, settling, threshold runs and trim search, reading ngspice output |
| signoff/ | the configuration (rfwake.toml), the locked limits and corners (copied unchanged), pending |
| model/ | the Verilog-A model of rect, limiter and detector (its fit is rfwake/modelfit.py) |
| tests/ | pytest tests, cases/ (inputs the project writes), faults/ (the planted faults) |
| doc/ | the datasheet, design notes, the review table (design_review.rst), the power budgets and the recorded runs with their plots |
