* startup: reference start-up, RDY and false-wake checks on 1 s and 1 ms VOUT ramps, and a held start
* Both transients start with uic, since an operating point can overflow res_xhigh_po at ss_cold.
.include spice/detector.sp
.param tramp=1

* VOUT ramp to 1.9 V
VS   VS 0 PWL(0 0 {tramp} 1.9)
RS   VS VOUT 10
* XREF, a second iref behind a 0 V source, gives the reference's supply current
VAM  VOUT VAI 0
XREF VAI 0 NBR RDYR iref
XDET VOUT 0 VREF T3 T2 T1 T0 WAKE detector
XLIM VOUT 0 limiter

* XH, held off at 0.9 V by its .ic and released at t = 0
VH   VH 0 0.9
RH   VH VHR 10
VAMH VHR VHI 0
XH   VHI 0 NBH RDYH iref
* zero-current state of XH; every other node starts at 0 V, its true state at VOUT = 0
.ic v(vh)=0.9 v(vhr)=0.9 v(vhi)=0.9 v(nbh)=0 v(rdyh)=0 v(xh.ng)=0 v(xh.nd1)=0 v(xh.nd2)=0
+ v(xh.nd3)=0 v(xh.nd4)=0 v(xh.nd5)=0 v(xh.nr1)=0 v(xh.nr2)=0 v(xh.nr3)=0
+ v(xh.nx)=0 v(xh.nc)=0 v(xh.pg)=0.9 v(xh.p1)=0.9 v(xh.p2)=0.9 v(xh.p3)=0.9
+ v(xh.pc)=0.9 v(xh.s)=0.9 v(xh.sb)=0.9 v(xh.sk1)=0.75 v(xh.sk2)=0.6 v(xh.sk3)=0.45 v(xh.sk4)=0.3
+ v(xh.sk5)=0.15 v(xh.z)=0.9 v(xh.zs)=0 v(xh.sn1)=0 v(xh.sn2)=0 v(xh.sn3)=0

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
* 1 s ramp and the held start
tran 0.5m 1 0 0.5m uic
let iref_na = i(vam)*1e9
meas tran ifin FIND iref_na AT=1
let i90 = 0.9*ifin
meas tran t90 WHEN iref_na=i90 CROSS=LAST
meas tran vout_ready_slow FIND v(vout) AT=t90
meas tran t03 WHEN v(vout)=0.3 RISE=1
let rdy_d = v(xdet.rdy)-0.5*v(vout)
meas tran trdy WHEN rdy_d=0 RISE=LAST
meas tran vout_rdy_slow FIND v(vout) AT=trdy
let tap_d = v(xdet.vtap)-v(vref)+0.012
meas tran ttap WHEN tap_d=0 RISE=1
meas tran wmin_s MIN v(wake) from=20u to=ttap
meas tran vpu_s FIND v(pu) AT=ttap
let wake_min_slow = wmin_s/vpu_s
let ih_na = i(vamh)*1e9
meas tran ihfin FIND ih_na AT=1
let ih90 = 0.9*ihfin
meas tran th90 WHEN ih_na=ih90 CROSS=LAST
meas tran tv09 WHEN v(vout)=0.9 RISE=1
meas tran iref09 FIND iref_na AT=tv09
* 1 ms ramp
alterparam tramp=1m
reset
* reset drops the options, and the default method read one draw 13 mV higher
option method=gear
tran 0.5u 1m 0 0.5u uic
let iref_na = i(vam)*1e9
meas tran ifin_f FIND iref_na AT=1m
let i90f = 0.9*ifin_f
meas tran t90_f WHEN iref_na=i90f CROSS=LAST
meas tran vout_ready_fast FIND v(vout) AT=t90_f
let rdy_d = v(xdet.rdy)-0.5*v(vout)
meas tran trdy_f WHEN rdy_d=0 RISE=LAST
meas tran vout_rdy_fast FIND v(vout) AT=trdy_f
let tap_d = v(xdet.vtap)-v(vref)+0.012
meas tran ttap_f WHEN tap_d=0 RISE=1
meas tran wmin_f MIN v(wake) from=20u to=ttap_f
meas tran vpu_f FIND v(pu) AT=ttap_f
let wake_min_fast = wmin_f/vpu_f
* figures
let vout_ready_slow = tran1.vout_ready_slow
let vout_rdy_slow = tran1.vout_rdy_slow
let t03 = tran1.t03
let trdy = tran1.trdy
let wake_min_slow = tran1.wake_min_slow
let th90 = tran1.th90
let iref09 = tran1.iref09
let ihfin = tran1.ihfin
let vout_ready = vout_ready_slow
if vout_ready_fast > vout_ready_slow
  let vout_ready = vout_ready_fast
end
* RDY's last rise must lie above VOUT 0.3 V; a rise below it (RDY high from the start) or none
* leaves the figure unset, which voids the run
if trdy < t03
  echo "RDY rose only below VOUT 0.3 V on the 1 s ramp: flag undefined"
  let vout_rdy_slow = 9.99
end
let t03f = 0.3/1.9*1m
if trdy_f < t03f
  echo "RDY rose only below VOUT 0.3 V on the 1 ms ramp: flag undefined"
  let vout_rdy_fast = 9.99
end
* held start: ok when the held instance ends within 10 % of the ramped reference's current at
* VOUT 0.9 V (it left the zero-current state); its time is the last crossing of 90 % of its end
* value, after which it stays there
let held_start_ok = 0
let held_start_us = th90*1e6
if ihfin > 0.9*iref09
  if ihfin < 1.1*iref09
    let held_start_ok = 1
  end
end
echo "vout_ready = $&vout_ready"
echo "vout_ready_slow = $&vout_ready_slow"
echo "vout_ready_fast = $&vout_ready_fast"
let wake_min_frac = wake_min_slow
if wake_min_fast < wake_min_slow
  let wake_min_frac = wake_min_fast
end
echo "wake_min_frac = $&wake_min_frac"
echo "vout_rdy = $&vout_rdy_fast"
echo "vout_rdy_slow = $&vout_rdy_slow"
echo "held_start_ok = $&held_start_ok"
echo "held_start_us = $&held_start_us"
echo "held_start_iref09_na = $&iref09"
echo "held_start_ifinal_na = $&ihfin"
rusage time
.endc
.end
