burst_overshoot: 0 dBm burst from VOUT = 0, limiter and detector driven by the rectifier's Norton equivalent
* Figure vpeak: the highest VOUT over 150 us, V (project row burst_peak, at most 1.90 V).
* The rectifier is replaced by its Norton equivalent at 0 dBm, ss_cold (IN in parallel with RN),
* switched on at t = 0 with every node at 0 V. Values from the RF path alone (spice/rf_path.sp with
* the L-matches), 0 dBm, phase pi, ss_cold, VOUT forced through 10 ohm, one batch run a point, the
* last 100-cycle mean of the forcing current once settled (scratch command bench through
* rfwake.decks.rf_path_circuit, `signoff sim ... --corner ss_cold`):
*   VOUT 1.2 V: 119.22 uA (1000 cycles, settling residual 211 nA)
*   VOUT 1.5 V: 110.11 uA (2000 cycles, 135 nA)
*   VOUT 1.8 V:  96.92 uA (1000 cycles, 115 nA)
* and the least-squares line through them, I = ISC - VOUT / RN: ISC = 164.5 uA, RN = 26.9 kohm
* (open circuit 4.43 V; the points lie within 1.4 uA of the line). Below 1.2 V the line is
* extrapolated: at 0.6 V it gives 142.2 uA against 131.64 uA forced (make norton's bench, 0 dBm,
* ss_cold, 1200 cycles), so VOUT rises a little faster here than behind the rectifier.
* The run stops at 150 us. If VOUT still rises by 1 mV or more over the last 5 us, the peak was not
* reached: vpeak_at_end = 1 is printed and vpeak is not.
.include spice/detector.sp
.param isc = 164.5u
.param rn = 26.9k
IN   0 VOUT DC {isc}
RN   VOUT 0 {rn}
CL   VOUT 0 100p
RL   VOUT 0 1meg
XLIM VOUT 0 limiter
XDET VOUT 0 VREF T3 T2 T1 T0 WAKE detector
* host side and mid code 1000
VPU  PU 0 {vdd}
RPU  PU WAKE 47k
CPU  WAKE 0 10p
VR   VR 0 {vref}
RR   VR VREF {rref}
RT3  T3 VOUT 10k
RT2  T2 0 10k
RT1  T1 0 10k
RT0  T0 0 10k
.save v(vout) v(wake)
.control
set num_threads=1
option method=gear
tran 10n 150u 0 10n uic
meas tran vmax max v(vout)
meas tran tmax max_at v(vout)
meas tran va find v(vout) at=145u
meas tran vend find v(vout) at=150u
let rise_end_mv = (vend - va) * 1e3
let t_peak_us = tmax * 1e6
print rise_end_mv t_peak_us
if rise_end_mv < 1
  echo "vpeak_at_end = 0"
  let vpeak = vmax
  print vpeak
else
  echo "vpeak_at_end = 1"
end
rusage time
.endc
.end
