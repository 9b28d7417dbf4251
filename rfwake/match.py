"""The rectifier's input at the carrier and the L-match that feeds it."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class MatchError(ValueError):
    """Waveforms or a design input that the match arithmetic cannot use."""


def fundamental(t, x, f: float, t0: float, t1: float) -> complex:
    """Phasor (peak amplitude) of x at f over [t0, t1], a whole number of periods of f: the mean of
    x e^{-j 2 pi f t}, doubled, by the trapezoid rule on the simulator's own time points."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 3:
        raise MatchError("time and waveform must be equal 1-D arrays of at least 3 points")
    if not (f > 0 and t0 < t1) or not np.all(np.isfinite(x)):
        raise MatchError(f"bad window or waveform (f {f}, window {t0} to {t1})")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MatchError(f"window {t0:.6g} to {t1:.6g} s lies outside the waveform")
    periods = (t1 - t0) * f
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MatchError(f"window is {periods:.6f} periods, not a whole number")
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[m], [np.interp(t1, t, x)]))
    y = xx * np.exp(-2j * math.pi * f * tt)
    area = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tt))
    return complex(2.0 * area / (t1 - t0))


def parallel_rc(v: complex, i: complex, f: float) -> tuple[float, float]:
    """(R, C) of the parallel form of the admittance i / v at f; current into the node."""
    if abs(v) == 0:
        raise MatchError("no voltage at the fundamental")
    y = i / v
    if not y.real > 0:
        raise MatchError(f"the input absorbs no power (conductance {y.real:.4g} S)")
    return 1.0 / y.real, y.imag / (2 * math.pi * f)


@dataclass(frozen=True)
class LMatch:
    q: float
    l_h: float
    rl_ohm: float
    c_total_f: float
    cm_f: float


def lmatch(r_in: float, c_in: float, f: float, r_source: float = 50.0, q_l: float = 30.0) -> LMatch:
    """Low-pass L-match from r_source up to r_in: series L (with the loss w L / q_l), shunt C at the
    rectifier, of which c_in is the rectifier's own."""
    for name, x in (("r_in", r_in), ("f", f), ("r_source", r_source), ("q_l", q_l)):
        if not math.isfinite(x) or x <= 0:
            raise MatchError(f"{name} must be positive and finite, got {x}")
    if not math.isfinite(c_in) or c_in < 0 or r_in <= r_source:
        raise MatchError(f"an L-match steps up only, with c_in >= 0 (r_in {r_in}, c_in {c_in})")
    w = 2 * math.pi * f
    q = math.sqrt(r_in / r_source - 1.0)
    l_h = q * r_source / w
    c_total = q / (w * r_in)
    if c_total <= c_in:
        raise MatchError(f"the rectifier's {c_in * 1e12:.3f} pF exceeds the match's "
                         f"{c_total * 1e12:.3f} pF")
    return LMatch(q, l_h, w * l_h / q_l, c_total, c_total - c_in)
