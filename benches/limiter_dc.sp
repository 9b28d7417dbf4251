limiter_dc: shunt limiter current against VOUT at the bench's corner (design-review F2)
* VOUT forced by a bench source. Figures:
*   i_1v2_na  limiter current at VOUT 1.20 V, nA: mean over 500 to 600 us of a transient that ramps
*             VOUT from 0 to 1.20 V in 100 us and holds it (the gate node relaxes in about 22 us)
*   v_0u2_v   VOUT where the limiter draws 0.2 uA (DC sweep, 1 mV steps)
*   v_clamp_v VOUT where it draws the full clamp design current, 0.5 mA
*   knee_mv   v_clamp_v - v_0u2_v, mV
*   i_1v4_na, i_1v6_na  the current at 1.40 V and 1.60 V (DC), nA, the load seen by the rectifier
.include spice/limiter.sp
Vout vout 0 dc 1.2 pwl(0 0 100u 1.2 1 1.2)
Xlim vout 0 limiter
.save i(vout) v(vout)
.control
set num_threads=1
tran 0.2u 600u
let il = -i(vout)
meas tran i_mean avg il from=500u to=600u
let i_1v2_na = i_mean*1e9
echo "i_1v2_na = $&i_1v2_na"
dc vout 0.8 2.0 0.001
let il = -i(vout)
meas dc v_0u2_v when il=0.2u cross=1
meas dc v_clamp_v when il=0.5m cross=1
meas dc i_a find il at=1.4
meas dc i_b find il at=1.6
let knee_mv = (v_clamp_v - v_0u2_v)*1e3
let i_1v4_na = i_a*1e9
let i_1v6_na = i_b*1e9
echo "knee_mv = $&knee_mv"
echo "i_1v4_na = $&i_1v4_na"
echo "i_1v6_na = $&i_1v6_na"
rusage time
.endc
.end
