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
  the clamp gate (1.8 pF gave only 46 deg at 1 uA).
- **Onset spread with temperature (open).** The onset (0.2 uA) is 1.49 V at ff_hot against 1.75 V at
  ss_cold (limiter_dc), mostly from temperature (about -3.3 mV/K). It is placed so that the full
  clamp current stays below 1.85 V at ss_cold; at ff_hot it draws 36 nA at 1.4 V, which the -11 dBm
  row must carry.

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
  the 1 s ramp, tt; trim could not trip at ff_hot).
