* idle: detector and limiter current from VOUT held at 1.2 V (locked row idle_current, tt, 27 C)
* VOUT from a bench source through 10 ohm; VREF through rref; trim pins at mid code 1000 through
* 10 kohm; WAKE pulled up to {vdd} through 47 kohm with 10 pF. The figure is the mean current of
* the VOUT source over the last 200 us of a 600 us transient (the first 400 us let the reference
* start and the comparator settle). VOUT ramps up in 20 us from a uic start, because the kit's
* res_xhigh_po overflows in an operating point at ss, 0 C.
* The WAKE pull-up current (the host's, through 47 kohm into the asserted WAKE) flows from VPU,
* not from VOUT, so it is not in the figure; the trim straps' and VREF's sources are separate too.
* Note: VOUT 1.2 V is above the trip, so the comparator sits in its tripped state (WAKE low).
* The log states that the reference runs: RDY at VOUT (idle_rdy_v), its unit current (idle_nb_v,
* the NB gate voltage), and WAKE at the end (idle_wake_v, low: tripped).
.include spice/detector.sp
VS   VS 0 PWL(0 0 20u 1.2)
RS   VS VOUT 10
XDET VOUT 0 VREF T3 T2 T1 T0 WAKE detector
XLIM VOUT 0 limiter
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
meas tran i_mean AVG i(VS) from=400u to=600u
let i_ua = -i_mean*1e6
echo "i_ua = $&i_ua"
meas tran wake_end FIND v(wake) AT=600u
meas tran rdy_end FIND v(xdet.rdy) AT=600u
meas tran nb_end FIND v(xdet.nb) AT=600u
echo "idle_rdy_v = $&rdy_end"
echo "idle_nb_v = $&nb_end"
echo "idle_wake_v = $&wake_end"
rusage time
.endc
.end
