"""Forced-VOUT I-V of the rectifier, its settling rule and its crossing with the load."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Sequence, Union

import numpy as np

WINDOW_CYCLES = 100          # RF cycles in one averaging window
REL_TOL = 0.005              # of VOUT/RL
ABS_TOL = 1e-9               # A
RESOLUTION = 0.005           # V, final bracket width


class MeasurementError(RuntimeError):
    """The I-V measurement could not give a valid answer (no crossing, unsettled, bad input)."""


def pce(vout: float, rl: float, pin_w: float) -> float:
    """Power conversion efficiency VOUT^2 / (RL * Pin), as a fraction."""
    for name, x in (("vout", vout), ("rl", rl), ("pin", pin_w)):
        if not math.isfinite(x):
            raise MeasurementError(f"{name} is not finite: {x}")
    if rl <= 0 or pin_w <= 0:
        raise MeasurementError(f"load and input power must be positive (rl={rl}, pin={pin_w})")
    return vout * vout / (rl * pin_w)


def vout_at_pce(pce_fraction: float, rl: float, pin_w: float) -> float:
    """VOUT at which a load RL takes the fraction pce_fraction of Pin: sqrt(pce RL Pin)."""
    for name, x in (("pce", pce_fraction), ("rl", rl), ("pin", pin_w)):
        if not math.isfinite(x) or x <= 0:
            raise MeasurementError(f"{name} must be positive and finite, got {x}")
    return math.sqrt(pce_fraction * rl * pin_w)


def tolerance(vout: float, rl: float) -> float:
    """Settling tolerance in A: 0.5% of the load-line current plus 1 nA."""
    if rl <= 0:
        raise MeasurementError("load must be positive")
    return current_tolerance(vout / rl)


def current_tolerance(current: float) -> float:
    """Settling tolerance in A for a measured current: 0.5% of it plus 1 nA."""
    if not math.isfinite(current):
        raise MeasurementError(f"current is not finite: {current}")
    return REL_TOL * abs(current) + ABS_TOL


@dataclass(frozen=True)
class Settling:
    settled: bool
    residual: float          # A, the larger of the adjacent change and the extrapolated tail
    adjacent: float          # A, |last mean - previous mean|
    tail: float              # A, extrapolated remaining error (inf when not converging)
    tau_windows: float       # estimated time constant in windows (inf or nan when none)


def judge_settling(means: Sequence[float], tol: float, spacing: int = 2,
                   min_windows: int = 5) -> Settling:
    """Judge a point from its window means (oldest first).

    Three windows spaced by `spacing` (a, b, c: the last, and `spacing` and 2*`spacing` before it)
    fit an exponential I(t) = I_inf + k exp(-t/tau): r = (c - b) / (b - a) = exp(-spacing/tau),
    and the error still left after c is |c - b| r / (1 - r). A ratio >= 1 (not converging) gives an
    infinite tail, unless both differences lie inside the tolerance; then, as for a sign change of
    the differences (no exponential trend left, noise level), the larger difference is the tail.
    """
    if tol <= 0 or not math.isfinite(tol):
        raise MeasurementError(f"tolerance must be positive, got {tol}")
    m = [float(x) for x in means]
    if any(not math.isfinite(x) for x in m):
        raise MeasurementError("a window mean is not finite")
    need = max(min_windows, 2 * spacing + 1)
    if len(m) < need:
        return Settling(False, math.inf, math.inf, math.inf, math.nan)
    adjacent = abs(m[-1] - m[-2])
    a, b, c = m[-1 - 2 * spacing], m[-1 - spacing], m[-1]
    d1, d2 = b - a, c - b
    tau = math.nan
    if d1 == 0.0 and d2 == 0.0:
        tail = 0.0
    elif d1 != 0.0 and d2 / d1 > 0.0:
        r = d2 / d1
        if r < 1.0:
            tail = abs(d2) * r / (1.0 - r)
            tau = -spacing / math.log(r)
        elif max(abs(d1), abs(d2)) < tol:
            # a ratio >= 1 of two changes that are both inside the tolerance is the window
            # means' own scatter (about 0.1% in a forced RF point), not a growing trend
            tail = max(abs(d1), abs(d2))
        else:
            tail, tau = math.inf, math.inf
    else:
        tail = max(abs(d1), abs(d2))
    residual = max(adjacent, tail)
    return Settling(adjacent < tol and tail < tol, residual, adjacent, tail, tau)


@dataclass(frozen=True)
class Point:
    v: float                  # V, forced VOUT
    i: float                  # A, rectifier output current (last window mean), into VOUT
    residual: float           # A, settling residual
    windows: int              # windows run at this point
    extra: dict = field(default_factory=dict, compare=False)   # bench figures at this point


@dataclass(frozen=True)
class Crossing:
    v: float                  # V, load-line crossing
    below: Point              # settled point just below, net current > 0
    above: Point              # settled point just above, net current < 0
    points: tuple             # every point run, in order

    @property
    def nearest(self) -> Point:
        """The bracketing point nearest the crossing (ties: the one below)."""
        if abs(self.above.v - self.v) < abs(self.below.v - self.v):
            return self.above
        return self.below



def window_means(t, i, t0: float, t1: float, period: float) -> list[float]:
    """Mean of `i` over each whole window of WINDOW_CYCLES periods from t0 up to t1: the charge
    (trapezoidal integral, window edges interpolated) over the window's duration."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError("time and current must be 1-D, of one length, time increasing")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasurementError("waveform holds non-finite values")
    if period <= 0 or not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasurementError(f"windows from {t0} to {t1} s lie outside the waveform")
    w = WINDOW_CYCLES * period
    n = int(math.floor((t1 - t0) / w + 1e-9))
    edges_t = t0 + w * np.arange(n + 1)
    grid = np.union1d(t[(t > t0) & (t < edges_t[-1])], edges_t)
    ig = np.interp(grid, t, i)
    q = np.concatenate([[0.0], np.cumsum(np.diff(grid) * 0.5 * (ig[1:] + ig[:-1]))])
    edges_q = np.interp(edges_t, grid, q)
    return list(np.diff(edges_q) / w)



@dataclass(frozen=True)
class LoadLine:
    """VOUT/RL plus an optional extra current drawn at VOUT (the limiter and the detector).

    `extra` gives the current the measurement relies on and raises MeasurementError where it has
    none; `guess`, when given, is a more tolerant version used only to choose the next point.
    """
    rl: float
    extra: Callable[[float], float] | None = None
    guess: Callable[[float], float] | None = None
    v_low: float = -math.inf           # V, range the extra current covers
    v_high: float = math.inf

    def __post_init__(self):
        if not (self.rl > 0 and math.isfinite(self.rl)):
            raise MeasurementError(f"load must be positive, got {self.rl}")

    def current(self, v: float) -> float:
        i = v / self.rl
        if self.extra is not None:
            i += self.extra(v)
        if not math.isfinite(i):
            raise MeasurementError(f"load current at {v:.4f} V is not finite")
        return i

    def estimate(self, v: float) -> float:
        if self.guess is None:
            return self.current(v)
        return v / self.rl + self.guess(v)


LoadLike = Union[float, LoadLine]


def as_load(load: LoadLike) -> LoadLine:
    if isinstance(load, LoadLine):
        return load
    return LoadLine(rl=float(load))


def net_current(p: Point, load: LoadLike) -> float:
    """Rectifier current minus the load current at the point's VOUT."""
    return p.i - as_load(load).current(p.v)


def crossing_error(c: Crossing, load: LoadLike) -> float:
    """Bound on the crossing's VOUT error, V, from its bracket points' settling residuals:
    the larger residual over the net current's slope across the bracket."""
    n_lo, n_hi = net_current(c.below, load), net_current(c.above, load)
    dv = c.above.v - c.below.v
    if dv <= 0 or n_lo <= n_hi:
        raise MeasurementError("the bracket is not ordered: below must carry the larger net current")
    slope = (n_lo - n_hi) / dv
    return max(c.below.residual, c.above.residual) / slope


def _solve_in_bracket(lo: Point, hi: Point, load: LoadLine) -> float:
    # rectifier current linear between the two points, the load as it is
    def f(v):
        i_rect = lo.i + (hi.i - lo.i) * (v - lo.v) / (hi.v - lo.v)
        return i_rect - load.current(v)

    a, b = lo.v, hi.v
    fa = f(a)
    if not (fa > 0.0 and f(b) <= 0.0):
        raise MeasurementError(f"points at {a:.4f} V and {b:.4f} V do not bracket the crossing")
    for _ in range(80):
        m = 0.5 * (a + b)
        if f(m) > 0.0:
            a = m
        else:
            b = m
        if b - a < 1e-12:
            break
    return 0.5 * (a + b)


def bracket(points: Sequence[Point], load: LoadLike) -> tuple[Point, Point] | None:
    """The adjacent pair of points (by VOUT) whose net current goes from positive to
    non-positive; None when there is none. More than one such pair is a failure (the net
    current must fall through one crossing)."""
    load = as_load(load)
    pts = sorted(points, key=lambda p: p.v)
    for p in pts:
        if not (math.isfinite(p.v) and math.isfinite(p.i)):
            raise MeasurementError(f"point with a non-finite value: {p}")
    pairs = [(lo, hi) for lo, hi in zip(pts, pts[1:])
             if net_current(lo, load) > 0.0 and net_current(hi, load) <= 0.0]
    if len(pairs) > 1:
        raise MeasurementError("the net current crosses zero more than once: "
                               + ", ".join(f"{lo.v:.4f}-{hi.v:.4f} V" for lo, hi in pairs))
    return pairs[0] if pairs else None


def crossing_from_points(points: Sequence[Point], load: LoadLike) -> Crossing:
    """The load crossing from settled points: net current > 0 below it, <= 0 above it.

    The crossing lies between the adjacent pair of points whose net current changes sign, with
    the rectifier current linear between them and the load taken as it is (exact for a resistor).
    No such pair (the crossing lies outside the points) is a failure.
    """
    load = as_load(load)
    if len(points) < 2:
        raise MeasurementError("a crossing needs at least two points")
    pair = bracket(points, load)
    if pair is None:
        pts = sorted(points, key=lambda p: p.v)
        raise MeasurementError(
            f"no load crossing between {pts[0].v:.4f} V and {pts[-1].v:.4f} V")
    lo, hi = pair
    return Crossing(v=_solve_in_bracket(lo, hi, load), below=lo, above=hi, points=tuple(points))


# A point simulator: force VOUT to v, run windows until settled or the limit, return the Point.
PointRunner = Callable[[float], Point]


def _estimate(points: Sequence[Point], load: LoadLine, lo_v: float, hi_v: float,
              near: float) -> float | None:
    """VOUT where a polynomial rectifier current meets the load, searched on [lo_v, hi_v];
    the root nearest `near` when there are several; None when there is none. One point: a
    constant current. Two: the line through them. Three: the parabola through them (the
    rectifier current bends near the clamp, where a line through a wide bracket misses on one
    side every time)."""
    vs = [p.v for p in points[:3]]
    if len(vs) == 3 and min(abs(vs[0] - vs[1]), abs(vs[1] - vs[2]), abs(vs[0] - vs[2])) > 1e-9:
        coef = np.polyfit(vs, [p.i for p in points[:3]], 2)
    elif len(points) == 1 or abs(points[1].v - points[0].v) < 1e-12:
        coef = np.array([points[0].i])
    else:
        p, q = points[0], points[1]
        b = (q.i - p.i) / (q.v - p.v)
        coef = np.array([b, p.i - b * p.v])

    def f(v: float) -> float:
        return float(np.polyval(coef, v)) - load.estimate(v)

    n = max(2, int(math.ceil((hi_v - lo_v) / 0.002)))
    grid = [lo_v + (hi_v - lo_v) * k / n for k in range(n + 1)]
    fg = [f(v) for v in grid]
    roots = []
    for k in range(n):
        if (fg[k] > 0.0) != (fg[k + 1] > 0.0):
            x0, x1, f0 = grid[k], grid[k + 1], fg[k]
            for _ in range(40):
                xm = 0.5 * (x0 + x1)
                fm = f(xm)
                if (fm > 0.0) == (f0 > 0.0):
                    x0, f0 = xm, fm
                else:
                    x1 = xm
            roots.append(0.5 * (x0 + x1))
    if not roots:
        return None
    return min(roots, key=lambda r: abs(r - near))


def find_crossing(run_point: PointRunner, load: LoadLike, v_start: float, step: float,
                  v_max: float = 2.2, v_min: float = 0.0,
                  resolution: float = RESOLUTION, max_points: int = 16,
                  points: Sequence[Point] = ()) -> Crossing:
    """Forced-VOUT points until a bracket of settled points at most `resolution` wide holds
    the crossing.

    Each next point comes from a secant step: the rectifier current as a straight line through
    the two points that bracket the crossing (or the two nearest it before there is a bracket,
    a constant after the first point) meets the load. Inside a bracket the points go 1/4 of the
    resolution either side of that estimate, so that two good steps close it; a step that
    shrinks the bracket by less than half is followed by a bisection. Before there is a
    bracket, steps are at most `step` long and stay within [v_min, v_max] and the load's range;
    reaching an edge with no sign change fails. `points` already run are used first.
    run_point must raise MeasurementError for a point that does not settle.
    """
    load = as_load(load)
    if step <= 0 or resolution <= 0:
        raise MeasurementError("step and resolution must be positive")
    lo_edge, hi_edge = max(v_min, load.v_low), min(v_max, load.v_high)
    if not (lo_edge <= v_start <= hi_edge):
        raise MeasurementError(f"start {v_start} V outside [{lo_edge}, {hi_edge}] V")
    pts: list[Point] = list(points)
    h = 0.25 * resolution
    tiny = 1e-9

    def run(v: float) -> Point:
        if len(pts) >= max_points:
            raise MeasurementError(f"more than {max_points} points without a "
                                   f"{resolution * 1e3:.0f} mV bracket")
        p = run_point(v)
        pts.append(p)
        return p

    if not pts:
        run(v_start)
    misses = 0                       # secant steps in a row that landed on the wrong side
    while True:
        pair = bracket(pts, load)
        if pair is not None:
            lo, hi = pair
            if hi.v - lo.v <= resolution + 1e-12:
                c = crossing_from_points([lo, hi], load)
                return Crossing(v=c.v, below=lo, above=hi, points=tuple(pts))
            # the bracket and the point nearest it outside
            others = sorted((q for q in pts if q is not lo and q is not hi),
                            key=lambda q: min(abs(q.v - lo.v), abs(q.v - hi.v)))
            est = None if misses >= 2 else _estimate([lo, hi] + others[:1], load, lo.v, hi.v,
                                                      0.5 * (lo.v + hi.v))
            expect_above = None
            if est is not None and est - h > lo.v + h + tiny:
                v_next, expect_above = est - h, False
            elif est is not None and est + h < hi.v - h - tiny:
                v_next, expect_above = est + h, True
            else:
                v_next = 0.5 * (lo.v + hi.v)
            q = run(v_next)
            if expect_above is None:
                misses = 0
            elif (net_current(q, load) <= 0.0) != expect_above:
                misses += 1
            else:
                misses = 0
            continue

        # no bracket yet: every point on one side of the crossing
        signs = {net_current(q, load) <= 0.0 for q in pts}
        if len(signs) > 1:
            raise MeasurementError("the net current rises with VOUT: no single crossing")
        above = signs.pop()
        base = min(pts, key=lambda p: p.v) if above else max(pts, key=lambda p: p.v)
        direction = -1.0 if above else 1.0
        edge = lo_edge if above else hi_edge
        if abs(base.v - edge) < 1e-12:
            raise MeasurementError(
                f"no load crossing between {lo_edge:.4f} V and {hi_edge:.4f} V (points: "
                + ", ".join(f"{q.v:.4f}" for q in sorted(pts, key=lambda q: q.v)) + ")")
        near = sorted(pts, key=lambda p: abs(p.v - base.v))[:2]
        span = (edge, base.v) if above else (base.v, edge)
        est = _estimate(near, load, span[0], span[1], base.v)
        if est is None or direction * (est - base.v) <= 0.0:
            v_next = base.v + direction * step
        else:
            v_next = est + direction * 2.0 * h
            v_next = base.v + direction * min(max(direction * (v_next - base.v), 2.0 * h), step)
        v_next = min(max(v_next, lo_edge), hi_edge)
        run(v_next)
