"""Forced-VOUT I-V measurement of the rectifier and its load-line crossing.

Method (the architecture, bench conditions; design-review finding F8), with a settling rule
stricter than F8's adjacent-window rule:
- VOUT is forced by a bench source through 10 ohm as a staircase in ONE transient, each point
  starting from the last one's settled state.
- The output current of a point is the charge integrated over whole windows of 100 RF cycles,
  divided by the window's duration.
- A point is settled when (a) the last two window means differ by less than
  tol = 0.5% of VOUT/RL + 1 nA, and (b) the remaining error of the tail, extrapolated from three
  spaced windows as an exponential (its time constant estimated from them), is below tol too.
  A point that does not settle within a fixed number of windows fails the run. The crossing's
  VOUT error bound from the bracket points' residuals (crossing_error) is printed beside it.
- The crossing with the load line VOUT/RL is bracketed by points on both sides, then bisected
  to 5 mV; the final bracket holds one point just below and one just above the crossing. A
  crossing that the points do not bracket is a failure, never an extrapolation.
- Efficiency pce = VOUT^2 / (RL * Pin), Pin the total available power.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Sequence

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
    infinite tail; a sign change of the differences (no exponential trend left, noise level) takes
    the larger difference as the tail.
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
        if r >= 1.0:
            tail, tau = math.inf, math.inf
        else:
            tail = abs(d2) * r / (1.0 - r)
            tau = -spacing / math.log(r)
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


def crossing_error(c: Crossing, rl: float) -> float:
    """Bound on the crossing's VOUT error, V, from its bracket points' settling residuals:
    the larger residual over the net current's slope across the bracket."""
    n_lo, n_hi = net_current(c.below, rl), net_current(c.above, rl)
    dv = c.above.v - c.below.v
    if dv <= 0 or n_lo <= n_hi:
        raise MeasurementError("the bracket is not ordered: below must carry the larger net current")
    slope = (n_lo - n_hi) / dv
    return max(c.below.residual, c.above.residual) / slope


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


def net_current(p: Point, rl: float) -> float:
    """Rectifier current minus the load-line current at the point's VOUT."""
    return p.i - p.v / rl


def crossing_from_points(points: Sequence[Point], rl: float) -> Crossing:
    """The load-line crossing from settled points: net current > 0 below it, < 0 above it.

    The points are sorted by VOUT; the crossing is the linear interpolation between the
    adjacent pair whose net current goes from positive to non-positive. No such pair (the
    crossing lies outside the points) is a failure.
    """
    if rl <= 0 or not math.isfinite(rl):
        raise MeasurementError("load must be positive")
    pts = sorted(points, key=lambda p: p.v)
    if len(pts) < 2:
        raise MeasurementError("a crossing needs at least two points")
    for p in pts:
        if not (math.isfinite(p.v) and math.isfinite(p.i)):
            raise MeasurementError(f"point with a non-finite value: {p}")
    for lo, hi in zip(pts, pts[1:]):
        n_lo, n_hi = net_current(lo, rl), net_current(hi, rl)
        if n_lo > 0.0 and n_hi <= 0.0:
            v = lo.v + (hi.v - lo.v) * n_lo / (n_lo - n_hi)
            return Crossing(v=v, below=lo, above=hi, points=tuple(points))
    raise MeasurementError(
        f"no load-line crossing between {pts[0].v:.4f} V and {pts[-1].v:.4f} V")


# A point simulator: force VOUT to v, run windows until settled or the limit, return the Point.
PointRunner = Callable[[float], Point]


def find_crossing(run_point: PointRunner, rl: float, v_start: float, step: float,
                  v_max: float = 2.2, v_min: float = 0.0,
                  resolution: float = RESOLUTION, max_points: int = 24) -> Crossing:
    """Staircase, then bisection, of forced-VOUT points (each one runs from the last's state).

    From v_start the staircase steps up (net current > 0) or down (net <= 0) by `step` until a
    point lies past the crossing; beyond v_max or v_min with no sign change, it fails. Then the
    bracket is bisected until it is at most `resolution` wide. run_point must raise
    MeasurementError for a point that does not settle.
    """
    if step <= 0 or resolution <= 0:
        raise MeasurementError("step and resolution must be positive")
    if not (v_min <= v_start <= v_max):
        raise MeasurementError(f"start {v_start} V outside [{v_min}, {v_max}] V")
    points: list[Point] = []

    def run(v: float) -> Point:
        if len(points) >= max_points:
            raise MeasurementError(f"more than {max_points} points without a 5 mV bracket")
        p = run_point(v)
        points.append(p)
        return p

    p = run(v_start)
    direction = 1.0 if net_current(p, rl) > 0 else -1.0
    prev = p
    while True:
        v_next = prev.v + direction * step
        if v_next > v_max + 1e-12 or v_next < v_min - 1e-12:
            edge = v_max if direction > 0 else v_min
            if abs(prev.v - edge) > 1e-12:
                v_next = edge
            else:
                raise MeasurementError(
                    f"no load-line crossing between {v_min} V and {v_max} V (points: "
                    + ", ".join(f"{q.v:.3f}" for q in points) + ")")
        q = run(v_next)
        if (net_current(q, rl) > 0) != (net_current(prev, rl) > 0):
            break
        prev = q
    lo, hi = (prev, q) if direction > 0 else (q, prev)
    while hi.v - lo.v > resolution + 1e-12:
        mid = run(0.5 * (lo.v + hi.v))
        if net_current(mid, rl) > 0:
            lo = mid
        else:
            hi = mid
    c = crossing_from_points([lo, hi], rl)
    return Crossing(v=c.v, below=lo, above=hi, points=tuple(points))
