"""rect alone at -10 dBm: its output current with VOUT forced where 10 kohm takes 20% of the power."""
from __future__ import annotations

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfwake import iv, ports  # noqa: E402
from rfwake.ngspice import SimulationError, cpu_seconds_since, signoff_env  # noqa: E402
import norton_fit  # noqa: E402

P_DBM = -10.0
RL = 10e3
PCE = 0.20


def main() -> int:
    t_cpu = time.process_time()
    try:
        env = signoff_env()
        v = iv.vout_at_pce(PCE, RL, ports.dbm_to_w(P_DBM))
        i, residual, cycles = norton_fit.settled_point(env, P_DBM, v, "rect_iout")
    except (SimulationError, iv.MeasurementError, norton_fit.LevelStopped) as exc:
        print(f"rect_iout failed: {exc}", file=sys.stderr)
        return 1
    core_s = cpu_seconds_since(t_cpu)
    print(f"* {P_DBM:g} dBm, phase pi, VOUT forced to {v:.4f} V")
    print(f"vout_v = {v:.4f}")
    print(f"i_load_ua = {v / RL * 1e6:.3f}")
    print(f"i_out_ua = {i * 1e6:.3f}")
    print(f"settle_na = {residual * 1e9:.2f}")
    print(f"cycles = {cycles}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
