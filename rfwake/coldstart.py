"""Readings of the cold-start run."""
from __future__ import annotations

import math

import numpy as np


class ColdStartError(RuntimeError):
    """The waveform never reaches what is asked of it, or is not a waveform."""


def _check(t, x) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise ColdStartError("time and signal must be 1-D, of one length, with two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ColdStartError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ColdStartError("time does not increase")
    return t, x


def first_crossing(t, x, level: float, rising: bool, after: float = -math.inf) -> float:
    """Time of the first crossing of `level` in the given direction at or after `after`,
    interpolated linearly between samples. A sample exactly on the level counts as reached."""
    t, x = _check(t, x)
    if not math.isfinite(level):
        raise ColdStartError(f"level is not finite: {level}")
    d = x - level if rising else level - x
    for k in range(1, t.size):
        if t[k] < after:
            continue
        if d[k - 1] < 0.0 <= d[k]:
            t0 = max(t[k - 1], after)
            if t0 > t[k - 1]:
                # the crossing begins inside this step: start from the value at `after`
                d0 = float(np.interp(after, t[k - 1:k + 1], d[k - 1:k + 1]))
                if d0 >= 0.0:
                    return after
            else:
                d0 = d[k - 1]
            return t0 + (t[k] - t0) * (-d0) / (d[k] - d0)
    edge = "rise" if rising else "fall"
    raise ColdStartError(f"the signal does not {edge} through {level:.4g} after {after:.4g} s")


def wake_time(t, wake, vpu: float) -> float:
    """WAKE asserted: the first fall through 0.5 VPU. WAKE must start released (at least
    0.9 VPU), or the run did not start from an idle host line."""
    t, wake = _check(t, wake)
    if not vpu > 0.0:
        raise ColdStartError(f"pull-up voltage must be positive, got {vpu}")
    if wake[0] < 0.9 * vpu:
        raise ColdStartError(f"WAKE starts at {wake[0]:.3f} V, below 0.9 VPU")
    try:
        return first_crossing(t, wake, 0.5 * vpu, rising=False)
    except ColdStartError as exc:
        raise ColdStartError(f"WAKE never falls through 0.5 VPU ({0.5 * vpu:.3f} V)") from exc


def rise_rate(t, vout, low: float, high: float) -> float:
    """Mean rise rate of VOUT from its first rise through `low` to its first rise through
    `high` after that, V/s."""
    if not low < high:
        raise ColdStartError(f"the band must rise: {low} to {high} V")
    t_low = first_crossing(t, vout, low, rising=True)
    t_high = first_crossing(t, vout, high, rising=True, after=t_low)
    if not t_high > t_low:
        raise ColdStartError("VOUT crosses the band's top in the same instant as its bottom")
    return (high - low) / (t_high - t_low)


def value_at(t, x, when: float) -> float:
    """`x` interpolated linearly at time `when`, which must lie inside the waveform."""
    t, x = _check(t, x)
    if not (math.isfinite(when) and t[0] <= when <= t[-1]):
        raise ColdStartError(f"time {when:.6g} s lies outside the waveform")
    return float(np.interp(when, t, x))


def charge(t, i, t0: float, t1: float) -> float:
    """Charge of `i` from t0 to t1 (trapezoidal, ends interpolated), C."""
    t, i = _check(t, i)
    if not (math.isfinite(t0) and math.isfinite(t1) and t[0] <= t0 < t1 <= t[-1]):
        raise ColdStartError(f"interval {t0:.6g} to {t1:.6g} s lies outside the waveform")
    inside = (t > t0) & (t < t1)
    tg = np.concatenate([[t0], t[inside], [t1]])
    ig = np.interp(tg, t, i)
    return float(np.sum(np.diff(tg) * 0.5 * (ig[1:] + ig[:-1])))
