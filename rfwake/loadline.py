"""The limiter and detector current against a forced VOUT, for the rectifier's load line."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from rfwake import iv

WINDOWS_PER_HOLD = 8
WINDOWS_DROPPED = 2
EDGE = 1e-6                      # s, ramp from one hold to the next


class UnsettledLoad(iv.MeasurementError):
    """The load is needed between holds that did not settle."""


def levels(segments: Sequence[tuple[float, float, float]]) -> list[float]:
    """Hold levels from (first, last, step) segments in the order given, without repeats; a
    segment with first above last steps down."""
    out: list[float] = []
    for first, last, step in segments:
        if step <= 0:
            raise ValueError(f"bad staircase segment {(first, last, step)}")
        n = int(round(abs(last - first) / step))
        sign = 1.0 if last >= first else -1.0
        for k in range(n + 1):
            v = round(first + sign * k * step, 6)
            if not out or abs(v - out[-1]) > 1e-9:
                out.append(v)
    if len(set(out)) != len(out):
        raise ValueError("the staircase visits a level twice")
    return out


def pwl(levels_v: Sequence[float], hold: float) -> str:
    """PWL points of the staircase: from 0 V, each level reached EDGE after its hold starts."""
    pts = ["0 0"]
    for k, v in enumerate(levels_v):
        t0 = k * hold
        pts.append(f"{t0 + EDGE:.9g} {v:.6f}")
        pts.append(f"{t0 + hold:.9g} {v:.6f}")
    return " ".join(pts)


@dataclass(frozen=True)
class Hold:
    v: float              # V, forced level
    i: float              # A, current drawn from VOUT (last window)
    residual: float       # A
    settled: bool


def read_holds(t, i_load, levels_v: Sequence[float], hold: float,
               rl: float | None = None) -> list[Hold]:
    """Judge each hold of the staircase from the drawn current i_load(t).

    A hold's tolerance is 0.5% of its own current + 1 nA, or, when rl is given and it is larger,
    the rectifier points' tolerance at that VOUT (0.5% of VOUT/RL + 1 nA): a hold needs no
    closer reading than the load line it is added to.
    """
    t = np.asarray(t, dtype=float)
    if len(levels_v) < 2:
        raise iv.MeasurementError("a load sweep needs at least two holds")
    if t.size < 2 or t[-1] < len(levels_v) * hold * (1 - 1e-9):
        raise iv.MeasurementError(f"the load sweep ends at {t[-1] if t.size else 0:.6g} s, before "
                                  f"its last hold ({len(levels_v) * hold:.6g} s)")
    window = hold / WINDOWS_PER_HOLD
    out = []
    for k, v in enumerate(levels_v):
        t0 = k * hold + WINDOWS_DROPPED * window
        t1 = min((k + 1) * hold, t[-1])
        # window_means counts in windows of WINDOW_CYCLES periods
        means = iv.window_means(t, i_load, t0, t1, window / iv.WINDOW_CYCLES)
        if len(means) < WINDOWS_PER_HOLD - WINDOWS_DROPPED - 1:
            raise iv.MeasurementError(f"hold at {v:.4f} V has only {len(means)} windows")
        tol = iv.current_tolerance(means[-1])
        if rl is not None:
            tol = max(tol, iv.tolerance(v, rl))
        s = iv.judge_settling(means, tol)
        out.append(Hold(v=float(v), i=float(means[-1]), residual=s.residual, settled=s.settled))
    return out


class LoadCurve:
    """Current drawn against VOUT from settled holds (in any order, each level once)."""

    def __init__(self, holds: Sequence[Hold]):
        holds = sorted(holds, key=lambda h: h.v) if all(math.isfinite(h.v) for h in holds) \
            else list(holds)
        if len(holds) < 2:
            raise iv.MeasurementError("a load sweep needs at least two holds")
        for h in holds:
            if not (math.isfinite(h.v) and math.isfinite(h.i)):
                raise iv.MeasurementError(f"load hold with a non-finite value: {h}")
        if any(b.v <= a.v for a, b in zip(holds, holds[1:])):
            raise iv.MeasurementError("a load hold level is repeated")
        self.holds = list(holds)
        self.v = np.array([h.v for h in holds])
        self.v_low, self.v_high = float(self.v[0]), float(self.v[-1])

    def _interval(self, v: float) -> int:
        if not (self.v_low <= v <= self.v_high):
            raise iv.MeasurementError(f"the load sweep ({self.v_low:.3f} to {self.v_high:.3f} V) "
                                      f"does not cover {v:.4f} V")
        return int(min(max(np.searchsorted(self.v, v, side="right") - 1, 0), len(self.v) - 2))

    def _value(self, k: int, v: float) -> float:
        a, b = self.holds[k], self.holds[k + 1]
        x = (v - a.v) / (b.v - a.v)
        # log interpolation follows the limiter's exponential clamp
        if a.i > 0.0 and b.i > 0.0:
            return math.exp(math.log(a.i) + x * (math.log(b.i) - math.log(a.i)))
        return a.i + x * (b.i - a.i)

    def current(self, v: float) -> float:
        """Interpolated current; both holds around v must have settled."""
        k = self._interval(v)
        for h in (self.holds[k], self.holds[k + 1]):
            if not h.settled:
                raise UnsettledLoad(f"load hold at {h.v:.4f} V did not settle (residual "
                                    f"{h.residual * 1e9:.2f} nA at {h.i * 1e9:.2f} nA)")
        return self._value(k, v)

    def guess(self, v: float) -> float:
        """Interpolated current whether or not its holds settled; for choosing points only."""
        return self._value(self._interval(v), v)

    def unsettled(self) -> list[float]:
        return [h.v for h in self.holds if not h.settled]


def load_line(rl: float, curve: LoadCurve) -> iv.LoadLine:
    return iv.LoadLine(rl=rl, extra=curve.current, guess=curve.guess,
                       v_low=curve.v_low, v_high=curve.v_high)
