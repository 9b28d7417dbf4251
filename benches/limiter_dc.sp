limiter_dc: shunt limiter current against VOUT at the bench's corner (design-review F2)
.include spice/limiter.sp
Vout vout 0 dc 1.2 pwl(0 0 100u 1.2 1 1.2)
Xlim vout 0 limiter
.save i(vout) v(vout)
.control
set num_threads=1

* current at 1.2 V from a transient, after G has relaxed (about 22 us)
tran 0.2u 600u
let il = -i(vout)
meas tran i_mean avg il from=500u to=600u
let i_1v2_na = i_mean*1e9
echo "i_1v2_na = $&i_1v2_na"

* knee from a DC sweep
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
