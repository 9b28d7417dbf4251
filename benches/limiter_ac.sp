limiter_ac: loop gain of the shunt limiter by .ac at four clamp currents, 100 pF on VOUT
* Loop broken at the limiter's port by a series voltage injection, T = -v(ext)/v(vl).
.include spice/limiter.sp

* rectifier as ic behind 1 V / ic, AC-coupled through 1 F so the clamp current is ic exactly
Iin   0 ext dc 1u
Rsrc  ext rb 1meg
Cblk  rb 0 1
Cload ext 0 100p

Vinj  ext vl dc 0 ac 1
Xlim  vl 0 limiter
.control
set num_threads=1
let cur = vector(4)
let cur[0] = 1e-6
let cur[1] = 1e-5
let cur[2] = 1e-4
let cur[3] = 1e-3
let vout_v = vector(4)
let t0_v = vector(4)
let ugf_v = vector(4)
let pm_v = vector(4)

* phase margin at the first falling 0 dB crossing, one clamp current a pass
let j = 0
while j < 4
  let icur = cur[j]
  let rcur = 1/icur
  alter iin dc = icur
  alter rsrc resistance = rcur
  op
  let vout_v[j] = v(vl)
  ac dec 40 1 1e10
  let tl = -v(ext)/v(vl)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let fr = real(frequency)
  let n = length(tdb)
  let tdc = tdb[0]
  let k = 1
  let ugf = -1
  let pm = -1
  while k < n
    if ugf < 0
      if tdb[k-1] >= 0
        if tdb[k] < 0
          let a = tdb[k-1]/(tdb[k-1]-tdb[k])
          let ugf = exp(ln(fr[k-1]) + a*(ln(fr[k])-ln(fr[k-1])))
          let pm = 180 + tph[k-1] + a*(tph[k]-tph[k-1])
        end
      end
    end
    let k = k + 1
  end
  let t0_v[j] = tdc
  let ugf_v[j] = ugf
  let pm_v[j] = pm
  let j = j + 1
end

* figures; a current with no crossing prints crossing_X = 0 and no margin
let pmin = 1e9
let ncross = 0
let m = vout_v[0]
let g = t0_v[0]
echo "vout_1u_v = $&m"
echo "t0_1u_db = $&g"
if ugf_v[0] > 0
  let m = ugf_v[0]
  let g = pm_v[0]
  echo "crossing_1u = 1"
  echo "ugf_1u_hz = $&m"
  echo "pm_1u_deg = $&g"
  let ncross = ncross + 1
  if g < pmin
    let pmin = g
  end
else
  echo "crossing_1u = 0"
end
let m = vout_v[1]
let g = t0_v[1]
echo "vout_10u_v = $&m"
echo "t0_10u_db = $&g"
if ugf_v[1] > 0
  let m = ugf_v[1]
  let g = pm_v[1]
  echo "crossing_10u = 1"
  echo "ugf_10u_hz = $&m"
  echo "pm_10u_deg = $&g"
  let ncross = ncross + 1
  if g < pmin
    let pmin = g
  end
else
  echo "crossing_10u = 0"
end
let m = vout_v[2]
let g = t0_v[2]
echo "vout_100u_v = $&m"
echo "t0_100u_db = $&g"
if ugf_v[2] > 0
  let m = ugf_v[2]
  let g = pm_v[2]
  echo "crossing_100u = 1"
  echo "ugf_100u_hz = $&m"
  echo "pm_100u_deg = $&g"
  let ncross = ncross + 1
  if g < pmin
    let pmin = g
  end
else
  echo "crossing_100u = 0"
end
let m = vout_v[3]
let g = t0_v[3]
echo "vout_1m_v = $&m"
echo "t0_1m_db = $&g"
if ugf_v[3] > 0
  let m = ugf_v[3]
  let g = pm_v[3]
  echo "crossing_1m = 1"
  echo "ugf_1m_hz = $&m"
  echo "pm_1m_deg = $&g"
  let ncross = ncross + 1
  if g < pmin
    let pmin = g
  end
else
  echo "crossing_1m = 0"
end
if ncross > 0
  echo "pm_deg = $&pmin"
end
rusage time
.endc
.end
