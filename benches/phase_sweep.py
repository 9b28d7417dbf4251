"""VOUT against the ports' phase difference on transistors: python3 benches/phase_sweep.py P_DBM PHASES"""
from __future__ import annotations

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfwake import iv, loadline, phase  # noqa: E402
from rfwake.ngspice import SimulationError, cpu_seconds_since, signoff_env  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import rect_iv  # noqa: E402

RL = 1e6
# Near phase 0 the crossing lies at or just below 0 V, so the staircase reaches -0.3 V. It steps
# down from 0.8 V first, as a sweep from pi towards 0 would leave the detector.
SWEEP = ((0.80, -0.30, 0.05), (0.82, 1.40, 0.02), (1.41, 2.00, 0.01))
STEP = 0.25                    # V, longest step before a crossing is bracketed

# First points at tt: the crossings of this design's last run, by power and phase (units of pi),
# and a guess where that run found none. A stale start costs points, never a figure. A phase not
# listed starts from the line between its neighbours, a power not listed from the nearest one.
STARTS = {
    -14.0: {1.0: 1.6463, 0.875: 1.6358, 0.75: 1.5174, 0.5: 0.9144, 0.25: 0.30, 0.0: -0.01},
    -10.0: {1.0: 1.6757, 0.875: 1.6747, 0.75: 1.6715, 0.5: 1.6124, 0.25: 0.40, 0.0: -0.02},
}


def start(p_dbm: float, phase_pi: float) -> float:
    table = STARTS[min(STARTS, key=lambda p: abs(p - p_dbm))]
    if phase_pi in table:
        return table[phase_pi]
    known = sorted(table)
    lo = max((x for x in known if x < phase_pi), default=known[0])
    hi = min((x for x in known if x > phase_pi), default=known[-1])
    if hi == lo:
        return table[lo]
    return table[lo] + (table[hi] - table[lo]) * (phase_pi - lo) / (hi - lo)


class PhasePoints(rect_iv.RfPoints):
    """rect_iv's forced points, each started cold, with a tolerance that holds below 0 V."""

    def _start_state(self, v: float) -> dict | None:
        # Every point starts cold. Away from pi a state moved from the previous point is no
        # near state: at pi/2, -14 dBm a point started so drifted from 600 to 290 nA in 2400
        # cycles while cold points 4 to 8 mV below it settled at 1.16 to 1.21 uA.
        return None

    def tolerance(self, v: float, i_rect: float) -> float:
        # below 0 V the load line's current is negative: its size sets the tolerance
        load = self.line.estimate(v) if self.line is not None else v / self.rl
        return iv.current_tolerance(max(abs(i_rect), abs(load)))

    def run(self, v: float) -> iv.Point:
        p = super().run(v)
        # the end state is taken; the waveform (tens of MB) is not needed
        p.extra["raw"].unlink(missing_ok=True)
        return p


def search(r: PhasePoints, v0: float, line: iv.LoadLine,
           curve: loadline.LoadCurve) -> iv.Crossing:
    return rect_iv.cross(r, min(max(v0, curve.v_low), curve.v_high), line, curve, STEP)


def sweep_phases(env: dict, p_dbm: float, phases: tuple, work: Path) -> list[phase.PhaseResult]:
    """Every phase side by side on one load staircase (rerun once with longer holds if a
    crossing needs a hold that did not settle). A failed phase is kept with its reason."""
    runners = {}
    for ph in phases:
        folder = work / f"phase_{ph:.4f}"
        folder.mkdir(parents=True, exist_ok=True)
        runners[ph] = PhasePoints(env, p_dbm, ph * math.pi, RL, folder)
    hold = rect_iv.HOLD
    for attempt in range(rect_iv.MAX_SWEEPS):
        last = attempt == rect_iv.MAX_SWEEPS - 1
        sweep_dir = work / f"load{attempt}"
        sweep_dir.mkdir(parents=True, exist_ok=True)
        curve = rect_iv.load_sweep(env, SWEEP, hold, RL, sweep_dir)
        line = loadline.load_line(RL, curve)
        for r in runners.values():
            r.line = line

        def one(ph: float):
            try:
                return search(runners[ph], start(p_dbm, ph), line, curve)
            except loadline.UnsettledLoad as exc:
                if last:
                    return exc
                raise
            except (SimulationError, iv.MeasurementError) as exc:
                return exc

        try:
            with ThreadPoolExecutor(max_workers=len(phases)) as pool:
                outcomes = dict(zip(phases, pool.map(one, phases)))
            break
        except loadline.UnsettledLoad:
            # every phase keeps its points and searches again on the longer holds
            hold *= 2
    return [result(ph, outcomes[ph], runners[ph]) for ph in phases]


def result(ph: float, outcome, r: PhasePoints) -> phase.PhaseResult:
    if isinstance(outcome, iv.Crossing):
        return phase.PhaseResult(ph, outcome.v, outcome.below.v, outcome.above.v,
                                 len(outcome.points), r.cycles)
    return phase.PhaseResult(ph, None, None, None, len(r.points), r.cycles,
                             f"{type(outcome).__name__}: {outcome}")


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: phase_sweep.py P_DBM PHASES (units of pi, comma separated)", file=sys.stderr)
        return 2
    t_cpu = time.process_time()
    try:
        p_dbm = float(argv[1])
        phases = phase.parse_phases(argv[2])
    except (ValueError, phase.PhaseError) as exc:
        print(f"phase_sweep: {exc}", file=sys.stderr)
        return 2
    try:
        env = signoff_env()
        work = Path(env["SIGNOFF_DIR"]) / "phase_sweep"
        work.mkdir(parents=True, exist_ok=True)
        results = sweep_phases(env, p_dbm, phases, work)
    except (SimulationError, iv.MeasurementError) as exc:
        print(f"phase_sweep failed: {exc}", file=sys.stderr)
        return 1
    core_s = cpu_seconds_since(t_cpu)
    run = phase.SweepRun(p_dbm, env["SIGNOFF_CORNER"], tuple(results))
    (Path(env["SIGNOFF_DIR"]) / "phase_sweep.csv").write_text(phase.write_results(run))

    for k, r in enumerate(results, 1):
        print(f"phase{k}_pi = {r.phase_pi:.6g}")
        if r.settled:
            print(f"phase{k}_vout = {r.vout:.4f}")
        else:
            print(f"* phase {phase.phase_label(r.phase_pi)} failed: {r.note}")
        print(f"phase{k}_points = {r.points}")
        print(f"phase{k}_rf_cycles = {r.rf_cycles}")
    print(f"core_s = {core_s:.1f}")
    failed = [phase.phase_label(r.phase_pi) for r in results if not r.settled]
    if failed:
        print(f"phase_sweep: no settled crossing at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
