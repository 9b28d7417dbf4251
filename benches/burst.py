"""WAKE after a -10 dBm burst from VOUT = 0, on the Verilog-A model fitted at the corner."""
from __future__ import annotations

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import rect_iv  # noqa: E402
from rfwake import coldstart, iv, trim  # noqa: E402
from rfwake import modelfit as fit  # noqa: E402
from rfwake.ngspice import SimulationError, cpu_seconds_since, read_raw, signoff_env  # noqa: E402

P_DBM = -10.0
T_END = 150e-6


def figures(data: dict, vpu: float, vref: float, ratio_rise: float) -> dict:
    t, vout = data["time"], data["v(vout)"]
    if t[-1] < T_END * (1 - 1e-9):
        raise coldstart.ColdStartError(f"the model run stopped early at {t[-1]:.4g} s")
    t_wake = coldstart.wake_time(t, data["v(wake)"], vpu)

    # the model's trip, VREF over the rising divider ratio
    v_trip = vref / ratio_rise
    t_trip = coldstart.first_crossing(t, vout, v_trip, rising=True)
    if t_wake < t_trip:
        raise coldstart.ColdStartError(f"WAKE asserted at {t_wake:.4g} s, before VOUT reached "
                                       f"its trip at {t_trip:.4g} s")
    return {
        "t_wake_us": t_wake * 1e6,
        "t_trip_us": t_trip * 1e6,
        "vout_trip_v": v_trip,
        "vout_wake_v": coldstart.value_at(t, vout, t_wake),
    }


def main() -> int:
    t_cpu = time.process_time()
    try:
        env = signoff_env()
        model.osdi_loaded()
        vpu = float(env["SIGNOFF_VDD"])
        work = Path(env["SIGNOFF_DIR"]) / "burst"
        work.mkdir(parents=True, exist_ok=True)
        # the model fitted on rect at -10 dBm alone, the limiter and the detector
        fits = model.fit_blocks(env, work, model.BURST_GRID)
        det = fits.detector.params

        # burst: the drive is on from t = 0, every node starts at 0 V but the host's line
        cards = fits.cards(P_DBM, math.pi)
        (work / "burst_model.inc").write_text("\n".join(cards) + "\n")
        raw, deck = work / "burst.raw", work / "burst.sp"
        deck.write_text(model.model_deck(env, cards, T_END, raw, f"{P_DBM:g} dBm burst"))
        (work / "burst.log").write_text(rect_iv.run_limited(deck))
        f = figures(read_raw(raw), vpu, float(env["SIGNOFF_VREF"]), det["ratio_rise"])
    except (SimulationError, iv.MeasurementError, fit.FitError, model.ModelError,
            coldstart.ColdStartError, trim.TrimError, KeyError) as exc:
        print(f"burst bench failed: {exc}", file=sys.stderr)
        return 1
    core_s = cpu_seconds_since(t_cpu)

    print(f"* Verilog-A model at {P_DBM:g} dBm, phase pi, 1 Mohm and 100 pF from VOUT = 0; "
          "rectifier fitted at this power only, with the limiter and the detector")
    print(f"* detector: ready from {det['v_ready']:.3f} V, start time constant "
          f"{det['tau_lo'] * 1e6:.2f} us at {det['v_tau_lo']:g} V to {det['tau_hi'] * 1e6:.2f} us at "
          f"{det['v_tau_hi']:g} V, "
          f"trip {f['vout_trip_v']:.4f} V")
    for name, value in f.items():
        print(f"{name} = {value:.4f}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
