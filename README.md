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

RESULTS_TABLE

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
| docs/ | design notes, the review table |
