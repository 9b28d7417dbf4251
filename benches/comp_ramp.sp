comp_ramp: comparator delay on a 2 mV/us VTAP ramp and WAKE's VOL at VOUT 0.9 V (design-review F10, F6)
* The delay is timed from the comparator's own near-static trip, taken first on a 0.2 mV/us ramp.
.include spice/iref.sp
.include spice/comp.sp
.include spice/divider.sp

* VOUT up from 0 with uic, since an operating point can overflow res_xhigh_po at ss_cold
VS   VS 0 PWL(0 0 20u 1.0 700u 1.0 710u 0.9)
RS   VS VOUT 10
* VTAP: slow ramp, release, 2 mV/us ramp
VT   VTAP 0 PWL(0 0.56 150u 0.56 550u 0.64 560u 0.56 650u 0.56 690u 0.64)

Xiref VOUT 0 NB RDY iref
Xcomp VOUT 0 VREF VTAP NB RDY HYS WAKE comp
* the divider as HYS's load only
Xdiv  VOUT VTAPD 0 T3 T2 T1 T0 HYS divider

* host side and mid code 1000
RT3 T3 VOUT 10k
RT2 T2 0 10k
RT1 T1 0 10k
RT0 T0 0 10k
VVR VRS 0 DC {vref}
RVR VRS VREF {rref}
VPU PU 0 DC {vdd}
RPU PU WAKE 47k
CPU WAKE 0 10p
.control
set num_threads=1
option method=gear
tran 10n 760u 0 100n uic
let wk = v(wake) / v(pu)
meas tran wk_pre find wk at=149u
meas tran t_slow when wk=0.5 fall=1 from=150u
meas tran vt_static find v(vtap) at=t_slow
meas tran vref_node find v(vref) at=t_slow
let offset_mv = (vt_static - vref_node) * 1e3
meas tran wk_reset find wk at=649u
let t_zero = 650u + (vt_static - 0.56) / 2e3
meas tran t_wake when wk=0.5 fall=1 from=650u
let delay_us = (t_wake - t_zero) * 1e6
meas tran vol_frac find wk at=759u
print offset_mv
print delay_us
rusage time
.endc
.end
