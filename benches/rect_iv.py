"""Rectifier I-V and its load crossing: python3 benches/rect_iv.py m11|m10|m14|0dbm|phase"""
from __future__ import annotations

import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfwake import decks, iv, loadline, ports, trim  # noqa: E402
from rfwake.ngspice import (  # noqa: E402
    SimulationError, cpu_seconds_since, read_raw, run_deck, signoff_env)

T = 1.0 / ports.F_CARRIER
# 160 steps a cycle. At -11 dBm, VOUT 1.65 V (tt) the 100-cycle means scattered by about 25 nA
# over 4800 cycles at 80 steps and never met the 9.25 nA tolerance; at 160 they stay within
# 4 nA and settle within 1200 cycles. 40 steps read 5% below 80, and 80 read 0.5% below 160.
STEPS_PER_CYCLE = 160
# Runs of one point, each from the same start state; the first window of a run is dropped. The
# longer run is judged after every JUDGE_CYCLES (600 from a near state) as if it had stopped there
# (ngspice repeats the shorter run exactly), and the point is taken at the first settled end. A point that has not
# settled at the end of the last run fails. A run does not go on from the end of the one
# before: a restart from the rectifier's node voltages alone (the match's inductor current and
# the coupling capacitors' charge are not carried) moved the 1.4 V point at -14 dBm by about
# 200 nA, more than a run could relax (tt).
RUN_CYCLES = (1200, 2400, 4800)
JUDGE_CYCLES = 1200
# A point started from a near point's state runs 600 cycles first: 13 of the 14 points kept by a
# CI run that had started so were settled by the same judge at 600 cycles, within 0.2% of their
# 1200-cycle means.
RUN_CYCLES_NEAR = (600, 1200, 2400)
STATE_REACH = 0.15             # V, a new point starts from the previous one if this near
# The first two points of a phase run side by side, this far either side of its start, so that a
# start within 2.4 mV of the crossing brackets it in one cold run.
START_HALF_SPAN = 0.0024       # V
HOLD = 200e-6                  # s, first load sweep; the second (if needed) holds twice as long
MAX_SWEEPS = 2
RUN_TIMEOUT_S = 1800.0         # guard against a hung ngspice; reaching it fails the run
# ngspice runs of one bench at once: the phase bench starts two points of each phase side by side,
# and four would take more than a bench's share of the cores.
MAX_RUNS = 3


@dataclass(frozen=True)
class Mode:
    p_dbm: float
    phases: tuple
    rl: float
    starts: dict               # V, first point of each phase, by corner
    step: float                # V, longest step before the crossing is bracketed
    sweep: tuple               # load staircase segments (first, last, step)


SWEEP_1MEG = ((0.05, 0.80, 0.05), (0.80, 1.40, 0.02), (1.40, 2.00, 0.01))
# 10 kohm: the crossing lies near 0.5 V, below the detector's reference start-up, where a rising
# staircase found its current still creeping after 400 us (25 nA at 0.4 V, tt). Stepping down
# from 1.0 V gives the started detector's steady current.
SWEEP_10K = ((1.00, 0.05, 0.025),)

# First points: the crossings of this design's last runs, one tuple a corner. A start gone
# stale after a design change costs points, never a figure: the crossing is bracketed by settled
# points either way. A corner not listed starts from its process's corner (ss, ff), else tt.
MODES = {
    "m11": Mode(-11.0, (math.pi,), 1e6,
                {"tt": (1.6738,), "ss_cold": (1.7693,), "ff_hot": (1.5431,)}, 0.1, SWEEP_1MEG),
    "m10": Mode(-10.0, (math.pi,), 10e3,
                {"tt": (0.5560,), "ss_cold": (0.5293,), "ff_hot": (0.5534,), "tt@0": (0.5554,),
                 "tt@70": (0.5304,), "ss_cold@70": (0.4885,), "ff_hot@0": (0.5765,)}, 0.05,
                SWEEP_10K),
    "m14": Mode(-14.0, (math.pi,), 1e6,
                {"tt": (1.6415,), "ss_cold": (1.7226,), "ff_hot": (1.4970,)}, 0.1, SWEEP_1MEG),
    "0dbm": Mode(0.0, (math.pi,), 1e6,
                 {"tt": (1.6948,), "ss_cold": (1.7886,), "ff_hot": (1.5673,)}, 0.05, SWEEP_1MEG),
    "phase": Mode(-14.0, (math.pi, 0.75 * math.pi), 1e6, {"tt": (1.6415, 1.4927)}, 0.1,
                  SWEEP_1MEG),
}


def _corner_keys(corner: str) -> tuple:
    return corner, {"ss": "ss_cold", "ff": "ff_hot"}.get(corner[:2], "tt"), "tt"


def starts(mode: Mode, corner: str, temp: float | None = None) -> tuple:
    """First point of each phase at a corner: its own, else its process's, else tt. A corner run
    at another temperature looks for its own key at that temperature first (tt@70)."""
    keys = _corner_keys(corner)
    if temp is not None:
        keys = tuple(f"{key}@{temp:g}" for key in keys) + keys
    for key in keys:
        if key in mode.starts:
            return mode.starts[key]
    raise KeyError(f"mode has no tt start: {sorted(mode.starts)}")


# (body, n+) of every NMOS junction of the npn overlay, per stage k; the low rail of stage 1 is
# VSS (0), of stage 2 R1, of stage 3 R2
_RAIL = {1: "0", 2: "xdut.r1", 3: "xdut.r2"}
_NPN = ("mn1d", "mn1s", "mn2d", "mn2s", "msn1d", "msn1s", "msn2d", "msn2s")


def junctions() -> list[tuple[str, str]]:
    out = []
    for k in (1, 2, 3):
        a, b, na, nb, vl = f"xdut.a{k}", f"xdut.b{k}", f"xdut.na{k}", f"xdut.nb{k}", _RAIL[k]
        out += [(nb, a), (nb, vl), (na, b), (na, vl), (nb, na), (na, nb)]
    return out


def state_nodes() -> list[str]:
    """Every node that rect_initial_state sets: a forced point's end state."""
    out = ["xdut.r1", "xdut.r2"]
    for k in (1, 2, 3):
        out += [f"xdut.a{k}", f"xdut.b{k}", f"xdut.na{k}", f"xdut.nb{k}",
                f"xdut.pa{k}", f"xdut.pb{k}"]
    return out


def npn_ic_vectors() -> list[str]:
    return [f"@q.xdut.xnpn.xq{k}{n}.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]"
            for k in (1, 2, 3) for n in _NPN]


def save_lines() -> list[str]:
    return ([".save i(vforce) " + " ".join(f"v({n})" for n in state_nodes())]
            + [f".save {v}" for v in npn_ic_vectors()])


def point_deck(env: dict, p_dbm: float, phase: float, v: float, cycles: int, raw: Path,
               state: dict | None) -> str:
    if state is None:
        circuit = decks.rf_path_circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], p_dbm,
                                        phase, v)
    else:
        circuit = decks.rf_path_circuit_from_state(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                   p_dbm, phase, v, state)
    step = T / STEPS_PER_CYCLE
    return "\n".join([
        f"* rect_iv point: {p_dbm:g} dBm, phase {phase:.6f} rad, VOUT {v:.5f} V "
        "(generated by benches/rect_iv.py)",
        *circuit,
        *save_lines(),
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"tran {step:.6g} {cycles * T:.12g} 0 {step:.6g}",
        f"write {raw}",
        ".endc",
        ".end",
    ]) + "\n"


def vector(data: dict, name: str) -> np.ndarray:
    """A saved vector by name; ngspice writes a device current as i(@...[ic])."""
    for key in (name, f"i({name})"):
        if key in data:
            return data[key]
    raise SimulationError(f"vector {name} is not in the raw file")


def overlay_figures(data: dict, t0: float, t1: float) -> dict:
    """Mean total npn collector current (nA) and the worst peak body-to-n+ forward bias (V)
    over [t0, t1]. Every collector current must be a waveform as long as time: one that was
    not saved would otherwise read as a single number."""
    t = data.get("time")
    if t is None or len(t) < 2:
        raise SimulationError("the raw file has no time waveform")
    total = np.zeros_like(t)
    for name in npn_ic_vectors():
        ic = vector(data, name)
        if ic.ndim != 1 or len(ic) != len(t):
            raise SimulationError(f"collector current {name} is not a waveform as long as time "
                                  f"({np.size(ic)} values, {len(t)} time points)")
        total = total + ic
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise SimulationError(f"window {t0:.6g} to {t1:.6g} s lies outside the waveform")
    m = (t >= t0) & (t <= t1)
    ic_mean = iv.window_means(t, total, t0, t1, (t1 - t0) / iv.WINDOW_CYCLES)[0]
    peak = -math.inf
    for body, nplus in junctions():
        vb = vector(data, f"v({body})")[m]
        ve = np.zeros(int(m.sum())) if nplus == "0" else vector(data, f"v({nplus})")[m]
        peak = max(peak, float(np.max(vb - ve)))
    return {"npn_ic_na": ic_mean * 1e9, "vbody_fwd_peak": peak}


def end_state(data: dict, t_stop: float) -> dict:
    """Mean of every rectifier node over the last RF cycle before t_stop. The start of a run has
    the sources at zero and the coupling capacitors charged to the nodes' .ic values, so it needs
    DC levels: instantaneous values, taken mid-swing, stopped a -10 dBm run at its first
    nanosecond (time step too small)."""
    t = data["time"]
    out = {}
    for node in state_nodes():
        out[node] = iv.window_means(t, vector(data, f"v({node})"), t_stop - T, t_stop,
                                    T / iv.WINDOW_CYCLES)[0]
    return out


def moved_state(state: dict, v_old: float, v: float) -> dict:
    """A point's end state moved from VOUT v_old to v: rails and main nodes scaled, each
    sub-circuit node kept at its distance from its clamping rail.

    A sub-circuit node sits one swing from the rail that clamps it, and the swing does not follow
    VOUT. Scaled with the rails it would land above its clamp level on a step up, where only
    leakage pulls it back: a -14 dBm point of attempt 3 started 30 mV high there read 0.95 uA
    against 0.50 uA, and the judge called both settled.
    """
    if v_old <= 0 or v <= 0:
        raise ValueError(f"VOUT must be positive (from {v_old}, to {v})")
    out = {node: x * v / v_old for node, x in state.items()}
    old_rails = {"0": 0.0, "xdut.r1": state["xdut.r1"], "xdut.r2": state["xdut.r2"], "vout": v_old}
    new_rails = {"0": 0.0, "xdut.r1": out["xdut.r1"], "xdut.r2": out["xdut.r2"], "vout": v}
    high = {1: "xdut.r1", 2: "xdut.r2", 3: "vout"}
    for k in (1, 2, 3):
        low = _RAIL[k]
        for node in (f"xdut.na{k}", f"xdut.nb{k}"):
            out[node] = new_rails[low] + state[node] - old_rails[low]
        for node in (f"xdut.pa{k}", f"xdut.pb{k}"):
            out[node] = new_rails[high[k]] + state[node] - old_rails[high[k]]
    return out


_RUN_SLOTS = threading.BoundedSemaphore(MAX_RUNS)


def run_limited(deck: Path) -> str:
    with _RUN_SLOTS:
        return run_deck(deck, cwd=ROOT, timeout_s=RUN_TIMEOUT_S)


class RfPoints:
    """Forced points of the RF path at one power and phase; each run is one batch deck."""

    def __init__(self, env: dict, p_dbm: float, phase: float, rl: float, work: Path):
        self.env, self.p_dbm, self.phase, self.rl, self.work = env, p_dbm, phase, rl, work
        self.points: list[iv.Point] = []
        self.line: iv.LoadLine | None = None
        self.previous: tuple[float, dict] | None = None     # (V, end state), settled last
        self.cycles = 0
        self.n = 0
        self.lock = threading.Lock()

    def _start_state(self, v: float) -> dict | None:
        # The state that the previous point left, moved to the new VOUT, as the sweep would go
        # on from it. Only the first points start cold, from below their clamp levels.
        if self.previous is None or abs(self.previous[0] - v) > STATE_REACH:
            return None
        v_old, state = self.previous
        return moved_state(state, v_old, v)

    def tolerance(self, v: float, i_rect: float) -> float:
        # Near the crossing the rectifier current equals the load, so 0.5% of either is the
        # load-line rule there. Away from it, the larger current keeps the tolerance above the
        # window means' own scatter, and the point is needed for its sign only.
        load = self.line.estimate(v) if self.line is not None else v / self.rl
        return iv.current_tolerance(max(abs(i_rect), load))

    def run(self, v: float) -> iv.Point:
        state = self._start_state(v)
        runs = RUN_CYCLES if state is None else RUN_CYCLES_NEAR
        judge = JUDGE_CYCLES if state is None else RUN_CYCLES_NEAR[0]
        for k, cycles in enumerate(runs):
            with self.lock:
                self.n += 1
                n = self.n
            raw = self.work / f"point{n:02d}.raw"
            deck = self.work / f"point{n:02d}.sp"
            deck.write_text(point_deck(self.env, self.p_dbm, self.phase, v, cycles, raw, state))
            (self.work / f"point{n:02d}.log").write_text(run_limited(deck))
            data = read_raw(raw)
            t = data["time"]
            t_end = cycles * T
            if t[-1] < t_end * (1 - 1e-9):
                raise SimulationError(f"point {v:.4f} V stopped at {t[-1]:.6g} s of {t_end:.6g} s")
            t_end = min(t_end, float(t[-1]))
            with self.lock:
                self.cycles += cycles
            all_means = iv.window_means(t, vector(data, "i(vforce)"), 0.0, t_end, T)
            ends = range(runs[k - 1] + judge if k else judge, cycles + 1, judge)
            for end in ends:
                means = all_means[1:end // iv.WINDOW_CYCLES]
                tol = self.tolerance(v, means[-1])
                s = iv.judge_settling(means, tol)
                with open(self.work / "points.txt", "a") as log:
                    log.write(f"{v:.5f} V run {k + 1} to {end} cycles: "
                              + " ".join(f"{m * 1e9:.2f}" for m in means[-6:])
                              + f" nA; residual {s.residual * 1e9:.2f} nA, tolerance "
                              f"{tol * 1e9:.2f} nA, {'settled' if s.settled else 'not settled'}\n")
                if s.settled:
                    t_stop = min(end * T, t_end)
                    with self.lock:
                        self.previous = (v, end_state(data, t_stop))
                    p = iv.Point(v=v, i=means[-1], residual=s.residual, windows=len(means),
                                 extra={"raw": raw, "t0": t_stop - iv.WINDOW_CYCLES * T,
                                        "t1": t_stop, "cycles": end})
                    self.points.append(p)
                    return p
            raw.unlink()
        raise iv.MeasurementError(
            f"point {v:.4f} V not settled after runs of {', '.join(map(str, runs))} cycles "
            f"(residual {s.residual * 1e9:.2f} nA, tolerance {tol * 1e9:.2f} nA)")


def load_sweep(env: dict, segments, hold: float, rl: float, work: Path) -> loadline.LoadCurve:
    steps = loadline.levels(segments)
    raw = work / "load.raw"
    deck = work / "load.sp"
    t_end = len(steps) * hold
    lines = [
        "* rect_iv load: limiter and detector, VOUT forced as a staircase "
        "(generated by benches/rect_iv.py)",
        *decks.load_circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                            float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"]),
                            float(env["SIGNOFF_RREF"]), trim.CODE_MID, loadline.pwl(steps, hold)),
        ".save i(vload)",
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"tran 0.5u {t_end:.9g} 0 0.5u uic",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    (work / "load.log").write_text(run_deck(deck, cwd=ROOT, timeout_s=RUN_TIMEOUT_S))
    data = read_raw(raw)
    # VLOAD's branch current flows into its + terminal: the drawn current is its negative
    return loadline.LoadCurve(loadline.read_holds(data["time"], -vector(data, "i(vload)"),
                                                  steps, hold, rl))


def cross(r: RfPoints, v0: float, line: iv.LoadLine, curve: loadline.LoadCurve,
          step: float) -> iv.Crossing:
    """One phase's crossing from v0: its first two points side by side, then the search."""
    if not r.points:
        first = [min(max(v0 + d, curve.v_low), curve.v_high)
                 for d in (-START_HALF_SPAN, START_HALF_SPAN)]
        with ThreadPoolExecutor(max_workers=2) as pair:
            list(pair.map(r.run, first))
    return iv.find_crossing(r.run, line, v0, step, v_max=curve.v_high, v_min=curve.v_low,
                            points=r.points)


def measure(mode: Mode, env: dict, work: Path):
    """Crossings of every phase of the mode, sharing one load sweep (rerun once with longer
    holds if a crossing needs a hold that did not settle)."""
    runners = [RfPoints(env, mode.p_dbm, ph, mode.rl, work / f"phase{k}")
               for k, ph in enumerate(mode.phases)]
    for r in runners:
        r.work.mkdir(parents=True, exist_ok=True)
    hold = HOLD
    for sweep in range(MAX_SWEEPS):
        sweep_dir = work / f"load{sweep}"
        sweep_dir.mkdir(parents=True, exist_ok=True)
        curve = load_sweep(env, mode.sweep, hold, mode.rl, sweep_dir)
        line = loadline.load_line(mode.rl, curve)
        for r in runners:
            r.line = line

        # phases side by side
        with ThreadPoolExecutor(max_workers=len(runners)) as pool:
            jobs = [pool.submit(cross, r, v0, line, curve, mode.step)
                    for r, v0 in zip(runners, starts(mode, env["SIGNOFF_CORNER"],
                                                     float(env["SIGNOFF_TEMP"])))]
            wait(jobs)
        try:
            return [job.result() for job in jobs], runners, curve
        except loadline.UnsettledLoad:
            if sweep == MAX_SWEEPS - 1:
                raise
            hold *= 2


def settle_pct(c: iv.Crossing, curve: loadline.LoadCurve, rl: float) -> float:
    """Settling residual of the crossing's nearest point, % of the load current there."""
    near = c.nearest
    return 100.0 * near.residual / (abs(near.v) / rl + curve.current(near.v))


def figures(c: iv.Crossing, r: RfPoints, curve: loadline.LoadCurve, rl: float) -> dict:
    near = c.nearest
    fig = overlay_figures(read_raw(near.extra["raw"]), near.extra["t0"], near.extra["t1"])
    fig["settle_pct"] = settle_pct(c, curve, rl)
    fig["points"] = len(c.points)
    fig["rf_cycles"] = r.cycles
    fig["i_load_ua"] = curve.current(c.v) * 1e6
    # the other points' waveforms are not needed any more (about 25 MB each)
    for p in r.points:
        if p is not near and p.extra["raw"].exists():
            p.extra["raw"].unlink()
    return fig


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: rect_iv.py m11|m10|m14|0dbm|phase", file=sys.stderr)
        return 2
    name = argv[1]
    mode = MODES[name]
    t_cpu = time.process_time()
    try:
        env = signoff_env()
        work = Path(env["SIGNOFF_DIR"]) / f"rect_iv_{name}"
        crossings, runners, curve = measure(mode, env, work)
        figs = [figures(c, r, curve, mode.rl) for c, r in zip(crossings, runners)]
    except (SimulationError, iv.MeasurementError) as exc:
        print(f"rect_iv {name} failed: {exc}", file=sys.stderr)
        return 1
    core_s = cpu_seconds_since(t_cpu)

    c, fig = crossings[0], figs[0]
    if name == "phase":
        c2, fig2 = crossings[1], figs[1]
        if c.v <= 0:
            print("rect_iv phase failed: VOUT at pi is not positive", file=sys.stderr)
            return 1
        print(f"vout_pi = {c.v:.4f}")
        print(f"vout_3pi4 = {c2.v:.4f}")
        print(f"ratio = {c2.v / c.v:.4f}")
        print(f"i_load_3pi4_ua = {fig2['i_load_ua']:.4f}")
        for key in ("npn_ic_na", "vbody_fwd_peak", "settle_pct"):
            fig[key] = max(fig[key], fig2[key])
        for key in ("points", "rf_cycles"):
            fig[key] += fig2[key]
    else:
        print(f"vout = {c.v:.4f}")
        if name == "m10":
            print(f"pce_pct = {100.0 * iv.pce(c.v, mode.rl, ports.dbm_to_w(mode.p_dbm)):.3f}")
    print(f"i_load_ua = {fig['i_load_ua']:.4f}")
    print(f"npn_ic_na = {fig['npn_ic_na']:.4f}")
    print(f"vbody_fwd_peak = {fig['vbody_fwd_peak']:.4f}")
    print(f"settle_pct = {fig['settle_pct']:.4f}")
    print(f"points = {fig['points']}")
    print(f"rf_cycles = {fig['rf_cycles']}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
