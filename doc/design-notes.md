# rfwake design notes

Each design failure met while building the front end: what failed, its cause, its fix. Figures
name the run that showed them (`signoff sim signoff/rfwake.toml BENCH --corner C`, schematic).

## limiter

- **Fatal model bins.** Standard NMOS and PMOS at W = 0.42 um, L = 20 um stop ngspice at ss
  ("Pclm is not positive"), and the standard PMOS at W = 0.55 um at ff. Cause: the kit's model bins
  at those sizes. Fix: PMOS at W = 1 um, NMOS at W = 0.64 um.
- **lvt stack, lvt clamp.** The onset sat at 0.83 to 1.06 V, and with an lvt clamp the knee reached
  0.20 V at ff_hot. Cause: lvt thresholds too low for a two-drop stack at nA. Fix: a standard NMOS
  diode under an hvt PMOS diode, and a standard-VT NMOS clamp whose gate must rise to about 0.55 V
  before it conducts, which gives more gain at the onset.
- **Soft knee.** With a 0.25 to 1 Mohm pull-down at the clamp gate the sense branch reached 0.2 uA
  before the clamp did, and the knee was 0.33 to 0.74 V. Cause: too little transresistance from
  sense current to clamp gate. Fix: a 5.9 Mohm res_xhigh_po pull-down, so only about 0.1 uA flows in
  the sense branches at the onset.
- **Unstable loop.** Without feed-forward the clamp gate's pole lay far below the loop's crossing:
  phase margin -41 deg at 100 uA and 28 deg at 1 uA (limiter_ac). Fix: a 5.4 pF MIM from VOUT to
  the clamp gate (1.8 pF gave only 46 deg at 1 uA), later reduced to 3.6 pF (below).
- **Onset spread with temperature (open).** The onset (0.2 uA) is 1.49 V at ff_hot against 1.75 V at
  ss_cold (limiter_dc), mostly from temperature (about -3.3 mV/K). It is placed so that the full
  clamp current stays below 1.85 V at ss_cold; at ff_hot it draws 42 nA at 1.4 V (mirror gain 7),
  which the -11 dBm row must carry.

- **Feed-forward against a cold start.** With CF = 5.4 pF the clamp conducted whenever VOUT rose
  faster than about 17 mV/us. From VOUT = 0 at -10 dBm it took 511 pC of the harvested charge
  before the trip, five times the 100 pC that the 100 pF itself needs, and VOUT crept at
  18.7 mV/us from 0.8 to 1.2 V, so the trip came 20.8 us after the start (cold_start, tt). Cause:
  CF dV/dt into the 5.9 Mohm RG lifts the clamp gate past its threshold for any rise faster than
  about 0.55 V / (RG CF). The feed-forward cannot go, because the loop needs it. With 2 fF in its
  place VOUT reached 1.67 V in 6 us and then swung between 0.73 and 1.88 V for the rest of the
  150 us run, and RDY never rose (cold_start, tt, scratch copy of the limiter). Fix: CF = 3.6 pF,
  with the mirror gain at 7 (next item).
- **Clamp level with the passives low.** At ss, 0 C with the resistors and capacitors at their low
  corner (the crossing ss_cold_passives_low) the clamp reached 0.5 mA only at 1.861 V, over the
  1.85 V of limiter_v_clamp, and with CF = 2.7 pF the phase margin there fell to 48.1 deg
  (`signoff sim signoff/crossings/crossings.toml limiter_dc limiter_ac --samples 0`). Cause: a low
  RG needs more sense current for the same gate voltage, so VOUT sits higher, and the MIM corner
  lowers CF. A wider clamp does not help, since G sets the current at the top of the knee (70 um
  instead of 50 um moved it by 5 mV). Fix: mirror gain 7 instead of 6, which gives 1.840 V there.
  The extra gain costs about 3 deg of margin, so CF went back up from 2.7 to 3.6 pF (51.3 deg).

We kept the feed-forward and chose its size from the runs below. Every figure is from the
schematic at tt / ss_cold / ff_hot (`signoff sim signoff/rfwake.toml limiter_ac cold_start
burst_overshoot`), and the margin with the passives low from the crossings configuration. The
last row is the committed limiter, and the other rows are scratch copies with only XCF (and XM3's
count) changed.

| CF, mirror gain | phase margin, deg | margin, passives low | trip after start, us | rise 0.8 to 1.2 V, mV/us | limiter charge to the trip, pC | WAKE after start, us | burst peak, ss_cold |
|---|---|---|---|---|---|---|---|
| 5.4 pF, 6 | 70.4 / 72.7 / 69.5 | 63.1 | 20.8 / 24.2 / 18.9 | 18.7 / 15.2 / 22.9 | 511 / 474 / 465 | 72.2 / 101.3 / 55.4 | 1.802 V |
| 3.6 pF, 6 | 61.5 / 63.7 / 61.4 | 54.2 | 14.2 / 16.5 / 12.9 | 28.0 / 22.7 / 34.2 | 316 / 291 / 285 | 66.0 / 92.8 / 50.1 | 1.802 V |
| 2.7 pF, 6 | 55.0 / 56.8 / 55.8 | 48.1 | 10.9 / 12.8 / 10.0 | 37.2 / 29.9 / 45.4 | 220 / 202 / 196 | 61.9 / 87.6 / 46.7 | 1.802 V |
| 1.8 pF, 6 | 46.3 / 46.9 / 48.9 | | 7.7 / 9.0 / 7.0 | 55.4 / 44.5 / 67.9 | 123 / 112 / 108 | 56.1 / 79.9 / 42.4 | 1.812 V |
| 2.7 pF, 7 | 52.4 / 54.4 / 53.0 | 44.7 | | | | | |
| 3.6 pF, 7 | 59.5 / 62.0 / 59.1 | 51.3 | 14.2 / 16.5 / 12.9 | 28.0 / 22.7 / 34.2 | 316 / 291 / 285 | 65.6 / 92.3 / 49.6 | 1.784 V |

With 3.6 pF and gain 7 the cold VOUT reaches the trip about a third sooner than with the first cut
and the clamp takes 40% less of the charge, while the phase margin stays at least 6 deg above the
45 deg row at every corner and crossing. 0.2 pF more on the clamp gate, an allowance for its
wiring, cost about 1.5 deg at 2.7 pF (scratch copy). The burst peak hardly moves, because a 0 dBm
rise turns the clamp on with any of these values. The gain moved the DC clamp down by 19 to 23 mV
(limiter_dc at tt / ss_cold / ff_hot): 1.02 / 0.16 / 6.24 nA at 1.2 V, 1.712 / 1.802 / 1.594 V at
0.5 mA and a knee of 89.8 / 73.4 / 120.3 mV. At the four crossings every limiter row and the burst
peak are met (1.840 V at 0.5 mA and 1.825 V peak with the passives low). Since the clamp moved, the
rectifier rows that sit on it move too: vout_max_0dbm at ss_cold reads 1.785 V against 1.803 V
(rect_0dbm, 256 core-seconds) and vout_m11dbm at ff_hot 1.543 V against 1.563 V (rect_m11,
388 core-seconds), both with the rectifier of the CI run.

The WAKE column was taken with the former ready flag, which held WAKE until 35 to 77 us after
the trip. With the one-unit ready flag (detector) RDY rises at VOUT 0.92 to 1.23 V, so WAKE comes
with the later of RDY and the trip, and the feed-forward's creep sets both. WAKE then comes at
21.5 / 27.1 / 19.6 us with 5.4 pF and gain 6, 17.0 / 23.1 / 14.0 us with 3.6 pF and gain 7, and
15.7 / 20.6 / 13.2 us with 2.7 pF and gain 6 (cold_start, scratch copies for the first and last).
The committed limiter wakes the host 4.0 to 5.6 us sooner than the first cut.

### Layout

- **MIM spacing.** Magic flagged capm.11 on the metal3 island that takes CF's top plate down to
  metal2: it sat 0.9 um from the lower unit's capm, and the rule asks 1.34 um from any unrelated
  metal3. Fix: the island and its via stack moved 1 um further down.
- **Stale cell.** After that move the same error came back at the old place. Cause: `load limiter`
  in build/layout/ read the previous run's limiter.mag, so the script painted over the old wiring.
  Fix: layout/limiter.tcl deletes limiter.mag before it loads the cell.

## detector

- **Reference loop without a defined point.** The first triode "resistor" MR had its gate on NB;
  with every device in weak inversion the loop either died or ran up to uA. Fix: MR's gate on a
  two-diode bias node.
- **Model length limit.** A 100 um long lvt device gave "could not find a valid modelname": the
  kit's lvt models stop at L = 20 um. Fix: five 20 um devices in series.
- **WAKE device bins.** nfet_g5v0d10v5 at W = 20 um, L = 0.5 um, nf = 4 gave "Fatal: Pclm is not
  positive" at 0 C at all corners, and one 16 um device left VOL at 1.05 V at ss, 0 C, VGS 0.9 V.
  Fix: six 16 um devices in parallel.
- **Reference start-up.** The first start-up relied on an off NMOS's leakage to pull its sense node
  low against a PMOS copy of the loop current; in the zero-current state the copy's own leakage
  held the node high, so the injector never turned on (startup: the reference ended at 0.09 nA on
  the 1 s ramp, tt; trim could not trip at ff_hot). A sink with its gate at VOUT could not be made
  small enough either (4 x 0.42/20 drew 35 nA at 0.8 V and 0.8 uA at 1.9 V), and a diode stack
  alone was too weak near VOUT (held start at ss_cold not started after 20 ms). Fix: a wide NMOS
  held off (a leakage sink) beside a six-diode stack and a MIM capacitor on the sense node; two
  injectors, into NB and into MR's gate node. Held at 0.9 V from the off state it now starts at
  every corner (905 us tt, 7.7 ms ss_cold, 15 us ff_hot: startup, with the one-unit ready flag on PG).
- **Loop with only a zero-current state.** With MD's W/L at least MR's the loop cannot run. Fix:
  MR's W/L larger than MD's by more than 1/0.83.
- **Line regulation.** The first reference moved about 15% from VOUT 0.9 to 1.9 V (channel-length
  modulation of the PMOS mirror, and MR's gate bias moving). A ramp transient overstated it by about
  7% (it includes C dV/dt): line regulation is now read from DC sweeps of the cell. Fix: an NMOS
  cascode on M2 and low-voltage cascodes on the PMOS mirror (MQ W 8 L 4, bias MPB W 0.42 L 20); now
  within about 3% from 0.8 to 1.9 V.
- **RDY threshold.** Comparing one PMOS unit with 0.8 of an NMOS unit raised RDY as soon as the loop
  conducted at all; a single NMOS threshold on PG moved the wrong way over corners (0.34 V tt,
  0.92 V ss_cold). Fix: a replica of the branch that starves first (MR's gate branch) at a higher
  current density, compared with a 7/8 copy.
- **RDY late on the 1 ms ramp.** The half-unit replica rose at 0.844 V (tt) and 0.949 V (ss_cold)
  against the 0.78 V budget (startup, rdy_by_078). Cause: its two stacks put about 1.5 pF of gate on
  Y, charged from half a unit. Fix: the replica carries one unit into stacks of 90 um instead of
  216 um (2.5 times MD's current density instead of 3), so Y carries about 0.3 pF from twice the
  current. RDY now rises at 0.650, 0.745 and 0.605 V at tt, ss_cold and ff_hot (startup).
- **RDY crowbar at ff_hot.** The replica's output low level drifted to 0.2 to 0.6 V, so 0.5 uA ran
  through the RDY inverter at 1.9 V. Fix: MZU L 4 and a standard-VT NMOS in that inverter.
- **False wake at ff_hot.** The comparator's second-stage PMOS leakage beat its one-unit sink while
  its gate sat only 30 to 100 mV below VOUT, so WAKE fell at VOUT 0.48 to 0.95 V on the 1 ms ramp.
  Fix: MP5 W 0.42 L 4 (was W 1 L 0.5), MN5 two units.
- **Operating point overflow at ss_cold.** The kit's res_xhigh_po model overflows ("out of range
  for ^") in Newton iterations of an operating point with the divider or the limiter attached, an
  ngspice error that voids the run. Fix: the detector benches and the whole-circuit benches solve no
  operating point; their transients start from zero (uic) with VOUT ramped up from 0.
- **Comparator offset read as negative delay.** The first comp_ramp deck timed the delay from VTAP
  crossing VREF's node; the comparator's offset (a few mV) made it negative (-1.7 us at tt). Fix:
  the delay is timed from the comparator's own near-static trip, taken on a 0.2 mV/us ramp first;
  the offset is printed beside it.
- **Mismatch samples that never wake.** On the threshold bench that waits for RDY and EN (held at
  0.80 V, 1 ms limit), draws 2, 5, 6, 13, 23, 25, 26 and 27 failed at every corner, 15 also at
  ss_cold and ff_hot, 8 also at ff_hot, so 22, 21 and 20 of 30 met both trim rows. Each failing
  draw printed the same state at the end of the hold at tt: RDY 0.000, NE 0.800, EN 0.000, D 0.000,
  HYS 0.800 (trim, --samples 30, tt). Two causes, read from the replica's nodes in a 0.80 V hold
  at tt and from each device's drawn threshold shift (ngspice `show`, against a run without
  mismatch):
  - The 7/8 comparison. MRP (the replica's PMOS) drew a higher threshold magnitude than MZP (the
    7/8 copy), so the replica's unit fell short of the copy and Z stayed high although the replica
    had headroom (Y 23 to 75 mV below RP). With W 2 and W 1.75 at L 8 the pair's difference has a
    sigma of 4 mV, and about 5 mV (12.5%) flips the flag.
  - A starved replica. MP2, the core's PMOS diode, drew a higher threshold magnitude, which raises
    the loop's current two to three times, so NG and Y sat 50 to 100 mV higher and the replica ran
    out of headroom at 0.80 V (RP within 10 mV of Y).

  The fix is in the flag alone. MRP and MZP are now W 8 and W 7 at L 16 (a sigma of 1.4 mV for
  their difference) and carry one unit and 7/8 of one, and the stacks are shorter (previous
  bullet), which puts Y lower. Resizing keeps each device's draw (the core's current per draw moved
  by less than 0.1 nA), so the table compares the same draws. Afterwards every one of the 30 draws
  meets both trim rows at every corner (trim, --samples 30, each corner); the flags are high 30 to
  37 us, 38 to 63 us and 27 to 30 us after the start at tt, ss_cold and ff_hot. The margin is
  thin in the high-current draws: on a 10 ms ramp at ss, 0 C (scratch runs, MIM at nominal) the
  latest of the 30 draws raised RDY at 0.785 V (draw 5, then 26 at 0.781 V), 15 mV under the
  bench's 0.80 V hold.
  The cost is in start-up margin and current. iref_startup reads iref's whole supply current, of
  which the flag is now about 1.5 units and reaches its value late on the 1 ms ramp. That figure
  moved from 0.787, 0.853 and 0.728 V to 0.864, 0.881 and 0.815 V (limit 0.9 V), and to 0.897 V at
  the ss_cold_passives_low crossing (was 0.863 V). MP1's own current reaches 90 % no later than
  before (0.785 V against 0.816 V at ss, 0 C, in scratch runs). iref draws 60.1 nA at VOUT 1.2 V
  (was 55.5 nA) against the plan's 60 nA.

  | draw | unit current at tt | MRP weaker than MZP by | MP2 threshold shift | Z, Y, RP at 0.80 V before (V) | cause | after: trip (V) at tt / ss_cold / ff_hot | after: hysteresis (mV) |
  |---|---|---|---|---|---|---|---|
  | 2 | 24.8 nA | 5.2 mV | +3.8 mV | 0.688, 0.698, 0.705 | both | 0.9991 / 1.0003 / 0.9990 | 78.9 / 74.2 / 78.7 |
  | 5 | 30.3 nA | 5.4 mV | +4.1 mV | 0.714, 0.716, 0.721 | both | 0.9987 / 1.0001 / 0.9985 | 76.4 / 70.3 / 75.9 |
  | 6 | 13.7 nA | 5.9 mV | +1.2 mV | 0.677, 0.640, 0.667 | ratio | 1.0031 / 0.9961 / 1.0029 | 82.5 / 79.0 / 82.0 |
  | 8 (ff_hot) | 0.84 nA | 5.5 mV | -2.3 mV | 0.153, 0.486, 0.670 at tt | ratio | 1.0039 / 0.9966 / 1.0033 | 92.8 / 90.2 / 87.8 |
  | 13 | 14.8 nA | 8.9 mV | -1.1 mV | 0.696, 0.635, 0.658 | ratio | 1.0025 / 1.0032 / 1.0024 | 81.8 / 78.6 / 81.5 |
  | 15 (ss_cold, ff_hot) | 11.8 nA | 4.5 mV | +1.6 mV | 0.392, 0.622, 0.656 at tt | ratio | 0.9995 / 1.0000 / 0.9996 | 82.3 / 81.4 / 82.0 |
  | 23 | 28.2 nA | 1.1 mV | +4.8 mV | 0.651, 0.708, 0.714 | starved | 0.9995 / 1.0007 / 0.9994 | 81.6 / 73.3 / 81.3 |
  | 25 | 7.9 nA | 5.9 mV | -0.5 mV | 0.686, 0.578, 0.653 | ratio | 0.9969 / 0.9976 / 0.9968 | 83.0 / 82.1 / 82.2 |
  | 26 | 33.0 nA | 2.3 mV | +5.1 mV | 0.707, 0.724, 0.729 | starved | 1.0000 / 1.0017 / 0.9999 | 82.0 / 70.8 / 81.7 |
  | 27 | 16.4 nA | 4.3 mV | +0.2 mV | 0.633, 0.657, 0.676 | both | 1.0002 / 1.0008 / 1.0002 | 84.4 / 82.7 / 84.2 |

  The unit current is MP1's at VOUT 1.9 V on a 10 ms ramp (nominal draw 12.3 nA); a positive MP2
  shift is a higher threshold magnitude. The nominal draw sits at Z 0.144, Y 0.628, RP 0.660 V.
- **Reference current spread over mismatch.** The unit current ranged from 0.34 to 33 nA over
  the 30 draws at tt, and every comparator bias, the idle current and the delay scale with it. A
  fit over the draws moved NG by 18.8 mV per mV of MP2's threshold shift (r = 0.88), and by 9 to
  12 mV per mV for M1, MP3 and MD. Cause: MD and MR sat in weak to moderate inversion (an
  inversion coefficient of about 2), where the diode MD and the triode MR follow the same
  exponential in NG. Their current ratio then hardly depends on NG and the loop is close to its
  degenerate point, so every offset in VX is amplified. Fix: a core that sets its current by a
  ratio in moderate-to-strong inversion. M2 is eight times M1 (VX about 70 mV), MR is four and MD
  six lvt NMOS of W 0.42 L 20 in series (W/L ratio 1.5), so both run at an inversion coefficient of
  about 8, and the PMOS mirror is W 8 L 16. An EKV estimate gives about 4 % of current per mV of
  offset in VX, against 10 % for the old sizes before the loop's own amplification. The unit is
  about 10 nA at tt (was 12.3 nA), and iref draws 52.7 nA at VOUT 1.2 V, tt (was 60.1 nA; iref
  alone, scratch). The trim bench prints the unit for every sample (iref_unit_na, M1's current at
  VOUT 1.2 V) and the stretch row iref_unit_spread gives its sigma over mean. With this core and
  the start-up of "Tried core latched in the cold start" below:

  | corner | unit current over 30 draws | sigma/mean | run |
  |---|---|---|---|
  | tt | 5.98 to 14.45 nA | 16.6 % | trim, 30 samples (build/ref2_trim_tt) |
  | ss_cold | 5.28 to 13.56 nA | 17.7 % | trim, 30 samples (build/ref2_trim_ss_cold) |
  | ff_hot | 9.76 to 17.24 nA | 10.9 % | trim, 30 samples (build/ref2_trim_ff_hot) |

  The nominal unit is 9.8 nA at tt, so 28 of the 30 draws at tt lie within 30 % of it. The
  outliers are draws 8 (-39 %) and 11 (+47 %), the lowest and highest at every corner. In scratch
  runs of iref alone (30 other draws, M1's current at 1.2 V) the spread was -23 to +28 % at tt,
  -24 to +30 % at ss, 0 C and -17 to +20 % at ff, 70 C. Turning one group's mismatch off at a
  time (scratch, tt) showed that M1 and M2, MP1 and MP2, MP3 and the MR and MD stacks each carry a
  similar share.
  The trim rows are met on all 30 draws at every corner with it (the same runs: 0.9963 to
  1.0037 V and 74.3 to 93.3 mV at tt, 0.9966 to 1.0037 V and 73.8 to 92.3 mV at ss_cold, 0.9963
  to 1.0044 V and 74.6 to 92.6 mV at ff_hot). The core was taken out once because it latched in
  the cold start, and came back with the start-up described below.
- **Slow start of the tried core.** With the start-up unchanged, the tried core reached 90 % of its
  current on the 1 ms ramp only at 0.87, 0.80 and 0.89 V (M1's current, iref alone, scratch) and
  its supply current at 0.90, 0.79 and 0.93 V, over the 0.9 V of iref_startup at ff_hot. Cause:
  the loop's own time constant is about 60 us (a 3 nA pulse into NG at VOUT 0.9 V, tt, decayed
  with 55 to 70 us; the old core gave 35 us), and the start-up let go at the first nanoamp of loop
  current, near VOUT 0.6 V with the core at about 75 %, which then crept up with that time
  constant. A capacitor on PG, a weaker leakage sink and longer injectors made it worse or moved
  the final current. Fix: a second sink on S, XSN (W 0.42 L 16 on NB, about a tenth of M1's
  current). Since M1 carries the injected current too, S is released only once the loop's own
  current is about a tenth of the injection, so on a fast ramp the core arrives from above. A half-unit
  XSN latched the loop at 7 to 13 uA at ff_hot (injectors on, NB high), and a tenth did not latch
  in any of the 30 draws at any corner (scratch, VOUT 0 to 1.2 V, held 1.5 ms, then 0.8 and
  1.9 V). With it iref_startup read 0.721, 0.756 and 0.786 V (against 0.864, 0.881, 0.815 V) and
  the held start took 403 us, 4.85 ms and 16 us (startup at each corner). This XSN latched in the
  cold start and is now a fortieth of M1 (see "Tried core latched in the cold start").
- **RDY and the reference's 90 % with the tried core.** On the 1 ms ramp RDY rose after the core
  is at its current: RDY at 0.670, 0.766 and 0.627 V (rdy_by_078, startup) while M1's current
  has passed 90 % for good at 0.42, 0.58 and 0.33 V (scratch, iref alone). The flag compares its
  replica with a 3/4 copy (was 7/8): the 1/8 margin discharged Z with 1.1 nA and RDY rose at
  0.785 to 0.793 V in several draws at ss, 0 C on the 1 ms ramp (scratch), and 3/4 gives 0.751
  to 0.775 V there. On the 1 s ramp RDY still rises before the reference reaches 90 %: at 0.447,
  0.493 and 0.521 V against 0.721, 0.756 and 0.744 V (vout_rdy_slow and vout_ready_slow,
  startup). The replica's stack sits below NG with the new core, so the flag marks headroom of
  its own branch, not 90 % of the core. A replica that starves above the core's 90 % point must
  also rise by 0.78 V on the 1 ms ramp at ss_cold, and the core's static 90 % point there is
  0.74 V, which leaves a window of about 40 mV. This was not attempted. The comparator stays
  released on every ramp (no_false_wake and no_false_wake_powerup met at every corner).
  With the start-up of the next item the figures are RDY at 0.449, 0.493 and 0.503 V against
  0.719, 0.754 and 0.751 V on the 1 s ramp, and rdy_by_078 0.670, 0.771 and 0.590 V (startup,
  build/ref2_startup_tt, build/ref2_startup_ss_cold, build/ref2_startup_ff_hot). The window at
  ss, 0 C is now 26 mV, between the core's 90 % point on the slow ramp (0.754 V) and the 0.78 V
  budget. On the 1 ms ramp there the core conducts only from about 0.72 V (PG leaves VOUT near
  0.64 V and S lets go at 0.72 to 0.73 V, scratch, iref alone), and Z then needs about 20 us, or
  40 mV of the ramp, to fall. A flag that waits for 90 % would have to rise inside that window
  on both ramps with no time to spare for Z, so RDY still marks the replica's headroom.
- **Tried core latched in the cold start.** On the cold-start bench at ff_hot the tried core
  never let go of its start-up. WAKE stayed at VPU for the whole 150 us while VOUT reached its
  clamp at 1.53 V, with NB at 0.87 V, NG at 1.50 V, PG at 1.01 V, S at 0.22 V and RDY low
  (cold_start, ff_hot, build/ref2_base_cold_ff, and the same deck with the reference's nodes
  saved). iref alone with VOUT stepped from 0 in 2 us latched the same way at 1.53 and 1.9 V,
  not at 1.2 V (scratch, ff_hot). Cause: the start-up sink XSN sits on NB and so counts MSA's
  injection. In that state MSA puts 5.5 uA into M1, while the loop (NG pulled to VOUT by MSB, PG
  only 0.5 V below VOUT) carries 0.39 uA through MP2 (scratch, iref alone, 1.53 V). XSN at a
  tenth of M1 then out-pulls MS2, S stays low and the injectors stay on. The slow ramps in the
  scratch runs of the previous items never reached that state.
  Holding S until the loop carries a share of the injection is the same comparison as the latch,
  so the hold can be kept only with that share well below what the loop can carry. We found the
  boundary at ff_hot with VOUT stepped to 1.9 V (scratch). With MSA and MSB at L 2, XSN at 0.8 of
  a tenth latched and at 0.67 of a tenth did not. With XSN at a tenth, the injectors latched at
  L 3 and did not at L 4. Fix: XSN is four W 0.42 L 16 in series, a fortieth of M1 and about three
  times inside that boundary, and MSB is W 1 (was 0.42). The wider MSB brings the core up sooner
  once S lets go at ss, 0 C (S released at 0.720 V instead of 0.731 V and RDY at 0.763 V instead of
  0.773 V on the 1 ms ramp, scratch, iref alone). It does not move the boundary, because XSN at 0.8
  of a tenth still latched with it. With the fix, S let go within 4.4 us of the start of a 2 us step
  to 1.53 or 1.9 V at ff_hot, 3.9 us at tt and 4.5 us at ss_cold (1.9 V), and also in draws 3, 8,
  11 and 17 at ff_hot stepped to 1.9 V (scratch). Tried on the way and dropped:
  - Injection into NB alone (MSB taken out). S stayed at 0 V and NG at 0.34 V after a step to
    1.9 V at ff_hot, because MC, whose gate is NG, keeps M2's branch off.
  - A PMOS with its gate on NG in series with MSA, to stop the injection into NB once MSB has
    lifted NG to VOUT. It let go after 108 to 126 us at ff_hot, and on the 1 ms ramp at ss, 0 C
    it never let go (630 nA at 1.9 V), with NG high and NB low as in the item before.
  - Weaker injectors with XSN unchanged (L 8): no latch, but rdy_by_078 read 0.830 V at ss_cold
    (startup, build/ref2_v2_startup_ss_cold), and L 4 with XSN at a twentieth read 0.800 V
    (build/ref2_v6_startup_ss_cold). The injectors' strength at low VOUT sets how soon the core
    conducts at ss, 0 C.
  - XSN at a fortieth with MSB at W 0.42 met every startup row, with rdy_by_078 at 0.777 V at
    ss_cold and iref_startup at 0.883 V at ff_hot (startup, build/ref2_v5_startup_C).

  With the fix (C is the corner in a run's name):

  | figure | tt | ss_cold | ff_hot | run |
  |---|---|---|---|---|
  | WAKE after the cold start (cold_start_wake, at most 50 us) | 22.3 us | 28.4 us | 19.0 us | build/ref2_cold |
  | iref_startup (at most 0.9 V) | 0.763 V | 0.754 V | 0.891 V | build/ref2_startup_C |
  | rdy_by_078 (at most 0.78 V) | 0.670 V | 0.771 V | 0.590 V | build/ref2_startup_C |
  | held start | 890 us | 6.25 ms | 15 us | build/ref2_startup_C |
  | iref alone at VOUT 1.2 V | 52.1 nA | 46.9 nA | 73.6 nA | scratch |

  The startup bench at the crossings gives iref_startup 0.890 and 0.754 V and rdy_by_078 0.590
  and 0.771 V at ff_hot_lowvdd and ss_cold_highvdd (build/ref2_startup_ff_hot_lowvdd,
  build/ref2_startup_ss_cold_highvdd), with the held start and no_false_wake_powerup met. The
  margins left are thin at two places. iref_startup at ff_hot is 9 mV under its limit, because the
  weaker XSN lets go earlier and the core then creeps up with its 60 us time constant. rdy_by_078
  at ss_cold is 9 mV under its limit, set by the core's own headroom (previous item).
  The other detector rows are met at every corner: comp_delay, wake_vol and comp_pre_trip
  (comp_ramp, build/ref2_comp_C), no_false_wake (nofalse, build/ref2_nofalse_C), and idle_current
  at tt, 0.212 uA (idle, build/ref2_idle_tt). The idle bench solves an operating point, and at
  ss_cold, outside that row's corner, it stopped with the limiter's overflow of "Operating point
  overflow at ss_cold" (build/ref2_idle_ss_cold). frontend at tt meets function and
  frontend_start_released (build/ref2_frontend_tt).
- **Start-up margins over the mismatch draws.** Over 30 draws the startup bench read
  iref_startup 0.863 to 0.920 V at ff_hot, over 0.9 V in draws 1, 2, 13, 22, 23, 25 and 28, and
  rdy_by_078 0.759 to 0.7805 V at ss_cold, over 0.78 V in draw 12 (`signoff sim
  signoff/rfwake.toml startup --corner C --samples 30`). The nominal draw met both.

  The ff_hot reading always came from the 1 ms ramp, and on the 1 s ramp the same draws reached
  90 % at 0.741 to 0.780 V. In draw 13 the start-up let go at 0.554 V and the core then lagged
  its static current with a time constant of about 60 us. That lag alone would not reach the
  limit. The reading went over 0.9 V because iref's whole current still climbed by 9 to 11 %
  between 0.8 and 1.9 V at ff_hot, so 90 % of the final value came only on that slow climb. Most
  of the climb was the off-state leak of MSB (then one W 1 L 2, gate S about 10 mV below VOUT)
  into NG, 0.38 nA at 0.6 V and 0.60 nA at 1.8 V, which the loop multiplies. With MSB's drain
  moved to VOUT (iref alone, 20 ms ramp, ff_hot, scratch) the unit's rise from 0.8 to 1.85 V fell
  from 5.9 to 2.6 %.

  At ss_cold the flag was late because the core conducted late. In draw 12 the core carried
  0.03 nA at 0.68 V and 8.8 nA at 0.72 V while the injectors ran, because PG and its 640 um^2
  of PMOS gate are pulled down only by M2, whose gate NB the injection lifts. Z then fell with
  only 1.2 to 1.4 nA of difference between the replica and its copy, and crossed the inverter's
  threshold at 0.78 V. The copy was meant as 3/4 of the replica but carried 0.81 at ss, 0 C: the
  kit bins the lvt PMOS by width, and the bins below W 7 um carry more current per um than
  MRP's W 8 bin (W 6 gives 0.81, W 5 0.75, W 4.8 0.72).

  | attempt | change | iref_startup, ff_hot, 30 draws | rdy_by_078, ss_cold, 30 draws |
  |---|---|---|---|
  | before | | 0.863 to 0.920 V (7 over) | 0.759 to 0.7805 V (1 over) |
  | 1 | MSB as two W 1 L 2 in series, MZP and MZQ W 4 | 0.847 to 0.886 V | 0.746 to 0.776 V |
  | 2 | as 1, with MSA W 0.84 and MZP, MZQ W 5 | 0.847 to 0.877 V | 0.743 to 0.759 V |
  | 3 | as 2, with MZP, MZQ W 4.8 | 0.845 to 0.879 V | 0.740 to 0.754 V |

  Attempt 1 met both rows with 4 mV to spare at ss_cold. Attempt 2 widened MSA so that NB is
  lifted harder and PG slews sooner, and attempt 3 moved the copy off the bin edge. Attempt 3 is
  kept. The two added devices change the draws of the devices after them, so the draws of the
  attempts are not those of the first runs. The wider MSA costs latch margin: with VOUT stepped
  from 0 to 1.9 V in 2 us at ff_hot (iref alone, scratch), XSN at a twentieth of M1 let go and a
  fifteenth latched, so the fortieth keeps about two times margin (three before). The kept
  design let go after that step at every corner in the nominal draw and in draws 1 to 10 at
  ff_hot. Without MSB's leak the unit at ff_hot spreads a little more (iref_unit_spread 11.6 %
  against 10.9 %), since the leak was common to every draw. The cost is in the flag: on the 1 s
  ramp RDY now rises at 0.382, 0.386 and 0.469 V at tt, ss_cold and ff_hot (was 0.449, 0.493
  and 0.503 V), so it marks the replica's headroom even earlier.

  The attempts' runs used the startup deck as it was, whose `reset` before the 1 ms ramp dropped
  `option method=gear` (one draw read 0.886 V with the default method against 0.873 V with
  gear). The deck now sets the method again after the reset, and the held instance's .ic names
  the new node between MSB and MSC. On that deck the kept design reads iref_startup 0.843 to
  0.865 V at ff_hot and rdy_by_078 0.740 to 0.754 V at ss_cold over the 30 draws, and 0.719,
  0.754 and 0.856 V and 0.660, 0.745 and 0.583 V on the nominal draw at tt, ss_cold and ff_hot
  (`signoff sim signoff/rfwake.toml startup --corner C --samples 30`, build/st_30). With the
  kept design, trip_rise_trimmed over 30 samples read 0.9959 to 1.0042 V and hysteresis 77.0 to
  90.0 mV at the three corners, and iref_unit_spread 16.6, 17.7 and 11.6 % (trim, 30 samples,
  before the deck change, which does not touch the trim bench).
- **Held start over the draws.** held_start_ok compares the held instance with the ramped one
  within 10 %, and the two draw different mismatch, so it read 0 in 11 of 30 draws at ff_hot and
  17 of 30 at ss_cold although the held instance started in every draw (it ended at 51.8 to
  81.5 nA and 28.3 to 60.0 nA). The row judges the nominal draw, where it is met. It stays open
  in signoff/pending.
- **Model bins.** Many devices in iref sit on a bin edge of the lvt cards (edges at W 1, 3, 5
  and 7 um and at L 1, 2, 4 and 8 um), for example MQ, MC, MRQ and MZQ at L 4 and M1, M2 and
  MS2 at L 8. Only the flag's copy was moved off its edge, and the others were not studied.
- **Scratch runs drew another mismatch.** Rerunning a bench deck by hand gave the opposite result
  (tt sample 6 asserted). Cause: signoff's .spiceinit sets ngbehavior=hsa, which changes how the
  mismatch is drawn. Fix: scratch runs use that .spiceinit.

## rect and the match

- **Measure names shadowing nodes.** A .meas result named like a node (r1, na1) shadows v(r1), so
  nodes read exactly 0 V. Fix: every measure name in rect_iv starts with m_.
- **ngspice pipe mode silent.** `ngspice -p` on a pipe stays block-buffered once a circuit is
  sourced, even under stdbuf. Fix: the bench runs ngspice on a pseudo-terminal.
- **Stop kept firing.** `stop when` fired again at the old time after `resume`. Fix: `delete all`
  before each new stop.
- **Step charge judged as current.** The first window after each VOUT step (the 100 pF step charge)
  was judged as a settled mean. Fix: one window is run and discarded after each step.
- **Detuned match.** The first match assumed 0.168 pF of rectifier input capacitance; the rectifier
  presents 0.32 to 0.38 pF per port at every drive tried, so only 0.31 V peak reached the ports at
  -11 dBm and VOUT was 0.45 V (rect_iv m11, tt, first cut). The match arithmetic itself was right:
  driving a linear 1.44 kohm // 0.168 pF load it delivered 59.2 of 79.4 uW. Fix: retuned to 0.36 pF
  (R 2.0 kohm, L 52.1 nH, loss 10.4 ohm, Cm 0.161 pF); 0.37 V peak at -11 dBm.
- **Start state far from the operating point.** The DC operating point leaves the stage 2 and 3
  sub-circuit nodes near 0 V, below their stage's low rail, and the small clamp devices lift them by
  about 0.15 mV a cycle. Fix: the bench's .ic puts the rails at k/3 of VOUT, the NMOS sub-circuit
  nodes at their low rail, the PMOS ones at their high rail. Starting the NMOS nodes at low rail + Vp
  instead stops ngspice ("timestep too small").
- **Csp too small.** Csp 0.25 pF passed too little swing to the gates. Fix: 0.5 pF, the paper's
  value.
- **Efficiency at -10 dBm (open, three attempts).** First cut 0.5% (detuned match); retuned match
  about 14% (30.9 uA at 0.45 V, scratch run at tt, against 45 uA for 20%); main devices at twice the
  width with the match retuned for 1.1 kohm: still about 32 uA at 0.45 V. Cause: conduction starts
  only near Vp 0.33 V, and the stage-3 p-well to deep n-well (VOUT) junction clamps the gate swing
  (with the deep n-wells tied to 2 V the same point gave 61 uA). On the rebuilt bench (RF path
  alone, load line with the limiter and detector) the unchanged design reads 10.5%, 6.7% and
  11.4% at tt, ss_cold and ff_hot (rect_m10 in the CI run), lower than the former bench's 14%
  estimate at tt, which took its first point at 0.45 V.
- **Body forward bias (open).** About 0.58 V at -11 dBm, tt, against the 0.45 V bound of
  design-review F1; about 140 nA flows into the deep n-wells at VOUT 1.45 V (0 V sources on the
  ties, scratch run).
- **Collector current read as zero.** rect_iv printed npn_ic_na = 0 although current flowed:
  `delete all` before each transient segment also removes the deck's `.save` list, so the npn
  `[ic]` vectors were never saved, and `let` over an unsaved device vector silently yields one
  number. Fix: the bench sends its `save` commands after the first `delete all`, and the figure
  fails unless the summed vector is a waveform as long as time (tests/test_rect_iv_saves.py).
  Measured then (tt, -11 dBm, VOUT forced to 1.45 V, 400 cycles): 132.5 nA, body forward bias
  0.682 V peak.
- **Points in the clamp region never settled.** rect_m11 at tt stepped 1.5, 1.7, 1.9 V and
  failed at 1.9 V: the limiter's gate node relaxes with a time constant of about 33 us (31,000 RF
  cycles), so no point in the clamp region meets the settling rule within 40 windows. Settled
  points: 17.5 uA at 1.5 V and 14.5 uA at 1.7 V against load lines of 1.5 and 1.7 uA, so the
  crossing lies above 1.70 V. A second rule that accepted a point once its side of the load line
  looked certain (last mean farther from the load line than the extrapolated tail) was tried and
  taken out: at 1.9 V it judged +8.6 uA decided after 5 windows, while the current went on to fall
  to -1.5 mA as the gate node charged. A tail far slower than the observed windows cannot be seen
  by extrapolation from them. Next: a limiter whose gate settles within a few microseconds, or
  points in the clamp region started from the limiter's own DC state. Fixed by the method below: the limiter is no longer in
  the RF transient.
- **F1 against efficiency (open).** Smaller Csp lowers the DTMOS gate swing and with it the body
  bias and the npn current, and the -10 dBm current with them (scratch runs, rect + overlay +
  match, VOUT forced, 800 cycles): Csp 0.5 pF: 853 nA at ff_hot, 0.65 V, 13.9% at tt; Csp 6 um x
  6 um: 45.5 nA at ff_hot, 0.57 V, 8.6%, and 2.09 uA at 1.45 V at ss_cold against 1.9 uA needed;
  Csp 5 um: 1.2 nA, 0.512 V, 6.9%. No size reached 0.45 V. With body = gate the body bias is the
  gate drive. Csp stays 0.5 pF so that the locked VOUT rows keep their margin; the overlay is in
  every rectifier and whole-circuit run, so its collector current loads VOUT there. The deep
  n-well ties do not change the forward-active collector current (almost all the current into the
  deep n-wells is collector current), so they stay at VOUT.
- **A shunt capacitor divider on the gate nodes.** 0.2 pF MIM from the NMOS sub-circuit nodes to
  their low rail, to cut the gate swing, detuned the match (about 0.4 pF more per port): the ports
  fell to 0.19 V and the -11 dBm current at 1.45 V to about zero. Fix: a smaller Csp instead.

- **Rectifier benches that never finished.** With the limiter and detector attached the whole
  circuit ran at about 10 RF cycles a second, and the limiter's gate node never let a clamp-region
  point settle. Fix: the RF transient holds only the RF path (spice/rf_path.sp), one batch run a
  forced point, and the limiter and detector current goes on the load line from a staircase of
  their own in the same bench, interpolated in log current between holds (10 mV steps in the
  clamp err by at most 0.8 mV against 5 mV steps, tt).
- **Window means scatter at coarse time steps.** At 40 and 80 steps a cycle the 100-cycle means of a
  -11 dBm point at 1.65 V scattered by about 25 nA and never settled, and 40 steps read 5% below
  80. Cause: a weakly restored differential mode, whose node levels (A1 - B1 from -27 to +51 mV
  over 6,000 cycles) wander. Tighter reltol and method=trap did not help. Fix: 160 steps a cycle,
  which reads 0.5% above 80.
- **Tolerance below the scatter.** Even at 160 steps the means scatter by 10 to 30 nA (30 to 100 nA
  at 0 dBm), while the tolerance was 0.5% of VOUT/RL + 1 nA (about 9 nA at 1 Mohm), so clamp-region
  points failed at random. Cause: at 1 Mohm the load line there is mostly limiter current, which
  VOUT/RL leaves out, and far from the crossing the rectifier carries several times the load. Fix:
  0.5% of the larger of the point's own current and the load there (both equal at the crossing),
  and two spaced changes of one sign that both lie inside the tolerance count as scatter, not as a
  growing trend. Every point then settled in its first 1,200 cycles (rect_0dbm tt, rect_m14 tt,
  rect_m11 ss_cold).
- **Start states from other runs.** Continuing a point from the previous run's end voltages moved
  the -14 dBm, 1.4 V point by about 200 nA, because the match's inductor current and the coupling
  capacitors' charge are not carried; instantaneous end values as .ic stopped a -10 dBm run at
  once (timestep too small). Fix: a point that needs more cycles is rerun from the same start, and
  a new point starts from the cycle means of the nearest settled point's rectifier nodes, scaled
  to its VOUT.
- **Creeping load hold at 10 kohm.** A rising staircase left the 0.40 V hold creeping (the
  reference still starting below about 0.5 V). Fix: the 10 kohm load staircase steps down from
  1.0 V.

### Efficiency at -10 dBm on the rebuilt bench

`make power_budget` finds the rect_m10 crossing and runs the RF path forced there, then writes
doc/power-budget.md. Every term is a cycle mean of v times i over the last 200 of 1,400 RF
cycles. The reflected power at a port is the mean of (v - vs/2)^2 over 50 ohm, with vs the
source's open-circuit voltage, so it is measured rather than inferred, and the port terms must
close on the available power (they did within 0.04 uW in every run below). For the attempts we
ran benches/power_budget.py with the crossing's VOUT given, which skips the search. Figures are
uW of the 100 uW available, tt:

| term | first cut | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| VOUT forced (the rect_m10 crossing) | 0.3236 V | 0.3737 V | 0.3923 V | 0.4008 V |
| reflected, both ports | 12.0 | 0.8 | 0.3 | 0.5 |
| inductor series resistance | 15.8 | 15.0 | 14.4 | 13.8 |
| into the rectifier | 72.2 | 84.2 | 85.3 | 85.6 |
| npn overlay | 12.0 | 12.7 | 16.7 | 17.5 |
| MOS source and drain junctions | 1.0 | 1.4 | 0.9 | 1.0 |
| pw2dn and ps2dn | < 0.01 | < 0.01 | < 0.01 | < 0.01 |
| load | 10.5 | 13.9 | 15.4 | 16.0 |
| remainder, MOS channels | 48.8 | 56.2 | 52.2 | 51.0 |
| run folder | build/scratch/b0 | build/rect_a1_budget | build/tree_a2/build/rect_a2_budget | build/power_budget (make power_budget) |

- **First cut.** The remainder is the largest term. Drain current times drain-source voltage of
  each device at the same point (a scratch run) puts about 32 uW of it in the main NMOS, 16 uW in
  the main PMOS and under 0.5 uW in the sub-circuits. The main NMOS gate, which is also its body,
  peaks only about 0.37 V above its source (NA1 from -0.21 to 0.34 V). At that moment its drain
  lies about 0.34 V below the low rail, so the body to drain junctions are forward-biased by about
  0.65 V and clamp the node. The NMOS therefore conducts near threshold and A1 swings from -0.34 to
  0.31 V around rails at 0 and 0.13 V. The match came second: the rectifier presents 0.43 pF at
  this point, not the 0.36 pF the match was designed for, so 12% of the power was reflected.
- **Attempt 1, the match retuned to the measured input (reflected term).** The port admittance at
  VOUT 0.447 V, -10 dBm (scratch, tt) gave Rin 1.50 kohm and Cin 0.432 pF, and the match became
  R = 1.5 kohm (44.9 nH, 8.98 ohm, Cm 0.166 pF). rect_m10 at tt read 13.97% at 0.3737 V
  (build/rect_a1_rect_m10). Reflection fell from 12.0 to 0.8 uW, but the rectifier's own
  conversion stayed near 17% (13.9 of 84.2 uW), and most of the extra power went into the MOS
  channels. Rechecked at tt: rect_m11 1.6904 V, rect_0dbm 1.7101 V, rect_m14 1.6543 V
  (build/rect_a1_rect_m11, build/rect_a1_rect_0dbm, build/tree_a1/build/rect_a1_rect_m14). Kept until the -14 dBm rows were run (below).
- **Attempt 2, every device and Csp 1.5 times larger, match for 1.2 kohm (remainder).** Scratch
  runs at 0.447 V with the match retuned to each size gave 36.9 uA for the first-cut sizes,
  39.3 uA at 1.5 times and 37.2 uA at twice (its 0.79 pF of Cin forced R down to 0.8 kohm), and
  39.7 uA with only the PMOS side at twice. We took 1.5 times: main NMOS 6 um, main PMOS 12 um,
  sub-circuits 1.26 and 2.52 um, Csp 0.75 pF, and a match for Cin 0.614 pF at R = 1.2 kohm
  (40.0 nH, 7.99 ohm, Cm 0.053 pF). rect_m10 at tt read 15.39% at 0.3923 V
  (build/tree_a2/build/rect_a2_rect_m10). The load gained 1.5 uW, and the npn term grew by 4 uW
  with the n+ area. Rechecked at tt: rect_m11 1.6883 V, rect_0dbm 1.7136 V, (build/tree_a2/build/rect_a2_rect_m11, _0dbm). Its rect_m14 was stopped after the first
  1,200-cycle run at 1.60 V (about 0.06 uA and still rising, not settled) to free the cores.
  Kept until the -14 dBm rows were run (below).
- **Attempt 3, Csp 1.0 pF on the NMOS sub-circuit (remainder, through the NMOS gate drive).** The
  NMOS gate node carries about 0.1 pF, most of it the overlay's base-collector capacitance, so a
  larger Csp lifts its swing. At 0.447 V (scratch, tt, match retuned) the current rose from 39.3
  to 40.0 uA and NA1 peaked at 0.395 V instead of 0.376 V. The match was retuned to Cin 0.634 pF
  (R 1.2 kohm, Cm 0.033 pF). rect_m10 at tt read 16.07% at 0.4008 V (build/tree_a3/build/
  rect_a3_rect_m10). Rechecked at tt: rect_m11 1.688 V, rect_0dbm 1.7123 V
  (build/tree_a3/build/rect_a3_rect_m11, build/rect_a3_rect_0dbm). The -14 dBm rows were not
  measured (see the slow -14 dBm points below).
- **Two-finger main NMOS (not in the design).** Two fingers sharing the drain would cut the main
  NMOS n+ area by a quarter, and the npn term with it. ngspice stopped every such run (nf=2, and
  two 3 um devices in parallel) with "timestep too small" at the match's inductor node within
  1,000 RF cycles in all three runs, so we could not measure it.
- **Slow -14 dBm points (open).** rect_phase at tt on the kept design was stopped after 18
  minutes to leave the cores to the corner runs (build/rect_a3_rect_phase). Started from the k/3
  state, its points climbed for thousands of cycles: at phase pi, 1.45 V read 0.12 to 0.40 uA
  over the first 1,200 cycles and 2.0 uA after 2,400 (above the 1.45 uA load, still rising by
  about 13 nA a window), and at 3pi/4, 1.40 V read 0.29 uA after 2,400 cycles, still rising
  fast. So the -14 dBm crossing at pi lies above 1.45 V, but neither it nor the phase ratio was
  measured. Both -14 dBm benches will need their 2,400- and 4,800-cycle reruns and take longer
  than the first cut's 330 and 1,380 core-seconds. rect_m14 at tt on attempt 3 then did not
  finish within its 40 minutes (signoff sim signoff/rfwake.toml rect_m14 --corner tt, on a
  loaded machine), so the attempts would break the -14 dBm rows and the 30 minutes of CI. They
  were taken out: spice/rect.sp, spice/rect_npn.sp and benches/match.inc are the first cut's
  again, pce_m10dbm stays at 10.5%, 6.7% and 11.4%, and doc/power-budget.md is that design's
  budget. Starts nearer the operating point were tried next (below).
- **Start states for the -14 dBm points of attempt 3 (open).** We restored attempt 3 and tried
  two starts nearer the operating point (scratch runs at -14 dBm, phase pi, tt, in
  build/scratch/a3b). Neither gives a settled figure in a bounded count, so attempt 3 stays out.
  - A coarse pre-run saves nothing. At 1.55 V, runs with at most 20, 40 and 80 steps a cycle gave
    the same window means to the nA and cost 0.20 to 0.23 core-seconds a cycle, against 0.25 to
    0.28 at 160 steps, because ngspice's own truncation-error control sets the step there. At
    1.65 V the 20-step run was cheaper (6,000 cycles in about 3 minutes) but ended in another
    state. Its stage 2 and 3 NMOS sub-circuit nodes dipped 110 to 130 mV below their rail, against
    25 to 35 mV when settled at 160 steps, and a 160-step run from its end state drifted from -0.40
    to -0.73 uA over 1,200 cycles and did not settle.
  - From below, the point does settle, but slowly. From the k/3 state the 1.55 V point climbed
    for about 2,200 cycles to 0.50 uA (at most 40 steps a cycle), and a 160-step run from the
    1.65 V 20-step state, scaled, met the judge at 1,800 cycles, also at 0.50 uA (load taken as
    1.95 uA). The NMOS sub-circuit nodes start at their low rail, and their clamp lifts them by
    about 0.15 mV a cycle.
  - A clamp-level start reads a different current. We ran 200 cycles from the k/3 state, then
    moved every NMOS sub-circuit node so that it dipped 30 mV below its rail, as a settled node
    does. The judge called the 1.55 V point settled at 1,200 cycles, but at 0.946 uA instead of
    0.50 uA (1.5524 V: 0.935 uA). The rails were still 65 mV high after 200 cycles, so when they
    fell the nodes of stages 2 and 3 were left 27 and 31 mV above their settled level. Once a
    sub-circuit node sits above its clamp level only leakage pulls it down, far slower than a run.
    A start from above therefore gives a wrong figure that the judge calls settled, and only
    starts from below are safe.
  - So each first point of a -14 dBm phase needs about 2,000 cycles at 0.25 core-seconds a cycle,
    which is about 1,000 core-seconds for rect_m14 and twice that for rect_phase, over the time
    aim of 600 core-seconds a bench and 4,500 for all 13. The rectifier, match, MODES starts and
    Norton values stay the first cut's.
  - The same hazard applied to the near-point start of the bench. A state scaled up by
    v / v_near lifted the sub-circuit nodes above their clamp level by about 0.16 times the step
    (about 0.4 mV for the 2.4 mV steps at the crossing, 24 mV for a 0.15 V step). At the bracket
    points, which lie within 5 mV of each other, the lift is under 1 mV, small against the 30 mV
    that moved the reading above, but a far step upwards could read high. Fix: the rails and main nodes are still scaled, while every sub-circuit node
    keeps its distance from the rail that clamps it, since its swing does not follow VOUT
    (rect_iv moved_state). rect_m14 at tt on the first cut read 1.651 V again from the same two
    cold points (build/a3b_main_m14_tt2, 366 core-seconds against 270.5 for the same 2,400
    cycles on a more loaded machine), so that run did not start any point from a moved state.
  - With a 2,000-cycle, 20-step pre-run, rect_m10 on attempt 3 read 16.06% at tt (0.4007 V,
    148.6 core-seconds, build/a3b_m10_tt) and 11.42% at ss_cold (0.3379 V, 129.5 core-seconds,
    build/a3b_m10_ss), each from two points settled at 600 cycles. That pre-run was taken out
    again with the rectifier.
- **Four ngspice runs from one bench.** rect_phase starts the first two points of both phases
  side by side, four runs at once, more than a bench's share of the cores. Fix: rect_iv runs at
  most three at a time (MAX_RUNS). rect_m14 at tt on the first cut read 1.651 V from two points
  in 270.5 core-seconds with it (build/a3b_main_m14_tt). rect_phase at tt read 1.651 and
  1.5899 V, ratio 0.963, in 1,315.6 core-seconds (build/a3b_main_phase_tt), its fourth first
  point starting when the first of the other three ended. The 3pi/4 points needed 2,400 and 3,600
  cycles (window means scattering by about 15 nA against a 10.7 nA tolerance), so rect_phase
  stays above 600 core-seconds on the first cut too.
- **What limits the efficiency (open).** After three attempts the row reads 16.1% at tt against
  20%. At 10 kohm the output current barely depends on VOUT (37.4 uA from 0.37 to 0.40 V in
  attempt 1), so the efficiency goes as the square of that current, and 20% needs 44.7 uA, 12%
  more than the 40.1 uA of attempt 3. The budget says where the power goes. The match is near
  its floor: reflection is under 1 uW, and the inductors' 14% is Q / (Q + Q_L) of an L-match up
  to 1.2 kohm, which cannot fall much while the rectifier's own Rin is 1.2 kohm (a match for
  1.0 kohm gave 38.8 against 39.3 uA). Of the 86 uW that enter the rectifier, 16 uW reach the
  load, 51 uW heat the MOS channels and 17.5 uW the npn overlay. The channel loss comes from the
  main NMOS conducting near threshold, because its gate is its body and the body junctions clamp
  that node about 0.4 V above the source while the drain sits below the rail. The overlay's term
  is not collector current (about 0.1 uA at the crossing) but RF current into its junctions and
  through its base resistance, and it grows with the n+ area, so wider devices trade one loss for
  the other and raise Cin, which pushes the match's R down (twice the first-cut width did worse
  than 1.5 times). What it would take: a main NMOS gate drive that the body junctions do not
  clamp, which body = gate rules out; much less n+ area per unit of width (multi-finger devices,
  which ngspice could not run here); or, on the modelling side, an overlay that does not count the
  p-well junctions a second time beside rect's own pw2dn diodes and MOS junctions (its
  base-collector capacitance is the largest load on the gate node), which is a question of the
  overlay's accuracy and not a design change.

Attempt 3 at the three corners, with one match for every row (not in the design, see above):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| rect_m10, efficiency | 16.07% (0.4008 V) | 11.53% (0.3395 V) | 16.29% (0.4036 V) |
| rect_m11, VOUT | 1.688 V | 1.7816 V | 1.5592 V |
| rect_0dbm, VOUT | 1.7123 V | 1.8055 V | 1.5858 V |

The runs are build/rect_a3_BENCH (tt) and build/rect_a3_BENCH_ss and _ff, except rect_m10 and
rect_m11 at tt, which ran from a copy of the same files (build/tree_a3). At ss_cold the
efficiency gained most (6.7% before the three attempts), and rect_0dbm there moved from 1.803 V
to 1.8055 V, since the wider devices push more current into the limiter.

### Device cards corrected, and efficiency at every corner

Every rectifier figure above was simulated with the kit's npn subcircuit as the overlay and the
kit's pw2dn card. Both were wrong for this circuit, and the efficiency row was closed only after
they were corrected.

- **The npn overlay counted the DTMOS junctions twice.** spice/rect_npn.sp placed the kit's
  sky130_fd_pr__npn_05v5_W1p00L1p00 with m = n+ area. That subcircuit is a whole standalone
  device with its own junction capacitances (cjc 17.3 fF, cje 5.5 fF and cjs 30 fF a unit, behind
  rb 602 ohm), which rect.sp already holds once as the MOS source and drain diodes, pw2dn and
  ps2dn. The 12 uW npn term of the first power budget was RF current through that false
  capacitance. Fix: the overlay places the project's card rect_npn_transport, taken from the kit
  card (combined models, bipolar models) with its DC, transit-time, temperature, corner and
  mismatch terms and cjc, cje and cjs at zero, one instance a device with area = n+ area on its Q
  element, so each device draws its own mismatch. tests/test_rect_npn.py holds every rect net at
  its -10 dBm bias (tt, kept design, VOUT 0.47 V) and reads a body node's capacitance at 954 MHz:
  NA1 544.82 fF without the overlay and 544.82 fF with it, 639.68 fF (+17.4%) with the kit's
  subcircuit, which the test's 1% check catches.
- **The p-well diode stopped transients past its knee.** The kit's pw2dn card (combined models,
  level 3) leaves fcs at 0.5, and ngspice-45 stops a transient with "timestep too small" once a
  pw2dn is forward-biased past fcs x php (0.267 V at 27 C, 0.234 V at 70 C, 0.293 V at 0 C),
  whatever the method, step or tolerance. Stage 3's p-wells sit about 0.27 V above their deep
  n-well, and only the overlay's false 50 fF a node had kept them below the knee. The card's rs
  (900e-12 over an area in um^2, about 1e-10 ohm) also quantised the forward current: 0 A up to
  0.55 V and 565 A at 1.2 V (8.65 um^2, tt). Fix: spice/parasitics.sp holds the project's
  copies of pw2dn and ps2dn (combined models, diode models) with fcs 0.95 and rs 0, every other
  parameter and corner switch the kit's. The physical p-well resistance, of order 100 ohm, drops
  under 0.1 mV at these currents. tests/test_parasitics.py checks the capacitance against the
  kit card within 1% from -1.8 to 0.2 V at 0, 27 and 70 C, a smooth and monotonic forward current
  from 0.3 to 0.8 V (8.65 nA at 0.5 V, 0.311 uA at 0.6 V, 11.2 uA at 0.7 V), and a one-diode
  954 MHz transient at 0.34 V forward, on which the kit card stops. An extracted netlist that names
  the kit's pw2dn or ps2dn must be mapped to rfwake_diode_pw2dn and rfwake_diode_ps2dn.
- **The PMOS n-wells had no diode to the substrate.** Each stage now has one ps2nw diode from
  VSS to its high rail, 105.7 um^2 and 46.4 um from the intended row of four PMOS with their
  n-tap (about 37 fF at 0 V, estimated from cj and cjsw). The combined models hold no such
  card, so rfwake_diode_ps2nw is the kit's sky130_fd_pr__model__parasitic__diode_ps2nw (ngspice
  library, parasitic diode models) with cj and cjsw taken from the combined n-well junction
  corner values (sw_nw_pw_cj, sw_func_nw_pw_cj). At tt it reads 0.9% above the ngspice
  library's card.

spice/rect.sp includes spice/parasitics.sp, and signoff inlines that include in each bench's
netlist, so every deck that places rect gets the cards.

With the corrected cards and the first-cut sizes, rect_m10 read 11.9%, 10.7% and 11.6% at tt,
ss_cold and ff_hot (`signoff sim signoff/rfwake.toml rect_m10 --corner C`). The corrected core
presents about 0.23 pF a port, not the 0.36 pF that the match had been tuned to.

**Power budget.** benches/power_budget.py now splits each MOS channel's loss into its forward
part (the channel current in the rectified direction) and its reverse part. ngspice's MOS [id]
is positive in both directions, so the direction is taken from the sign of vds. In uW of the
100 uW available (`signoff sim signoff/budget/budget.toml rect_budget --corner C`):

| term | first cut, Cm 0.31 pF, tt | same, ff_hot | kept, tt | kept, ff_hot |
|---|---|---|---|---|
| VOUT at the crossing | 0.4367 V | 0.3979 V | 0.4940 V | 0.4593 V |
| reflected, both ports | 6.45 | 7.74 | 2.02 | 0.80 |
| inductor series resistance | 12.80 | 12.66 | 12.50 | 12.68 |
| npn overlay | 0.27 | 0.95 | 0.39 | 1.42 |
| MOS source and drain junctions | 2.83 | 6.23 | 3.74 | 8.47 |
| main NMOS, forward | 30.54 | 29.88 | 32.60 | 31.04 |
| main PMOS, forward | 26.80 | 22.41 | 23.49 | 20.37 |
| NMOS sub-circuit, forward | 0.57 | 1.88 | 0.37 | 1.48 |
| every channel, reverse | 0.37 | 1.77 | 0.28 | 2.15 |
| load | 19.09 | 15.97 | 24.38 | 21.15 |

Reverse flow is not the 70 C loss. The terms that grow from tt to ff_hot are the DTMOS body
junctions: the source and drain junctions, the npn and the NMOS sub-circuit that puts back the
charge they drain from the gate nodes. With body = gate the main NMOS body-to-drain junction is
forward-biased by the gate drive, at 70 C it conducts at a lower bias, and the gate nodes sink
(NA1's cycle mean 0.090 V above its rail at ff_hot against 0.155 V at tt, forced points with
Cm 0.31 pF).

**Screening.** One forced point each at ff_hot, -10 dBm, 1,200 cycles, read as
(I x 10 kohm)^2 / (10 kohm x 100 uW), with the match retuned for each variant: the match alone
17.5% (16.1% before), main PMOS 12, 16 and 24 um 17.9, 18.2 and 18.3%, NMOS sub-circuit 1.68,
2.52, 3.36 and 5.04 um (with the 16 um PMOS) 19.7, 20.4, 21.0 and 21.6%. A smaller NMOS-side Csp
(0.4 pF, a smaller body swing) lost 0.2 points, because it cuts the gate drive with the junction
current. A larger Cmp or PMOS-side Csp gained nothing.

**Attempts.**

| attempt | change | ff_hot | kept |
|---|---|---|---|
| 1 | match tuned to the measured ff_hot input (Rin 1332 ohm, Cin 0.241 pF): 43.6 nH, 0.375 pF | 17.5% (forced point) | no, 2.5 points short |
| 2 | main PMOS 16 um, NMOS sub-circuit 2.52 um, match 38.0 nH, 0.36 pF | 20.7% (forced point) | no, superseded |
| 3 | main PMOS 16 um, NMOS sub-circuit 3.36 um, match 37.5 nH, 7.49 ohm, 0.35 pF | 21.1% (rect_m10) | yes |

The match of attempt 3 is tuned to the ff_hot input, the lowest corner, and used unchanged for
every row and corner (Cm 0.33, 0.35 and 0.37 pF gave 46.09, 46.22 and 46.09 uA at 0.45 V,
ff_hot). On it rect_m10 reads 24.40%, 23.22% and 21.10% at tt, ss_cold and ff_hot (0.4940,
0.4818 and 0.4593 V). The sub-circuit's wider n+ area raised the npn collector current at
ff_hot from about 1.7 to 2.5 uA, 5.5% of the 46 uA output. At 5.04 um the sub-circuit NMOS
would hold more n+ area than the main NMOS for 0.6 points more, so we stopped at 3.36 um.

On the kept design the -14 dBm points settle from a cold start within 1,200 cycles at every
corner, against about 2,000 for the earlier attempts, because the stronger sub-circuit clamp
lifts the gate nodes faster. A cold point at the tt crossing (1.593 V, 2,400 cycles, scratch)
read 2376.6, 1692.3 and 1894.3 nA over its first three windows and then stayed within
1899.3 to 1900.5 nA, so the rule of starting only the first points cold and each next one from
the previous point's state reads the same current as a start from below. The -14 dBm VOUT moved
down by 40 to 58 mV, since the match is now tuned to a 1.07 kohm input against the former
2 kohm, and the 3pi/4 crossing fell further (ratio 0.872 against 0.964).



### Efficiency at 70 C with typical and slow transistors

The sign-off corners put 70 C only with fast transistors. The row pce_m10dbm_temp runs rect_m10
at 0 and 70 C at every corner, and on the rectifier above it failed at 70 C: 16.66% at tt
(0.4082 V) and 12.35% at ss_cold (0.3514 V) (`signoff sim signoff/rfwake.toml rect_m10 --corner
tt,ss_cold --at temp=70`).

- **Cause.** With body = gate, the main NMOS drain junction is forward-biased by the gate drive
  plus the drain's dip below the low rail, about 0.69 V at its peak. When hot it drains the
  floating gate node every cycle faster than the 3.36 um sub-circuit NMOS puts the charge back,
  so the gate nodes sink and the main NMOS conducts less. NA1's cycle mean sat 0.097 V above its
  rail at tt and 0.042 V at ss_cold (70 C, VOUT forced near the crossing), against about 0.2 V
  at 27 C. The match delivered the same power at every corner, so the loss was in the rectifier.
- **Screening.** Forced points at -10 dBm on the extracted netlist with the sizes edited, ss_cold
  at 70 C, 1,200 cycles, the match of the time. 44.7 uA is the 20% point.

  | change | output current |
  |---|---|
  | none | 35.1 uA |
  | NMOS sub-circuit 5.04 or 6.72 um | 36.6 or 36.1 uA |
  | main NMOS drain area halved, one finger | 37.3 uA |
  | main NMOS 6 or 8 um, one finger | 37.9 or 37.7 uA |
  | twice the NMOS-side Csp | 35.8 uA |
  | main NMOS in two fingers on one drain, 2 x 3, 2 x 4, 2 x 4.5, 2 x 5 or 2 x 6 um, sub-circuit 5.04 um | 41.2, 45.0, 45.6, 45.9 or 43.8 uA |

  A wider single finger adds drain junction as fast as channel, so it gains nothing. Two
  fingers on one drain give 0.165 W of drain area against 0.29 W, and the extra channel then
  pays. Beyond 2 x 5 um the junctions and Cin win again.
- **One nf=2 instance is not two fingers in ngspice.** Written as one W = 6, nf = 2 instance the
  same point read 49.5 uA, against 41.2 uA for two 3 um instances, which is what Magic extracts
  from the drawn device. The schematic therefore writes each finger as its own instance.
- **Fix.** The main NMOS is two 5 um fingers on one drain and the NMOS sub-circuit 5.04 um. The
  kit's generator alternates the gate contacts of a two-finger device at L 0.15, so the drain
  and the outer source jog round the top contact, and that contact reaches the guard ring on li
  (body = gate for the second finger). The deep n-well grew by 1.04 um in width and 1.35 um in
  height inside the same cell. The match was retuned to the new core at tt (Rin 1063 ohm, Cin
  0.483 pF at VOUT 0.53 V): 37.5 nH, 7.50 ohm and 0.22 pF. Cm of 0.20, 0.22 and 0.24 pF gave
  49.2, 49.0 and 48.4 uA at 0.47 V, ss_cold at 70 C.

rect_m10 and the clamp rows on the mended core (rect and limiter extracted, `signoff sim
signoff/rfwake.toml BENCH --corner tt,ss_cold,ff_hot --at temp=0,70`, build/r70/temps):

| corner and temperature | pce_m10dbm | vout_m11dbm | vout_max_0dbm |
|---|---|---|---|
| tt, 0 C | 30.84% | 1.7353 V | 1.7562 V |
| tt, 70 C | 28.13% | 1.5739 V | 1.5954 V |
| ss_cold, 0 C | 28.01% | 1.7693 V | 1.7886 V |
| ss_cold, 70 C | 23.86% | 1.6065 V | 1.6259 V |
| ff_hot, 0 C | 33.23% | 1.7034 V | 1.7260 V |
| ff_hot, 70 C | 30.62% | 1.5431 V | 1.5673 V |

The npn collector current at -11 dBm fell with the drain area, to 0.39, 0.12 and 2.01 uA at tt,
ss_cold and ff_hot (2.36 and 2.72 uA at tt and ss_cold, 70 C). The standard-VT fault of the
main NMOS no longer fails pce_m10dbm on this core (27.6, 26.0 and 21.5% on the patched copy), so
it is aimed at pce_m10dbm_temp, which reads 17.97% there at ss_cold, 70 C.

## limiter_ac with the detector as load

- The locked phase-margin row's bench does not use vdd (the WAKE pull-up supply), and signoff asks
  a reason for that, which the locked row does not carry. Putting the detector (with its WAKE
  pull-up) on VOUT as the rest of the load failed twice: at ss_cold the operating point overflowed
  the res_xhigh_po voltage term (fixed with .nodeset on the divider string), and at ff_hot the 1 uA
  case found an operating point at VOUT 1.003 V, at the comparator's trip, where the "loop gain"
  is the comparator's and the margin read -112 deg. The bench stays the limiter alone; the row is
  listed in signoff/pending with the reason.

- With CF = 3.6 pF and mirror gain 7 the limiter alone reads 59.5, 62.0 and 59.1 deg at tt,
  ss_cold and ff_hot, each at 1 uA, the least of the four clamp currents (signoff sim limiter_ac).

## frontend

- **WAKE disabled at the release.** The first whole-circuit run started every node at zero with
  VOUT brought to 0.80 V in 20 RF cycles and released after about 8 us: WAKE never fell within the
  free run (signoff sim frontend, tt, stopped by its 30 minute limit). Cause: RDY's replica node
  (about 1.5 pF charged from half a unit) takes about 200 us to rise, and until then the
  comparator holds WAKE released. A short free run (200 + 300 + 500 RF cycles forced, then free)
  with the detector started as below showed WAKE through 0.72 V 0.45 us after the release (tt,
  scratch copy of the bench). Fix: the detector and limiter first run 400 us at 0.80 V without RF
  (cheap), and the RF run starts from their final node voltages, as the detector would be after
  the carrier built VOUT up slowly.
- **Start state judged against the load line.** The hold at trip - 10 mV was judged with the
  rectifier tolerance at the load line (0.5% of VOUT/RL + 1 nA = 1 nA at 1 Mohm), while the
  forcing source carries what the rectifier delivers beyond the load, about 17 uA; after 4,000
  cycles the residual was 72.5 nA (0.4% of it) and the run failed. Fix: the start state is judged
  against 0.5% of the forcing current + 1 nA, with an 8,000-cycle hold.
- **Simulation speed.** The whole circuit runs at about 10 to 13 RF cycles a second on one core
  (tt, 40 time points a cycle): the detector's 100 devices cost about four times the rectifier's
  (profile of 200 cycles: rectifier alone 2.7 s, with the limiter 6.8 s, with the detector 15 s).
  20 points a cycle saved only about 25% (more Newton iterations a point). The rectifier benches
  do not finish their crossings within 900 s; rect_m10 settles its first point (31.1 uA at 0.45 V,
  tt) and then hardly advances after the step of VOUT.
- **Whole-circuit run too slow for CI.** The frontend spent about 970 core-seconds a corner, 8,000
  of its cycles in the forced hold. Fix: the RF path alone settles at trip - 10 mV in a run of its
  own (1,000-cycle runs, continued from their last state up to 6,000 cycles), the limiter and
  detector settle in a 400 us run without RF, and the whole circuit starts from both states and
  holds only 300 cycles before the release. Now 91, 132 and 84 core-seconds at tt, ss_cold and
  ff_hot (signoff sim frontend).
- **Window means rejected a uic run.** A uic transient writes no point at t = 0, so a window that
  started at 0 lay outside the waveform and the reader failed. Fix: the windows are counted back
  from the run's last point.
- **Body nodes start at 0 V.** The kit's MOS models carry internal body nodes that no .ic can
  reach, so they start at 0 V in the whole-circuit run. The 300-cycle hold absorbs them: at tt the
  forcing current over its last 100 cycles (21.25 uA) equals the RF path's settled current less
  VOUT/RL and about 0.17 uA of limiter and detector current.

## burst

- **Whole-circuit burst never run.** 150 us of the whole circuit at 954 MHz would take hours.
  Fix: the limiter and detector on 100 pF and 1 Mohm, driven from VOUT = 0 by the rectifier's
  Norton equivalent at 0 dBm, ss_cold (164.5 uA behind 26.9 kohm, fitted to forced points of the
  RF path at 1.2, 1.5 and 1.8 V). VOUT does not overshoot: the feed-forward turns the clamp on as
  VOUT rises, and the peak is 1.710, 1.802 and 1.590 V at tt, ss_cold and ff_hot
  (signoff sim burst_overshoot).
- **Slow 0 dBm points below 1 V.** A forced 0 dBm point at 0.6 V, ss_cold, ran at under two RF
  cycles a second in a scratch bench and was stopped, while points from 1.2 to 1.8 V took 14 to
  24 s. The cause was not found. On the fit bench (benches/norton_fit.py, which starts each level
  from its own .ic) the same point settled in 1,200 cycles at 131.64 uA, so the slow run is not
  reproduced there (`signoff sim benches/norton_fit.toml norton --corner ss_cold -D power=0 -D
  vouts=0.6,1.2,1.5`, 197 core-seconds for the three levels). The burst line is still the one
  through 1.2 to 1.8 V, where the peak is set. At 0.6 V it gives 142.2 uA, 8% above the forced
  point, so the bench's early rise is a little faster than behind the rectifier. The fit bench
  now stops any level whose run needs more than three times the nominal time points a cycle, and
  leaves it out.
- **Peak with CF = 3.6 pF and mirror gain 7.** 1.692, 1.784 and 1.572 V at tt, ss_cold and
  ff_hot (the same to 0.1 mV with the one-unit ready flag), against 1.710, 1.802 and 1.590 V
  with the first cut in the CI run (signoff sim burst_overshoot). The lower clamp level sets the
  peak, since VOUT does not overshoot.
- **Drive refitted to the corrected rectifier.** 277.56 uA behind 10.8 kohm (`make norton`,
  benches/norton_burst.inc), against 164.5 uA behind 26.9 kohm for the first rectifier. The peak
  stays at the clamp level: 1.694, 1.785 and 1.575 V at tt, ss_cold and ff_hot (burst_overshoot,
  build/cs2), and 1.826 V at ss_cold_passives_low (make crossings).

## cold start

The cold-start bench (benches/cold_start.py) drives the limiter and the detector on 100 pF and
1 Mohm from VOUT = 0, every node at 0 V, through the rectifier's Norton equivalent at -10 dBm,
phase pi. ISC and RN for each corner come from benches/norton_drives.toml, and the bench fails at
a corner that the file does not hold. `make norton` writes that file and benches/norton_burst.inc
(the burst's drive, 0 dBm at ss_cold, from 1.2, 1.5 and 1.8 V). It forces the RF path (ports,
L-matches, rect, npn overlay, wire loads) at VOUT 0.3, 0.6, 0.9 and 1.2 V, fits a least-squares
line and writes it with its points. The norton_check bench reruns the 0.6 V point in CI and the
row norton_drive_m10 holds the written line within 5% of it. The trip is the moment VTAP rises
through VREF at the mid code, which puts VOUT within 18 mV of 1.00 V at every corner.

Drives of the corrected rectifier (`make norton`, schematic, every level settled within 1,200
cycles):

| corner | forced points, uA (0.3 / 0.6 / 0.9 / 1.2 V) | ISC | RN | worst residual |
|---|---|---|---|---|
| tt | 51.14 / 48.12 / 43.65 / 37.80 | 56.30 uA | 67.4 kohm | 0.72 uA |
| ss_cold | 49.75 / 46.77 / 42.55 / 37.56 | 54.36 uA | 73.6 kohm | 0.57 uA |
| ff_hot | 47.81 / 44.26 / 39.19 / 31.91 | 53.99 uA | 56.9 kohm | 1.03 uA |
| burst, 0 dBm, ss_cold (1.2 / 1.5 / 1.8 V) | 165.18 / 142.51 / 109.83 | 277.56 uA | 10.8 kohm | 3.34 uA |

The first rectifier's drives (34.25 uA behind 221 kohm at tt, 164.5 uA behind 26.9 kohm for the
burst) were fitted with the kit's npn subcircuit as the overlay. The rerun of the 0.6 V point
reads 1.5, 1.2 and 1.9% above the written line at tt, ss_cold and ff_hot (norton_check, run at
the three corners outside CI, build/drives).

With the refitted drives and the reference's new start-up (`signoff sim signoff/rfwake.toml
cold_start --corner tt,ss_cold,ff_hot`, build/cs2, about 19 core-seconds a corner):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip after the start (t_trip_us) | 12.4 us | 13.9 us | 12.0 us |
| VOUT rise from 0.8 to 1.2 V (rise_mv_us) | 28.4 mV/us | 23.2 mV/us | 34.5 mV/us |
| limiter charge up to the trip (q_lim_pc) | 411 pC | 469 pC | 329 pC |
| RDY high (t_rdy_us, VOUT then) | 18.6 us, 1.163 V | 22.8 us, 1.201 V | 16.0 us, 1.132 V |
| trip to WAKE (t_trip_wake_us) | 6.3 us | 9.2 us | 4.1 us |
| WAKE after the start (t_wake_us), stretch row at most 50 us | 18.7 us | 23.1 us | 16.1 us |

The stronger drive reaches the trip 1.1 to 2.9 us sooner, and the limiter takes the difference,
since the feed-forward holds the clamp on while VOUT rises. WAKE still waits on RDY, which the
new start-up raises 2.9 to 5.3 us sooner.

VOUT rises at the full drive (about 0.3 V/us) up to 0.52 to 0.62 V, where the feed-forward turns
the clamp on, and then creeps at the rate in the table until it reaches the clamp level. The
window of the rise rate, 0.8 to 1.2 V, lies inside that creep at every corner.

Cold start at the three corners (doc/cold_start.png, made from the runs above by `python3
benches/plot_cold_start.py OUT doc/cold_start.png`, OUT being that signoff sim's --out folder):

![Cold start](cold_start.png)

- **WAKE waited for RDY.** With the former ready flag the stretch row of 50 us was missed at tt
  and ss_cold (WAKE at 65.6, 92.3 and 49.6 us), because RDY rose 36 to 75 us after the trip with
  VOUT already clamped, 18 to 38 us after VOUT came within 10 mV of its final level. Cause: RDY's
  replica node (about 1.5 pF charged from half a unit) was slow even at a constant VOUT of 1.7 V,
  and the limiter could not help (even with the trip at 7.7 us, CF 1.8 pF, WAKE came at 56.1 us
  at tt). Fix: the detector's one-unit RDY replica. WAKE now comes 1.1 to 6.5 us after the trip.


## corner crossings

The three sign-off corners move process, temperature, supply and passives together. The ranges
also allow the combinations that they leave out: typical and slow transistors at 70 C, fast ones
at 0 C, each supply with each process, and the passives against the transistors. The efficiency
row is run at 0 and 70 C at every corner in CI (pce_m10dbm_temp, section "Efficiency at 70 C
with typical and slow transistors", which also gives vout_m11dbm and vout_max_0dbm there). The
four combinations below were run once with each block's shortest benches, outside CI (`make
crossings`, signoff/crossings/crossings.toml, schematic, nominal draws), and both tables below
come from the rectifier before its 70 C change. In the first, the limiter, detector and
front-end rows come from build/crossings_fe (frontend and startup), build/crossings_det (the
others) and build/crossings_idle (idle).
The rectifier rows come from the crossing run before the reference changed, since the rectifier
is the same and the detector draws under 0.3 uA beside the microamps of those crossings.

| crossing | ss_cold_highvdd | ff_hot_lowvdd | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|
| process, temperature, VPU, passives | ss, 0 C, 1.98 V, high | ff, 70 C, 1.62 V, low | ss, 0 C, 1.62 V, low | ff, 70 C, 1.98 V, high |
| function (frontend) | 0.611 us | 0.406 us | 0.594 us | 0.404 us |
| frontend_start_released | met | met | met | met |
| limiter_phase_margin | 62.0 deg | 59.1 deg | 51.3 deg | 69.4 deg |
| limiter_i_1v2 | 0.16 nA | 6.24 nA | 0.16 nA | 6.28 nA |
| limiter_v_clamp | 1.802 V | 1.594 V | 1.840 V | 1.552 V |
| limiter_knee | 73.4 mV | 120.3 mV | 80.2 mV | 112.6 mV |
| burst_peak | 1.784 V | 1.572 V | 1.825 V | 1.528 V |
| idle_current | 0.191 uA | 0.283 uA | 0.211 uA | 0.263 uA |
| iref_startup | 0.754 V | 0.890 V | 0.754 V | 0.893 V |
| rdy_by_078 | 0.771 V | 0.590 V | 0.768 V | 0.592 V |
| trim, nominal draw: trip, hysteresis | 0.9977 V, 81.5 mV | 0.9973 V, 82.1 mV | 0.9975 V, 81.2 mV | 0.9974 V, 82.3 mV |
| comp_delay | 0.971 us | 0.882 us | 0.968 us | 0.884 us |
| wake_vol | 0.095 | 0.005 | 0.065 | 0.005 |
| no_false_wake | 0.999 | 0.996 | 0.999 | 0.997 |
| no_false_wake_powerup, iref_held_start, comp_pre_trip | met | met | met | met |
| vout_m11dbm (rect_m11) | 1.764 V | 1.543 V | 1.800 V | 1.504 V |
| pce_m10dbm (rect_m10), missed as at the sign-off corners | 6.7% | 11.4% | 7.3% | 11.5% |

Every row held at every crossing except where the table says otherwise. Two cases failed on the
way. The idle bench stopped at ss_cold_highvdd on the kit's res_xhigh_po overflow in its operating
point, so it now starts from uic with VOUT ramped up in 20 us (idle_current at tt 0.2117 against
0.2115 uA before, build/idle_tt). With mirror gain 6 the clamp reached 0.5 mA only at
1.861 V at ss_cold_passives_low, over the 1.85 V of limiter_v_clamp, because the low gate
resistor needs more sense current. The mirror gain went to 7 and the feed-forward to 3.6 pF
(section "limiter"), which gives 1.840 V and a phase margin of 51.3 deg there. Both cases are
listed here rather than kept as rows, because a sign-off corner added to signoff/rfwake.toml would
run every bench there in CI.

The corrected rectifier (section "rect and the match", device cards) and the reference's new
start-up were run again at the four crossings (`make crossings`, build/crossings). Every row held:

| row | ss_cold_highvdd | ff_hot_lowvdd | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|
| pce_m10dbm (rect_m10) | 23.19% | 21.09% | 22.50% | 21.71% |
| vout_m11dbm (rect_m11) | 1.768 V | 1.541 V | 1.802 V | 1.503 V |
| burst_peak (drive refitted) | 1.785 V | 1.575 V | 1.826 V | 1.531 V |
| iref_startup | 0.754 V | 0.856 V | 0.754 V | 0.856 V |
| rdy_by_078 | 0.745 V | 0.583 V | 0.745 V | 0.583 V |
| limiter_v_clamp, limiter_phase_margin | 1.802 V, 62.0 deg | 1.594 V, 59.1 deg | 1.840 V, 51.3 deg | 1.553 V, 69.4 deg |
| idle_current | 0.190 uA | 0.275 uA | 0.210 uA | 0.255 uA |
| function (frontend) | 0.482 us | 0.377 us | 0.488 us | 0.372 us |

## CI time

- **A long tail in the rectifier benches.** The first whole sign-off run with the rebuilt benches
  took 27.5 minutes on 8 cores for 110 core-minutes of work, because rect_phase ran its two
  crossings one after the other (13 points, 1,646 core-seconds) and started its 3pi/4 search at
  1.10 V, five steps below the crossing at 1.59 V. A first point far from the .ic start state also
  needs 2,400 to 4,800 cycles instead of 1,200. Fix: the two phases run side by side, the -14 dBm
  searches start at 1.60 and 1.55 V, and a point that needs more cycles is rerun at 2,400 before
  4,800.
- **Searches that started far from the crossing.** The CI run that shared the machine took 37
  minutes, and a later CI run of the same design took 34. rect_m14 at ss_cold (1,786 core-seconds,
  six points in a row) and rect_phase (2,128) set the end, because each search started 50 mV or
  more from its crossing and a line through the bracket kept landing on one side of the bent
  rectifier current. Fix: each mode starts at its corner's crossing from the last CI run (a corner
  not listed takes its process's), the first two points run side by side 2.4 mV either side of
  it, a point started from a near point's state runs 600 cycles before 1,200, the next estimate is
  a parabola through three points, and a bench runs at most three ngspice processes at once. A
  replay of the new search on the old run's points (the current interpolated between them, scratch)
  closed every crossing in two points.
  rect_m14 at tt then took 259 core-seconds and rect_m10 at tt 144 (were 578 and 371), and the
  whole CI run took 1,761 s, alone on the machine. In that run the reference had changed, which
  moved the -14 dBm crossings at ss_cold and at 3pi/4 by 3 to 5 mV, outside the first pair, so
  rect_m14 at ss_cold (1,535 core-seconds) and rect_phase (2,109) still needed three and five
  points. The starts now hold that run's crossings. Every rectifier bench's printed settle_pct in
  that run was below 0.37% of its load current, inside the 2% of settling_m11. The next run, with
  those starts, took 1,905 s: every search closed in its first pair except rect_phase's 3pi/4,
  but at ss_cold both cold points of rect_m14 were still rising after 1,200 cycles, as in the run
  before, and one needed its 4,800-cycle rerun (2,057 core-seconds). signoff starts the benches in
  the order of the locked rows, so rect_m14 starts after the others, about 5 minutes in. Fix: a
  cold -14 dBm point at ss_cold runs 2,400 cycles first, judged at 1,200 and 2,400, which saves
  the separate 1,200-cycle run. The CI run of that commit took 1,556 s with the same figures
  (rect_m14 at ss_cold 1,549 core-seconds, rect_phase 700). The -14 dBm points at ss_cold are
  still the slowest: their sub-circuit nodes charge for thousands of cycles from the cold start.
- **CI after the device cards were corrected.** With the corrected cards the -14 dBm cold points
  settle within 1,200 cycles at every corner, so ss_cold's longer first run went, and every
  search starts at the kept design's crossings. The CI run of the commit "Pending, review and
  design notes: efficiency met, ..." took 463 s on 8 cores, alone on the machine. Every rectifier
  search closed in its first pair of points (93 to 152 core-seconds a bench), except rect_phase
  (four points, 324 core-seconds). The new norton_check bench took 39 core-seconds. The largest
  printed settle_pct was 0.208% (rect_phase), inside the 2% of settling_m11.

- **CI after the 70 C change.** The row pce_m10dbm_temp runs rect_m10 at six more points of
  corner and temperature, and the rectifier fault, which now targets it, reruns those six. The
  CI run of the commit "Rectifier mended for 70 C: ..." took 3,449 s, with other rectifier runs
  sharing the machine for about 35 minutes of it. Alone on the machine, the run of "CI: pip into
  a virtual environment on PATH" took 2,881 s, over the 30-minute aim. The model bench read 1,448
  to 1,636 core-seconds a corner there against 699 to 825 before; the cause is not yet found.

## rect layout

- **Devices landed 0.265 um off their intended centres.** Magic's getcell places an instance by
  the generator's fixed bounding box, which is smaller than its well. Fix: the script reads the
  placed instance's box and moves it so that the box centre (the device origin) is where it
  should be.
- **Abutting PMOS guard rings failed Magic's DRC.** Contacts of two cells may not abut. Fix: the
  rings are 0.3 um apart and joined on li.
- **MIM units 17.0 um apart failed capm.11.** A MIM cap must be 1.34 um from any metal 3 that is
  not its own bottom plate, which includes the next unit's plate and the node spines. Fix: a 17.4
  um unit pitch and the capacitor columns 1.37 um clear of the spines.

## Extracted core

- **Well diodes against Magic's extraction.** Magic extracts no p-well, deep n-well or n-well
  diode, so pw2dn, ps2dn and ps2nw moved from rect into the overlay rect_wells at the level above,
  with areas from the drawn wells. Magic does extract a linear capacitance of every well
  (120 aF/um^2: 4.6 fF from NA1's two p-wells to DNW1, 16.6 fF from DNW1 to VSS, 24 fF on R1 with
  its PMOS n-well). With the kit's full junctions beside it each well would be counted twice, so
  the overlay's copies carry only the junctions' current (c=0 in spice/parasitics.sp). The cost is
  that the extraction's value stands for the junction's charge: for the p-wells 0.12 fF/um^2
  against the kit's 0.38 fF/um^2 at zero bias (about 0.27 at their reverse bias), about 3 fF less
  on each sub-circuit node of about 545 fF. These figures are from the rectifier before its 70 C
  change. Its larger p-wells (33.1 against 23.1 um^2 on each sub-circuit node) extract at 6.0 fF
  from NA1 to DNW1 and 20.7 fF from DNW1 to VSS, and the area arithmetic above scales the
  shortfall to about 4 fF a node. The kit's junction on the new extracted node was not rerun.
- **The limiter's n-well.** Its junction to the substrate (486 um^2, VOUT to VSS) is in the
  extraction as capacitance only. Its reverse current, under 1 pA at 70 C by the ps2nw card, is
  not modelled.
- **Metal overlap across the MIM units.** Magic's extraction adds metal 4 over metal 3
  (84 aF/um^2 and its fringe) across every MIM unit beside the MIM device: 47.7 fF beside each
  1.0 pF Cmp, about 23 fF beside each 0.5 pF Csp and 163 fF beside the limiter's 1.8 pF CF, 726 fF
  in all. In silicon the top plate lies between the two metals and shields it, so the extracted
  coupling capacitors read about 5% high. The sign-off simulates the extraction as it is.
  `make mim_check` reruns rect_m10 at tt without that capacitance: 30.85% against 30.94% with it
  (VOUT 0.5554 against 0.5562 V, the rectifier after its 70 C change, build/mim_check), so the
  rows do not hang on it (signoff/pending, mim_plate_extraction).
- **Wire loads dropped, match detuned.** Dropping the estimated wire loads (20 fF on each RF port)
  moved pce at tt from 24.40% to 23.12% with the ff_hot-tuned match of the schematic (rect_m10, tt,
  `signoff sim --schematic`), so the match is as steep as R2 says. Fix: the match is retuned to
  the extracted core at tt (`make match_input`): Rin 1134 ohm and Cin 0.394 pF at VOUT 0.49 V, so
  38.9 nH, 7.77 ohm and 0.28 pF (benches/match.inc keeps the arithmetic). On the extracted core
  rect_m10 then reads 24.98%, 23.98% and 21.06% at tt, ss_cold and ff_hot. With both Cm at -10%
  and +10% it reads 24.73% and 24.68% at tt, and vout_m11dbm moves by 1 mV
  (doc/match-sensitivity.md).
- **The power budget stays on the schematic.** benches/power_budget.py probes each device by
  name, and the extraction renumbers them, so `make power_budget` runs the schematic. The match
  is tuned to the extracted core, which presents more capacitance at each port than the
  schematic, so the schematic is detuned. On the rectifier after its 70 C change its crossing
  reads 22.4% at tt and 25.9% at ff_hot, with 12.0 and 8.5 uW reflected at each port
  (doc/power-budget.md, doc/power-budget-ff_hot.md), against 30.94% and 30.62% extracted. The budget's split of the losses is therefore the schematic's, not
  the signed-off core's. Not mended: the probes would need the extracted devices' names.

## Phase sweep

`make phase_sweep` searches the crossing at each phase as the rectifier's rows do, at tt, -14 and
-10 dBm, rect and limiter extracted (doc/phase-sweep.md). From pi down to pi/2 every phase
settles: at -14 dBm VOUT falls from 1.646 V at pi to 0.914 V at pi/2, and at -10 dBm the clamp
holds it within 63 mV of its value at pi. The load staircase reaches -0.3 V so that a crossing at
or below 0 V can be bracketed.

- **A moved state at pi/2 was no near state.** In the first run of the target the points started
  from the previous point's state moved to the new VOUT, as rect_iv's points do. At pi/2,
  -14 dBm, a point at 0.906 V started so fell from 600 to 290 nA in 2,400 cycles, while cold
  points at 0.898 and 0.902 V had settled at 1.21 and 1.16 uA. Cause: with the weaker
  differential drive the clamps of the floating sub-circuit nodes hardly conduct, so those nodes
  do not sit one swing from their rail as the move assumes. Fix: every point of the phase sweep
  starts cold. The pi/2 search at -14 dBm then closed with four points (0.9144 V), and at
  -10 dBm the crossing at pi/2 read 1.6124 V against 1.6123 V from moved states. The target
  took 3,072 core-seconds (1,647 at -14 dBm, 1,425 at -10 dBm) and 20 minutes on three ngspice
  processes.
- **No crossing at pi/4 and 0 (open).** At both powers the points at pi/4 and at 0 do not settle
  in runs of 1,200, 2,400 and 4,800 cycles. At pi/4, -10 dBm, the current at 0.402 V rose from
  0.35 to 1.1 uA over the first 2,000 cycles and then fell to zero by 4,800. At 0, -10 dBm, a
  single run of 20,000 cycles at -17.6 mV (outside the bench) took the current from -1.6 uA
  to +25 nA, crossing zero near 8,000 cycles, with NA2 and NA3 still rising by about 3 mV every
  1,000 cycles at the end. Cause: near 0 the ports drive the rectifier mostly in common mode,
  and the floating sub-circuit nodes (about 0.5 pF each) charge from junction and leakage
  currents of a few nA, so they need far more cycles than a forced point is given. The sweep
  therefore gives no VOUT there, and the table says so. Not mended: a longer run would be
  several thousand core-seconds a point with no sign yet of where the nodes stop.
- **The judge can take a slow swing's flat stretch as settled.** At pi/4, -14 dBm, the point at
  0.3024 V was judged settled at 4,800 cycles (158.6 nA, the last windows rising by 11 nA over
  500 cycles), while the point 4.8 mV below it read 178 nA and did not settle. The search failed
  on that second point of its first pair, so no crossing rests on the first.

## Model

The Verilog-A model (model/rfwake.va, built by `make model`) has one module a block, each seen
from VOUT, and benches/model.py fits them at each corner from the blocks' own runs
(rfwake/modelfit.py):

| module | equations | fitted from |
|---|---|---|
| rfwake_rect | I = isc (1 - (V/voc)^m); ln(isc) and voc quadratic in the drive's dB from -10 dBm, along their tangents outside the grid; the drive is P less phase_exp x 10 log10(sin^2(phase/2)) dB | ten forced points of the RF path at -15, -12 and -10 dBm (phase pi) and -10 dBm (3pi/4) |
| rfwake_limiter | G's DC level exp(s0 + s1 x + s2 x^2), drawn as G/RG through the mirror into RG, with CF from VOUT and CG to VSS; the clamp's EKV current ic0 ln^2(1 + exp((G - vt)/(2 n ut))) | the limiter's DC sweep (current and G) and a gate step from 0.8 to 1.0 V |
| rfwake_detector | VTAP = ratio VOUT against VREF, the ratio stepping on the trip; a ready state that starts at v_ready with a time constant from tau_lo (0.8 V) to tau_hi (1.2 V) and enables the comparator; supply i_q + VOUT/r_div; WAKE through r_on | production trim and both trips (rfwake/threshold), a fast ramp from 0 at 0.15 V/us with supply holds, a ramp to 0.8 V held there, and a 1 ms ramp |

The model bench then runs the model with the limiter and the detector at -11 and -14 dBm,
phase pi, 1 Mohm and 100 pF from VOUT = 0 until VOUT settles, and compares it with rect_iv's
crossing at the same point. Neither power is in the fit. At -14 dBm the limiter and the
detector draw 0.6 to 1.5 uA against 12.8 to 17.2 uA at -11 dBm (rect_m14, rect_m11), so there
the rectifier's fit sets VOUT more. Both rows are met with a wide margin at every corner
(`signoff sim signoff/rfwake.toml model --corner C`, rect and limiter extracted):

| corner | model_vout_error (-11 dBm) | model, transistors | model_vout_error_m14 | model, transistors | worst fit residual | core_s |
|---|---|---|---|---|---|---|
| tt | 0.050% | 1.6718, 1.6726 V | 0.031% | 1.6458, 1.6463 V | 0.52% | 666 |
| ss_cold | 0.041% | 1.7679, 1.7686 V | 0.074% | 1.7366, 1.7353 V | 0.42% | 725 |
| ff_hot | 0.072% | 1.5391, 1.5402 V | 0.304% | 1.4976, 1.5022 V | 0.44% | 673 |

The residual is the largest over the rectifier's ten points, in % of its series' largest
current. Ten points set eight parameters, so the two -15 dBm points and the 3pi/4 point are met
exactly by the curvatures and phase_exp, and the -14 dBm comparison is their check. The
limiter's DC fit is within 3.7 to 4.9% rms in current from 1 nA to 5 mA.

- **Power laws over power.** The first rectifier form took isc, voc and m as powers of the drive.
  Fitted to forced points at -16, -12 and -10 dBm (phase pi) and -10 dBm (3pi/4), it ended with isc
  falling with power (exponent -8.6) and read the -14 dBm crossing's current 26% low (2.39 against
  3.24 uA at 1.644 V; scratch scans at tt through rect_iv.RfPoints, outside the project's
  configurations). Cause: the open-circuit VOUT saturates with power (per-series fits: 1.45, 1.63,
  1.81, 1.96, 2.08 and 2.25 V from -16 to -10 dBm), and the I-V turns from convex near voc at -16
  dBm through nearly straight at -15 dBm to concave above, which no power law in m follows. Fix:
  ln(isc) and voc quadratic in dB with one m, and -15 dBm as the lowest grid power, where the curve
  is still nearly straight. The same scans then put the -14 dBm crossing's current at 3.03 uA and
  every -13 dBm point within 4%.
- **Gate step near the clamp.** The first gate step ran from 1.2 to 1.4 V and gave CF = 0.94 pF at
  ff_hot against 3.18 pF at tt (model, ff_hot). Cause: near the clamp the sense stack's node P
  follows a VOUT step over a few microseconds (the mirror's VSG went from 0.839 to 0.931 V with a
  time constant of about 3 us, scratch run at ff_hot), so the mirror's current into G builds up
  while G returns, and the fitted time constant is short. The same step from 0.8 V gave 3.80 pF at
  tt and 3.25 pF at ff_hot. Fix: the step runs from 0.8 to 1.0 V. The model carries no P node, so
  its clamp answers a fast rise near the onset through CF alone.
- **Ready flag at VOUT near 0.** At ff_hot the 1 ms ramp put v_ready at 2.8 mV (model, ff_hot): RDY
  sat above half of VOUT from 3 mV to 0.28 V, before the reference runs, then fell and rose for good
  at 0.548 V. Fix: RDY's time is its last rise, after which it stays high, as the threshold bench
  reads its flags.
- **Start latency from one time constant.** The first detector module had one start time constant,
  fitted on the fast ramp (RDY 10.3 us after VOUT passed v_ready at tt). With the burst helper's -10
  dBm model from VOUT = 0 (100 pF, 1 Mohm, tt) WAKE came at 13.3 us, against 18.9 us in the
  transistors' cold start (cold_start, Norton drive). Cause: the reference starts more slowly at a
  lower VOUT (RDY came 23.7 us after v_ready in a run held at 0.8 V), and a -10 dBm cold VOUT creeps
  from 0.6 to 1.0 V under the limiter's feed-forward. Fix: the time constant runs from tau_lo at 0.8
  V, fitted on a run held at 0.8 V, to tau_hi at 1.2 V, fitted on the fast ramp (34.2 and 12.2 us at
  tt). WAKE then came at 18.2 us with VOUT at 1.134 V, and the rise from 0.8 to 1.2 V read 27.2
  mV/us against 27.3 mV/us on transistors.
- **Fit module beside the bench.** benches/model.py, the bench's name, shadows a package model/ on
  the script's own path, so the fit lives in rfwake/modelfit.py and model/ holds the Verilog-A
  alone.
- **Cost at ss_cold.** With twelve grid points the bench took 776 core-seconds at ss_cold, where the
  cold -15 dBm point needed 2,400 cycles. Fix: ten points (above), 678 and 725 core-seconds there in
  two runs with this grid. Both -15 dBm points at ss_cold still need 2,400 cycles, which keeps that
  corner above ten minutes.

signoff/rfwake.toml loads the model through `[spice] osdi`. A command bench does not see it in
$SIGNOFF_HEADER: signoff writes an `osdi` line into the .spiceinit of the folder that
SPICE_USERINIT_DIR names, which every ngspice that the bench starts reads. The bench checks that
line and the compiled file before it runs.

## Circuit faults

Two planted faults check that the short benches catch a designer's slip in the detector and in
the rectifier (tests/faults/, the [[fault]] entries of signoff/rfwake.toml). Each figure below
comes from `signoff sim signoff/rfwake.toml BENCH --corner tt,ss_cold,ff_hot`, once on this tree
and once on a copy with the patch applied (after `make layout` for the rectifier, which is
simulated extracted).

| fault | row | clean tt / ss_cold / ff_hot | with the fault |
|---|---|---|---|
| XMNV's gate on VOUT in place of VREF (comp_vref_enable_from_vout) | no_false_wake (nofalse) | 0.9997 / 0.9994 / 0.9966 | 0.0008 / 0.0008 / 0.0009 |
| main NMOS pair as standard-VT nfet_01v8 (rect_main_nmos_standard_vt) | pce_m10dbm (rect_m10) | 24.98 / 23.98 / 21.05% | 19.32 / 21.68 / 12.57% |

With the enable gated from VOUT, the VREF = 0 V and the floating-VREF runs both assert WAKE. The
rectifier fault passes DRC and LVS, since the schematic and the layout change alike, and it
stays above 20% at ss_cold.

The table above is from the rectifier before its 70 C change. On the mended core the patched
copy reads 27.6, 26.0 and 21.5% at the three corners, all above 20%, and 17.97% at ss_cold,
70 C (rect_m10 on a patched copy, extracted), so the fault now targets pce_m10dbm_temp.

The rectifier fault also moves the model. On the rectifier before its 70 C change, the model
bench on a patched copy at tt (`make layout model`, then `signoff sim signoff/rfwake.toml model
--corner tt`) fitted the rectifier's short-circuit current at -10 dBm as 44.8 uA against 52.5 uA on the clean design (ln isc -10.014
against -9.856) and its exponent m as 2.52 against 2.13. The model's VOUT at -14 dBm moved only
from 1.6450 to 1.6440 V, because the clamp holds it there, and both agreement rows stayed met
(0.047% and 0.089%), since the model follows the faulty transistors.

- **Fewer Cmp units raised the efficiency.** The first rectifier fault tried was Cmp drawn as one
  MIM unit (0.5 pF) in place of two in every stage. It read 25.64, 24.42 and 21.71% at tt,
  ss_cold and ff_hot, above the design's 24.98, 23.98 and 21.05% with the same match (rect_m10 on
  a patched copy, extracted), so it was dropped as a fault. The smaller Cmp also lowers the input
  capacitance that the match was tuned to, and the two effects were not separated. Not pursued:
  a smaller Cmp with the match retuned was not tried.
