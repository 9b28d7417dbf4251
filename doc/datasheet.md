# rfwake datasheet

rfwake is an RF-powered wake-up front end in SKY130. It takes a differential 954 MHz carrier from
two 50 ohm ports, rectifies it into its own supply VOUT, and pulls the open-drain WAKE line low
once VOUT has risen past a trimmed 1.00 V. Nothing else powers it: the rectifier charges the
100 pF on VOUT, a shunt limiter keeps VOUT below 1.9 V at strong fields, and the detector runs from
VOUT too. A host microcontroller sleeps with its WAKE input pulled up and is woken when a reader
transmits nearby.

The rectifier is a three-stage cross-coupled rectifier with floating sub-circuits and dynamic
threshold (DTMOS) NMOS, after "RF Energy Harvesting using Cross-coupled Rectifier and DT MOS on
SOTB with Phase Effect of Paired RF Inputs" (section 2.2), moved from that paper's thin-box SOTB
process to bulk SKY130 (see the bulk-port changes below).

## Block diagram

```
 port A 50R - L-match -+                                   +------------ detector -------------+
 (off-core, Q_L 30)    RFP +------+ VOUT +- 100 pF, RL     | divider -VTAP------+              |
 port B 50R - L-match -RFN | rect |------+- limiter        |  T3..T0   HYS<-----+ comp ------- WAKE - 47k - VPU
  (phase B-A)              +------+      +- detector ----->| iref -NB, RDY----->|  ^ VREF      | (open drain,
                                                           +-----------------------------------+  active low)
```

| block | what it does |
|---|---|
| rect | Three stacked cross-coupled stages, each on its own rails (VSS to R1, R1 to R2, R2 to VOUT). The main NMOS pair is gated, and its body driven, by a floating sub-circuit node that a 0.5 pF capacitor lifts by the carrier's peak, so the NMOS sees about twice the drive of a plain cross-coupled stage. 1 pF couples each main node. |
| limiter | A shunt NMOS clamp on VOUT, biased from VOUT alone: two stacked diode drops set the onset near 1.64 V at tt, a mirror of gain 7 into 5.9 Mohm drives the clamp gate, and a 3.6 pF feed-forward capacitor from VOUT to the gate keeps the loop stable with 100 pF and catches fast edges. |
| divider | A 16 Mohm res_xhigh_po string with a 4-bit trim of about 8 mV a step at mid code and a hysteresis segment switched by the comparator. At mid code (1000) VTAP is 0.600 of VOUT. |
| iref | A self-biased nanoamp reference (about 10 nA a unit at tt) with its own start-up and a ready flag RDY. |
| comp | A two-stage comparator of VTAP against VREF, enabled only while RDY is high and VREF is valid, and the 5 V open-drain WAKE transistor. |

The IP contains no logic. Each trim bit drives its own switch and the comparator drives the
hysteresis switch directly, so no RTL simulation, Icarus reset test or OpenROAD flow applies.

## Pins

| pin | direction | description |
|---|---|---|
| RFP, RFN | input | Carrier from the two L-matched 50 ohm ports. Antiphase (pi) drives the rectifier differentially. |
| VOUT | output | Harvested supply, 0.9 to 1.9 V in operation. Carries 100 pF off-core and the load. |
| VSS | ground | Substrate and ground. |
| VREF | input | 0.600 V reference from the host through up to 100 kohm. Below about 0.4 V, or left open, WAKE stays released. |
| T3..T0 | input | Static trim straps, through 10 kohm to VOUT (1) or VSS (0). Code 1000 is mid scale. A 1 shorts its divider segment and raises the trip. The step is about 8 mV near mid code and grows with the code, so code 0000 is about -55 mV and 1111 about +65 mV from 1000. |
| WAKE | output | Open drain, active low, 5 V NMOS. Pulled up off-core by 47 kohm to VPU (1.62 to 1.98 V). Unpowered, it is released. |

## Operating conditions

| parameter | range |
|---|---|
| carrier | 954 MHz, total available power from both ports, phase difference pi nominal |
| VOUT | 0.9 to 1.9 V |
| VOUT load | 100 pF, and 10 kohm to 1 Mohm in the rows below |
| WAKE pull-up VPU | 1.62 to 1.98 V through 47 kohm |
| temperature | 0 to 70 C |
| VREF | 0.600 V through 100 kohm |
| sign-off corners | tt (27 C, VPU 1.8 V), ss_cold (0 C, 1.62 V, resistors and capacitors high), ff_hot (70 C, 1.98 V, low) |

## Off-core match

Each port has its own L-match: 37.5 nH in series, with 7.50 ohm for a Q of 30, and 0.22 pF shunt
at the rectifier. It was tuned to the extracted core at tt, -10 dBm and VOUT 0.53 V, where the
rectifier's input reads 1063 ohm in parallel with 0.483 pF (`make match_input`). One match serves
every power and corner. With both shunt capacitors moved by -10% and +10%, efficiency at -10 dBm
into 10 kohm reads 30.91% and 30.57% against 30.93%, and VOUT at -11 dBm moves by under 1 mV
(`make match_sensitivity`, doc/match-sensitivity.md).

## Electrical characteristics

The figures come from one CI run, `bash .ci/run`, which runs `signoff run signoff/rfwake.toml` at
the three sign-off corners. The source column gives what was simulated: E for rect and limiter
extracted from their layouts with the detector as schematic, S for schematic only, M for the
Verilog-A model. The phase sweep comes from `make phase_sweep`, recorded on the rectifier before
its main NMOS became two fingers on one drain (one 4 um finger, 3.36 um sub-circuit). Unless
stated, the input power is at phase pi, and VOUT carries 100 pF, 1 Mohm and the detector. At
-10 dBm into 10 kohm the efficiency is at least 20% at every corner at both ends of the
temperature range, 0 and 70 C.

| parameter | condition | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| VOUT | -11 dBm, 1 Mohm | 1.674 V | 1.769 V | 1.543 V | >= 1.10 V | E |
| VOUT | -14 dBm, 1 Mohm | 1.642 V | 1.723 V | 1.497 V | >= 1.0 V (stretch) | E |
| VOUT | 0 dBm, 1 Mohm, limiter clamping | 1.695 V | 1.789 V | 1.567 V | <= 1.90 V | E |
| efficiency VOUT^2/(RL Pin) | -10 dBm, 10 kohm | 30.94% | 28.01% | 30.62% | >= 20% | E |
| efficiency VOUT^2/(RL Pin) | -10 dBm, 10 kohm, at 0 C / 70 C | 30.84% / 28.13% | 28.01% / 23.86% | 33.23% / 30.62% | >= 20% | E |
| VOUT at 3pi/4 over VOUT at pi | -14 dBm, 1 Mohm | 0.909 | | | >= 0.60 | E |
| peak VOUT on a 0 dBm burst from 0 V | Norton drive at ss_cold | 1.697 V | 1.788 V | 1.578 V | <= 1.90 V | E |
| rising trip after trim | 30 mismatch samples, each with its own code | 0.9958 to 1.0042 V over all 90 | | | 0.96 to 1.04 V | S |
| hysteresis | the same samples | 77.0 to 90.0 mV over all 90 | | | 50 to 120 mV | S |
| rising trip before trim, sigma | mid code, 30 samples | 11.6 mV | | | reported | S |
| detector and limiter current | VOUT held at 1.2 V, from a transient | 0.211 uA | | | <= 0.6 uA | E |
| limiter current | VOUT 1.2 V | 1.03 nA | 0.16 nA | 6.26 nA | <= 200 nA | E |
| VOUT at 0.5 mA of clamp current | | 1.712 V | 1.802 V | 1.594 V | <= 1.85 V | E |
| limiter knee, 0.2 uA to 0.5 mA | | 89.8 mV | 73.3 mV | 120.5 mV | <= 150 mV | E |
| limiter phase margin | 100 pF, 1 uA to 1 mA of clamp current | 60.4 deg | 62.9 deg | 60.1 deg | >= 45 deg | E |
| VOUT at 90% of the reference current | slow ramp from 0 | 0.719 V | 0.754 V | 0.856 V | <= 0.9 V | E |
| VOUT at RDY | 1 ms ramp | 0.660 V | 0.745 V | 0.583 V | <= 0.78 V | E |
| WAKE time from trip - 10 mV | whole circuit, -11 dBm, 1 Mohm | 0.395 us | 0.463 us | 0.356 us | <= 10 us | E |
| comparator delay | from zero overdrive, 2 mV/us | 0.961 us | 0.968 us | 0.896 us | <= 2 us | S |
| WAKE low level over VPU | VOUT 0.9 V, 47 kohm | 0.010 | 0.065 | 0.005 | <= 0.2 | S |
| least WAKE over VPU with no wake due | ramps to trip - 20 mV, VREF at 0 V or open | 0.9997 | 0.9994 | 0.9966 | >= 0.9 | E |
| WAKE after a -10 dBm cold start | transistors on the Norton drive, 1 Mohm | 18.5 us | 23.0 us | 15.8 us | <= 50 us (stretch) | E |
| WAKE after a -10 dBm burst | model, 1 Mohm | 17.9 us | 22.4 us | 15.0 us | <= 50 us (stretch) | M |
| model VOUT error | -11 dBm, 1 Mohm | 0.054% | 0.042% | 0.078% | <= 10% | M against E |
| model VOUT error | -14 dBm, 1 Mohm | 0.040% | 0.220% | 0.297% | <= 10% | M against E |
| VOUT against phase | -14 dBm, pi to pi/2, earlier rectifier | 1.646 to 0.914 V | | | recorded | E |
| VOUT against phase | -10 dBm, pi to pi/2, earlier rectifier | 1.676 to 1.612 V | | | recorded | E |

rect measures 53.8 um by 209.3 um and the limiter 41.8 um by 105.7 um. Both are DRC-clean and
match their schematics in LVS (signoff/rect.toml, signoff/limiter.toml). The detector is not drawn
yet.

At -11 and 0 dBm the limiter sets VOUT, so those rows show the clamp rather than the rectifier.
Below the clamp the rectifier decides, which is why the efficiency row at 10 kohm and the model's
row at -14 dBm are the ones that follow a change of the rectifier.

## Typical curves

![VOUT and efficiency of the model](model-curves.png)

VOUT against input power at three loads, and efficiency against load at -10 dBm, from the model
fitted at tt (`make model_curves`, doc/model-curves.md). At -10 dBm the efficiency peaks near
50 kohm at about 51%, with VOUT near 1.6 V. Into 10 kohm the model reads 31.9% where the
transistors read 30.94%.

![VOUT against phase](phase-sweep.png)

VOUT against the ports' phase difference on transistors at tt (`make phase_sweep`,
doc/phase-sweep.md), recorded on the rectifier before its main NMOS became two fingers on one
drain. From pi to 3pi/4 VOUT hardly moves at -10 dBm, because the clamp holds it.
At -14 dBm it falls to 0.914 V at pi/2. At pi/4 and 0 no forced point settled: near 0 the ports
drive the rectifier in common mode and the floating sub-circuit nodes charge only from leakage,
so those phases are left without a figure (signoff/pending).

![Trimmed trip and hysteresis](trim-samples.png)

Trimmed rising trip and hysteresis over the 30 fixed-seed mismatch samples at tt
(`make trim_samples`, doc/trim-samples.md): 999.5 mV mean with 1.9 mV sigma, and 83.2 mV of
hysteresis with 3.4 mV sigma.

![Cold start](cold_start.png)

Cold start at -10 dBm from VOUT = 0 on transistors (benches/plot_cold_start.py, from the
cold_start bench).

![rect layout](rect-layout.png) ![limiter layout](limiter-layout.png)

The drawn rect and limiter (`make layout_png`).

## The Verilog-A model

model/rfwake.va holds one module for each block, each seen from VOUT, and is compiled with
OpenVAF (`make model`). The model bench fits it at every corner from the blocks' own transistor
runs in the same CI run, so it follows the design without hand edits.

| module | equations | fitted from |
|---|---|---|
| rfwake_rect | I = isc (1 - (V/voc)^m), with ln(isc) and voc quadratic in the differential drive's dB, the drive being P less phase_exp x 10 log10(sin^2(phase/2)) dB | ten forced points of the RF path at -15, -12 and -10 dBm (pi) and -10 dBm (3pi/4) |
| rfwake_limiter | gate node G with CF from VOUT, CG and RG to VSS, driven by the sense mirror exp(s0 + s1 x + s2 x^2)/RG; clamp current ic0 ln^2(1 + exp((G - vt)/(2 n ut))) | the limiter's DC sweep and a gate step from 0.8 to 1.0 V |
| rfwake_detector | VTAP = ratio x VOUT against VREF, the ratio stepping with the comparator's own state (hysteresis); a ready state that starts above v_ready with a time constant from tau_lo at 0.8 V to tau_hi at 1.2 V and gates the comparator; supply i_q + VOUT/r_div; WAKE through r_on | production trim and both trips, a fast ramp from 0 at 0.15 V/us with supply holds, a ramp to 0.8 V held there, a 1 ms ramp |

Hysteresis and delays are continuous-time states (ddt with feedback), because OpenVAF compiles
event functions such as cross and transition wrongly. The bench then runs the model with the
limiter and the detector at -11 dBm (the locked row) and at -14 dBm (a project row), phase pi,
1 Mohm and 100 pF, from VOUT = 0 until VOUT settles, and compares it with the transistors'
crossing at the same point. Neither power is in the fit. Both agree within 0.4% at every corner.

The reference starts more slowly at a low VOUT, so the model's start time constant runs from
34 us at 0.8 V to 12 us at 1.2 V (tt). WAKE then follows a -10 dBm burst from VOUT = 0 after
17.9, 22.4 and 15.0 us on the model (burst bench), against 18.5, 23.0 and 15.8 us on the
transistors of the limiter and detector driven by the rectifier's Norton equivalent (cold_start
bench), at tt, ss_cold and ff_hot. With one time constant, fitted on a fast ramp, the model had
woken at 13.3 us (tt).

## Bulk-port changes from the reference rectifier

The reference rectifier was built on 65 nm SOTB, where each transistor's body is a back gate
under a thin buried oxide and can be driven freely. In bulk SKY130 a body is a well with
junctions, so each connection of the reference had to be redone.

- **NMOS body tied to its gate, in its own p-well inside deep n-well.** Every NMOS of the main
  pair and of the floating sub-circuit sits in an isolated p-well (2.63 um by 7.10 um for each
  main NMOS, 2.11 um by 6.83 um for each sub-circuit NMOS), with the stage's deep n-well around
  it. Each main NMOS is two 5 um fingers on one drain. Its drain junction is the most
  forward-biased one (the drain dips below the low rail while the gate is high), and the shared
  drain halves its area, which keeps the gate drive up at 70 C. The p-well
  follows the gate, which lowers the threshold while the switch conducts, as in the reference.
  Without the deep n-well the p-well would be the substrate, which must stay at VSS.
- **PMOS body at its stage's high rail.** With body = gate the PMOS would forward-bias its
  n-well to p+ every cycle and make a vertical pnp into the substrate, a loss that no well can
  collect. With the n-well at the stage's high rail its junctions stay at or below zero bias
  except for a small overshoot while the switch conducts.
- **Deep n-well ties.** All three deep n-wells are tied to VOUT, the highest rail. The p-wells
  peak about 0.55 V above their stage's low rail (0.58, 1.06 and 1.53 V in stages 1 to 3 at tt,
  -11 dBm, VOUT held at 1.45 V, on the rectifier before its main NMOS became two fingers). A tie to each stage's own high rail would forward-bias p-well to
  deep n-well in every stage, while with VOUT they stay 0.87 and 0.39 V reverse in stages 1 and 2
  and within 0.08 V of zero in stage 3.
- **The vertical npn that the bulk process adds.** Each DTMOS is also an npn: n+ source or drain as
  emitter, p-well as base and deep n-well as collector. With body = gate its base is
  forward-biased for part of every cycle, and its collector current is drawn from VOUT. Every
  rectifier run carries it as an overlay, one transport-only device a MOS scaled to its n+ area
  (spice/rect_npn.sp). Its junction capacitances are zero there because rect already holds each
  junction once.
- **The body forward-bias limit.** With body = gate the body's forward bias is the gate drive, so
  it cannot be bounded separately. The current of the forward-biased junctions sets the limit
  instead, and the figure that matters is what the npn draws from VOUT. At the -11 dBm
  operating point (VOUT about 1.67 V at tt) the peak body-to-n+ forward bias reads 0.677 V at tt,
  0.706 V at ss_cold and 0.633 V at ff_hot, and the npn draws 0.39 uA, 0.12 uA and 2.03 uA of
  collector current, against 16 to 19 uA delivered into the load, the limiter and the detector (CI run,
  stretch rows body_bias_m11 and npn_collector_m11, whose 0.45 V and 100 nA aims the design does
  not meet).

## Comparison with the reference rectifier

The reference's measured figures are from its section 4 (4.1 with a matched board, 4.2 with a
signal generator and no match), on 65 nm SOTB at about 1 GHz. Ours are simulated on SKY130 at
954 MHz with an off-core match whose inductors have a Q of 30.

| figure | reference (measured) | rfwake (simulated, tt) |
|---|---|---|
| process | 65 nm SOTB, body as back gate | SKY130 bulk, body in an isolated p-well |
| VOUT at -14 dBm | about 1 V (section 4.1, Fig. 13) | 1.642 V into 1 Mohm with the detector, set by the clamp |
| peak efficiency at -10 dBm | 48% into 10 kohm (section 4.1, Fig. 14) | 30.94% into 10 kohm; about 51% near 50 kohm by the model |
| VOUT against phase, -10 dBm | 950 mV at pi to -100 mV at 0, 10 Mohm, no match (section 4.2) | 1.676 V at pi to 1.612 V at pi/2, 1 Mohm with the match, earlier rectifier; no figure at pi/4 and 0 |

The reference measured its rectifier alone into a resistor, while our -14 and -11 dBm figures
include the limiter and the detector, and VOUT is held below 1.9 V by the clamp. The power
budget at -10 dBm (`make power_budget`, doc/power-budget.md, on the schematic at tt, which the
match tuned to the extracted core leaves detuned, so 24 uW are reflected there) puts 46.3 uW of
the 100 uW in the channels of the main transistors while they conduct, 6.6 uW in the inductors'
series loss, 0.27 uW in the MOS junctions and 0.02 uW in the npn overlay. So the gap to the reference lies mostly in SKY130's
channel resistance at this drive, not in the bulk junctions. The phase dependence has the same
shape as the reference's, highest at pi and falling as the drive turns to common mode.

## What is not met

The rows that are unmet, and parts of the specification that are not built, are listed in
signoff/pending, which CI prints. The stretch rows on the npn (body_bias_m11 and
npn_collector_m11) are printed as missed and gate nothing.
