burst_overshoot: 0 dBm burst from VOUT = 0, limiter and detector driven by the rectifier's Norton equivalent
* vpeak is printed only if VOUT rose by less than 1 mV over the last 5 us (else vpeak_at_end = 1)
.include spice/detector.sp
.include benches/norton_burst.inc

* rectifier's Norton drive at 0 dBm, ss_cold, from make norton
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
