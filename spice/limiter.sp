* limiter: shunt clamp on the harvested rail (the architecture, limiter section; design-review F2, F3).
* Ports: VOUT VSS. Biased from VOUT alone (no reference, no VREF), so it clamps at power-up.
*
* Onset: two stacked diode-connected MOS drops, XM1 (hvt PMOS) over XM2 (NMOS), carry I1.
* Gain: XM3 mirrors I1 seven times into the 5.9 Mohm pull-down XRG; the clamp gate G = 7*I1*RG.
* I1 grows e-fold every 2nVt (about 70 mV) of VOUT, so G and the clamp's current grow doubly
* exponentially: the clamp goes from 0.2 uA to 0.5 mA within 90 mV at tt (73 mV ss_cold, 120 mV ff_hot;
* benches/limiter_dc.sp).
* Clamp: XMC, a standard-Vt NMOS, so that G must rise past about 0.5 V before it conducts (more gain
* at the onset than an lvt clamp, and a low leakage at 70 C).
* Stability and bursts: XCF feeds VOUT forward to G. Without it the G pole (RG with the clamp gate)
* sits far below the loop's crossing with 100 pF on VOUT and the phase margin is negative (-41 deg
* at 100 uA with 2 fF in its place); with it the loop crosses where G follows VOUT capacitively
* (benches/limiter_ac.sp at tt: 59 deg at 1 uA, above 90 deg from 10 uA to 1 mA), and a fast VOUT
* edge (0 dBm burst, F3) turns the clamp on at once, so VOUT does not overshoot.
* Side effects: G relaxes with RG*(CF + Cgate), about 22 us (estimated), after a VOUT step; and while
* VOUT rises faster than about 26 mV/us above about 0.6 V the clamp conducts and holds the rise to
* that rate (cold start at -10 dBm: 28 mV/us from 0.8 to 1.2 V, tt; benches/cold_start.py).
* res_xhigh_po's temperature coefficient is not modelled by ngspice; a 10% change of RG moves the
* onset by only about 7 mV (2nVt ln 1.1).
.subckt limiter VOUT VSS
* Upper drop: hvt PMOS diode, source and body at VOUT. hvt for its higher |Vth| (in a sweep it moved
* the onset up by 75 mV against the standard PMOS), which puts the onset near 1.6 V with two drops;
* L = 20 for a low W/L (the same purpose) and for mirror accuracy; W = 1 (for the standard PMOS,
* W 0.42 to 0.55 at L 8 to 20 hits model bins that fail at ss or ff; W = 1 runs at all three).
XM1 P P VOUT VOUT sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Lower drop: standard NMOS diode, W/L = 0.64/20 for the onset voltage; W = 0.64 avoids the
* W 0.42 to 0.55, L 8 to 20 bin whose ss model fails.
XM2 P P VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=20 nf=1 as=0.19 ad=0.19 ps=1.86 pd=1.86
* Mirror gain 7: seven unit copies of XM1 (drawn as seven devices beside XM1). Gain 7 with RG sets the
* onset current I1 to about 13 nA, so the sense branches (8*I1, about 0.1 uA) stay below the 0.2 uA foot.
* Gain 6 left 0.5 mA at 1.861 V with ss and the passives low (limit 1.85 V); gain 7 gives 1.840 V.
XM3 G P VOUT VOUT sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 m=7 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Gate pull-down RG: res_xhigh_po, 0.35 um wide, 8 x 100 um in series, about 5.9 Mohm at nominal.
* Large so that 7*I1 of about 90 nA already lifts G to the clamp's onset (0.55 V). Its res corner
* moves opposite to the MOS corners (high at ss_cold, low at ff_hot), which narrows the onset spread.
XRG1 G  R1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG2 R1 R2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG3 R2 R3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG4 R3 R4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG5 R4 R5 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG6 R5 R6 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG7 R6 R7 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG8 R7 VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
* Clamp: standard NMOS, W/L = 50/0.5 in 10 fingers of 5 um. Sized at ss_cold for 0.5 mA (twice the
* rectifier's 0 dBm design current) at VOUT <= 1.85 V: 1.80 V measured; L = 0.5 (not minimum) for a
* lower leakage at 1.2 V and 70 C. Wider does not help at the top of the knee, where G sets the
* current: 70 um moved 0.5 mA down by only 5 mV.
XMC VOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=10 as=14.5 ad=14.5 ps=15.8 pd=5.8
* Feed-forward CF = 3.6 pF (2 x 30 um x 30 um MIM), many times the clamp's gate capacitance (about
* 0.2 pF estimated from W*L*Cox), so G follows VOUT at high frequency. 5.4 pF held a cold VOUT's
* rise to 19 mV/us and let the clamp take 511 pC before the trip (tt); 3.6 pF gives 28 mV/us and
* 312 pC, and keeps 51 deg with ss and the passives low, where 2.7 pF with gain 7 left 45 deg.
* Top plate (c0) on G, bottom plate on VOUT, the low-impedance side.
XCF G VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2
.ends limiter
