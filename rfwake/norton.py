"""Norton equivalent of the rectifier seen from VOUT, fitted to forced points of the RF path."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

MIN_POINTS = 3


class NortonError(ValueError):
    """The points cannot give a Norton line (too few, garbled, or not a falling line)."""


@dataclass(frozen=True)
class NortonFit:
    isc: float                 # A, short-circuit current
    rn: float                  # ohm, output resistance
    points: tuple              # (VOUT, I) as given
    residuals: tuple           # A, measured minus fitted, in the points' order

    @property
    def v_open(self) -> float:
        return self.isc * self.rn

    @property
    def worst_residual(self) -> float:
        return max(abs(r) for r in self.residuals)

    def current(self, vout: float) -> float:
        return self.isc - vout / self.rn


def fit(points: Sequence[tuple[float, float]]) -> NortonFit:
    """Least-squares line through (VOUT, I) points, I in A into VOUT. Fewer than three points,
    a repeated VOUT, a non-finite value or a line that does not fall with VOUT (RN <= 0) or
    gives no current at 0 V (ISC <= 0) is an error."""
    pts = []
    for p in points:
        try:
            v, i = (float(x) for x in p)
        except (TypeError, ValueError) as exc:
            raise NortonError(f"garbled point {p!r}") from exc
        if not (math.isfinite(v) and math.isfinite(i)):
            raise NortonError(f"point with a non-finite value: {p!r}")
        pts.append((v, i))
    if len(pts) < MIN_POINTS:
        raise NortonError(f"a Norton fit needs at least {MIN_POINTS} points, got {len(pts)}")
    vs = [v for v, _ in pts]
    if len(set(vs)) != len(vs):
        raise NortonError("two points share one VOUT")

    n = len(pts)
    v_mean = sum(vs) / n
    i_mean = sum(i for _, i in pts) / n
    svv = sum((v - v_mean) ** 2 for v in vs)
    svi = sum((v - v_mean) * (i - i_mean) for v, i in pts)
    slope = svi / svv
    isc = i_mean - slope * v_mean
    if not slope < 0.0:
        raise NortonError(f"the current does not fall with VOUT (slope {slope:.4g} A/V)")
    if not isc > 0.0:
        raise NortonError(f"the line gives no current at VOUT = 0 (ISC {isc:.4g} A)")
    rn = -1.0 / slope
    residuals = tuple(i - (isc - v / rn) for v, i in pts)
    return NortonFit(isc=isc, rn=rn, points=tuple(pts), residuals=residuals)


def parse_levels(text: str) -> list[float]:
    """Forced VOUT levels from a comma-separated list such as '1.2,1.5,1.8' (V). Each must be a
    number in (0, 2.2] V, with no repeats, and there must be at least three."""
    fields = [f.strip() for f in str(text).split(",")]
    levels = []
    for f in fields:
        try:
            v = float(f)
        except ValueError as exc:
            raise NortonError(f"VOUT level {f!r} is not a number") from exc
        if not (math.isfinite(v) and 0.0 < v <= 2.2):
            raise NortonError(f"VOUT level {v} V is outside (0, 2.2] V")
        levels.append(v)
    if len(levels) < MIN_POINTS:
        raise NortonError(f"at least {MIN_POINTS} VOUT levels are needed, got {len(levels)}")
    if len(set(levels)) != len(levels):
        raise NortonError("a VOUT level is repeated")
    return levels
