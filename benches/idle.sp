* idle: detector and limiter current from VOUT held at 1.2 V (locked row idle_current, tt, 27 C)
* Note that 1.2 V is above the trip, so WAKE is asserted and its pull-up current comes from VPU.
.include spice/detector.sp

* VOUT up from 0 with uic, since an operating point can overflow res_xhigh_po at ss_cold
VS   VS 0 PWL(0 0 20u 1.2)
RS   VS VOUT 10
XDET VOUT 0 VREF T3 T2 T1 T0 WAKE detector
XLIM VOUT 0 limiter

* host side and mid code 1000
VR   VR 0 {vref}
RR   VR VREF {rref}
VPU  PU 0 {vdd}
RPU  PU WAKE 47k
CPU  WAKE 0 10p
RT3  T3 VOUT 10k
RT2  T2 0 10k
RT1  T1 0 10k
RT0  T0 0 10k
.control
set num_threads=1
option method=gear
tran 1u 600u 0 1u uic
* mean over the last 200 us, after the reference has started
meas tran i_mean AVG i(VS) from=400u to=600u
let i_ua = -i_mean*1e6
echo "i_ua = $&i_ua"

* the reference runs: RDY, NB and WAKE at the end
meas tran wake_end FIND v(wake) AT=600u
meas tran rdy_end FIND v(xdet.rdy) AT=600u
meas tran nb_end FIND v(xdet.nb) AT=600u
echo "idle_rdy_v = $&rdy_end"
echo "idle_nb_v = $&nb_end"
echo "idle_wake_v = $&wake_end"
rusage time
.endc
.end
