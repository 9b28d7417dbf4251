"""trim: production trim of the detector, then its thresholds at the corner (signoff command bench).

Run by signoff once per corner and mismatch sample, from the project root, with SIGNOFF_HEADER
(corner models, .temp, seed, params; mismatch on for samples) and SIGNOFF_NETLIST (the divider,
iref and comp cells). Every ngspice run of one sample uses the same header lines in the same
order and the same netlist, so every run draws the same mismatch (the header's seed); only
`.temp` and the pull-up value differ between the trim runs and the measurement runs.

Steps (architecture, bench conditions; design-review finding F11):
 1. 27 C, pull-up 1.8 V, this corner's process and this sample: rising trip at mid code 1000.
 2. Code estimated from that trip and the 8 mV LSB; then only neighbours are stepped until the
    code nearest 1.00 V is bracketed (rfwake.trim.next_code), and that code is kept.
 3. At the corner's own temperature and pull-up, with that code: rising then falling trip on one
    ramp; and the rising trip at the mid code (the spread before trim).
Threshold method (rfwake.threshold): VOUT from a bench source through 10 ohm, ramped from 0 to
0.80 V in 20 us and held there. A hold run first finds when the reference's RDY and the
comparator's EN are both high (they must be by 1 ms); the ramp runs then hold until at least 20 us
after that (and at least 150 us), check both flags and WAKE >= 0.9 VPU there, and ramp at
1 mV/us; trip = VOUT where WAKE crosses 0.5 VPU. WAKE pulled up to VPU through 47 kohm with
10 pF; VREF through the corner's source resistance; trim pins through 10 kohm to VOUT (1) or
VSS (0).
Prints: vtrip_rise (V), hyst_mv (mV), vtrip_untrimmed (V), iref_unit_na (the reference's unit
current, iref's M1, over the last 10 us before VOUT reaches 1.2 V in the run at the corner, in nA),
code,
core_s (s of ngspice CPU),
and the states of RDY, NE, EN, D, HYS and WAKE at the end of the hold and at the top of the ramp
of the run at the corner. Any failed run, flag not high in time or missing crossing exits
non-zero, with those states.
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfwake import trim  # noqa: E402
from rfwake.ngspice import SimulationError, signoff_env  # noqa: E402
from rfwake.threshold import TRIM_TEMP, TRIM_VPU, Runner, production_trim  # noqa: E402


def main() -> int:
    env = signoff_env()
    temp = float(env["SIGNOFF_TEMP"])
    vpu = float(env["SIGNOFF_VDD"])
    run = Runner(env)
    try:
        # 1-2: production trim at 27 C and the typical pull-up
        chosen, pairs = production_trim(run)
        # 3: at the corner
        rise, fall = run.trips(chosen, temp, vpu, True)
        states = list(run.states)
        unit_na = run.unit_na
        if temp == TRIM_TEMP and vpu == TRIM_VPU:
            untrimmed = pairs[trim.CODE_MID]
            # same sample, same conditions: the search run and this run must agree
            if abs(rise - pairs[chosen]) > 1e-4:
                raise SimulationError(f"the trimmed code's trip moved between runs: "
                                      f"{pairs[chosen]:.5f} V then {rise:.5f} V "
                                      "(mismatch draw not repeated?)")
        else:
            untrimmed = run.trips(trim.CODE_MID, temp, vpu, False)[0]
    except (SimulationError, trim.TrimError) as exc:
        # signoff quotes the last line, so the failure goes last
        print(f"ngspice CPU before the failure: {run.core_s:.2f} s", file=sys.stderr)
        print(f"trim bench failed: {exc}", file=sys.stderr)
        return 1
    for (t, v), (t_flags, t_start) in run.starts.items():
        print(f"start at {t:g} C, VPU {v:g} V: RDY and EN high at {t_flags * 1e6:.1f} us, "
              f"ramp from {t_start * 1e6:.0f} us")
    for line in states:
        print(f"states {line}")
    print("trim search: " + ", ".join(f"{c:04b}:{v:.4f}" for c, v in sorted(pairs.items())))
    print(f"vtrip_rise = {rise:.5f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.2f}")
    print(f"vtrip_untrimmed = {untrimmed:.5f}")
    print(f"iref_unit_na = {unit_na:.3f}")
    print(f"code = {chosen}")
    print(f"core_s = {run.core_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
