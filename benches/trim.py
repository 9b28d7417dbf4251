"""Production trim of the detector, then its thresholds at the corner."""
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
