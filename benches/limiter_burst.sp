limiter_burst: 0 dBm burst from VOUT = 0 through the whole front end (design-review F3)
* Figure vpeak: the highest VOUT, V (project row: at most 1.90 V; F3 asks it at ss_cold).
* Bench conditions (the architecture, bench conditions): two 50 ohm ports, each with half the total
* available power, open-circuit amplitude 2*sqrt(50 ohm * P_total) = 0.447 V at 0 dBm, port B in
* antiphase (phase difference pi); the one L-match of the rect benches (benches/match.inc); VOUT
* 100 pF and 1 Mohm; WAKE pulled up to {vdd} through 47 kohm with 10 pF; VREF = {vref} through {rref};
* trim at mid code 1000 (T3 = VOUT, the others VSS) through 10 kohm each.
* The RF starts at t = 0 with every node at 0 V. The limiter's feed-forward turns the clamp on while
* VOUT rises, so VOUT approaches its clamped level over about 100 us; the run lasts 150 us. If the
* VOUT still rises by 1 mV or more over the last 5 us, the peak was not reached: vpeak_at_end = 1 is
* printed and vpeak is not.
* One rf_match (benches/match.inc) per port, between the port behind its 50 ohm and RFP or RFN.
* Cost: 150 us is about 143,000 RF cycles of the whole circuit, hours at the present simulation
* speed: not a CI bench yet, and not run.
.include spice/rect_npn.sp
.include spice/rect_wires.sp
.include spice/rfwake.sp
.include benches/match.inc
.param ptot = 1e-3
.param amp = {2*sqrt(50*ptot)}
VA  sa 0 dc 0 sin(0 {amp} 954e6 0 0 0)
RA  sa pa 50
VB  sb 0 dc 0 sin(0 {amp} 954e6 0 0 180)
RB  sb pb 50
XMA pa rfp 0 rf_match
XMB pb rfn 0 rf_match
Xfe rfp rfn vout 0 vrefi t3 t2 t1 t0 wake rfwake
Cout vout 0 100p
RL   vout 0 1meg
Vpu  pu 0 dc {vdd}
Rpu  pu wake 47k
Cpu  wake 0 10p
Vref vr 0 dc {vref}
Rref vr vrefi {rref}
Rt3  vout t3 10k
Rt2  t2 0 10k
Rt1  t1 0 10k
Rt0  t0 0 10k
.save v(vout) v(wake)
.control
set num_threads=1
tran 50p 150u 0 50p uic
meas tran vmax max v(vout)
meas tran va find v(vout) at=145u
meas tran vb find v(vout) at=150u
let rise_mv = (vb - va)*1e3
if rise_mv < 1
  echo "vpeak_at_end = 0"
  echo "vpeak = $&vmax"
else
  echo "vpeak_at_end = 1"
end
.endc
.end
