"""VOUT and efficiency of the Verilog-A model against input power and load, fitted at the corner."""
from __future__ import annotations

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from rfwake import coldstart, curves, iv, ports, trim  # noqa: E402
from rfwake import modelfit as fit  # noqa: E402
from rfwake.ngspice import SimulationError, cpu_seconds_since, signoff_env  # noqa: E402

# inside the fit's span of -15 to -10 dBm, and the loads of the rows
POWERS = (-15.0, -14.0, -13.0, -12.0, -11.0, -10.0)
LOADS = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6)


def main() -> int:
    t_cpu = time.process_time()
    try:
        env = signoff_env()
        model.osdi_loaded()
        work = Path(env["SIGNOFF_DIR"]) / "model_curves"
        fits = model.fit_blocks(env, work, model.GRID, model.corner_scale(env["SIGNOFF_CORNER"]))
        rows = []
        for p_dbm in POWERS:
            cards = fits.cards(p_dbm, math.pi)
            for rl in LOADS:
                name = f"p{-p_dbm:g}_r{rl / 1e3:g}k"
                v = model.model_vout(env, cards, work / "runs", name, r_load=rl)
                rows.append(curves.Point(p_dbm, rl, v, iv.pce(v, rl, ports.dbm_to_w(p_dbm))))
        curves.write(work.parent / "model_curves.csv", rows)
    except (SimulationError, iv.MeasurementError, fit.FitError, model.ModelError,
            coldstart.ColdStartError, trim.TrimError, curves.CurvesError, KeyError) as exc:
        print(f"model_curves bench failed: {exc}", file=sys.stderr)
        return 1
    core_s = cpu_seconds_since(t_cpu)
    for r in rows:
        if r.r_load == 1e6:
            print(f"vout_1meg_m{-r.p_dbm:g}dbm = {r.vout:.4f}")
        if r.p_dbm == -10.0:
            print(f"pce_m10dbm_{r.r_load / 1e3:g}k_pct = {100.0 * r.pce:.3f}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
