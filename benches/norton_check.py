"""One fitted point of the cold-start drive rerun on the rectifier: python3 benches/norton_check.py"""
from __future__ import annotations

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfwake import iv, norton  # noqa: E402
from rfwake.ngspice import SimulationError, cpu_seconds_since, signoff_env  # noqa: E402
import norton_fit  # noqa: E402

DRIVES = ROOT / "benches/norton_drives.toml"
DRIVE = "cold_start"
VOUT_CHECK = 0.6               # V, one of the drive's fitted points


def drive_error_pct(typed: float, simulated: float) -> float:
    """Distance of the typed drive's current from the simulated one, % of the simulated."""
    if not simulated > 0:
        raise norton.NortonError(f"the rerun point gives no current into VOUT ({simulated:.4g} A)")
    return 100.0 * abs(typed - simulated) / simulated


def main() -> int:
    t_cpu = time.process_time()
    try:
        env = signoff_env()
        drives = norton.read_drives(DRIVES)
        isc, rn = norton.drive(drives, DRIVE, env["SIGNOFF_CORNER"])
        power, _, _, points = drives[DRIVE][env["SIGNOFF_CORNER"]]
        if not any(abs(v - VOUT_CHECK) < 1e-6 for v, _ in points):
            raise norton.NortonError(f"{VOUT_CHECK} V is not a fitted point of the drive")
        i, residual, cycles = norton_fit.settled_point(env, power, VOUT_CHECK, "norton_check")
        typed = isc - VOUT_CHECK / rn
        err = drive_error_pct(typed, i)
    except (SimulationError, iv.MeasurementError, norton.NortonError,
            norton_fit.LevelStopped) as exc:
        print(f"norton_check failed: {exc}", file=sys.stderr)
        return 1
    core_s = cpu_seconds_since(t_cpu)
    print(f"* {DRIVE} drive at {power:g} dBm, VOUT {VOUT_CHECK} V: typed against the rerun")
    print(f"i_typed_ua = {typed * 1e6:.4f}")
    print(f"i_rerun_ua = {i * 1e6:.4f}")
    print(f"settle_na = {residual * 1e9:.2f}")
    print(f"cycles = {cycles}")
    print(f"drive_err_pct = {err:.3f}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
