"""Production trim of the detector's rising threshold, and the ramp-crossing reader."""
from __future__ import annotations

import math
from typing import Iterable, Sequence

import numpy as np

CODE_MIN = 0
CODE_MAX = 15
CODE_MID = 8
LSB_V = 0.008        # designed trip step per code, V at VOUT
TARGET_V = 1.00      # the specification's trimmed rising threshold


class TrimError(ValueError):
    """The trim inputs are missing, garbled or inconsistent."""


def _check_pairs(pairs: Iterable[tuple[int, float]]) -> list[tuple[int, float]]:
    out = []
    seen = {}
    for item in pairs:
        try:
            code, trip = item
        except (TypeError, ValueError) as exc:
            raise TrimError(f"not a (code, trip) pair: {item!r}") from exc
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"code {code!r} is not an integer")
        if not CODE_MIN <= int(code) <= CODE_MAX:
            raise TrimError(f"code {code} outside {CODE_MIN}..{CODE_MAX}")
        trip = float(trip)
        if not math.isfinite(trip):
            raise TrimError(f"trip of code {code} is not finite: {trip}")
        if int(code) in seen and seen[int(code)] != trip:
            raise TrimError(f"code {code} measured twice with different trips")
        seen[int(code)] = trip
        out.append((int(code), trip))
    if not out:
        raise TrimError("no (code, trip) pairs")
    return out


def nearest_code(pairs: Iterable[tuple[int, float]], target: float = TARGET_V) -> int:
    """The code whose trip is nearest `target`, in any input order.

    Tie rule (deterministic): equal distance -> the lower trip, i.e. the lower code when
    trips rise with code; equal trips too -> the lower code.
    """
    checked = _check_pairs(pairs)
    best = min(checked, key=lambda p: (abs(p[1] - target), p[1], p[0]))
    return best[0]


def estimate_code(trip_mid: float, lsb: float = LSB_V, target: float = TARGET_V,
                  mid: int = CODE_MID) -> int:
    """Code expected to bring the trip to `target` from the trip measured at `mid`.

    The trip rises with the code, so a trip below target asks for a higher code.
    """
    trip_mid = float(trip_mid)
    if not math.isfinite(trip_mid) or lsb <= 0:
        raise TrimError(f"bad mid-code trip {trip_mid} or LSB {lsb}")
    code = mid + int(round((target - trip_mid) / lsb))
    return min(CODE_MAX, max(CODE_MIN, code))


def next_code(pairs: Iterable[tuple[int, float]], target: float = TARGET_V) -> int | None:
    """The next code to measure, or None once the nearest code is bracketed.

    Bracketed: the best code's neighbour on the far side of the target has been measured,
    or the best code sits at the end of the range on that side.
    """
    checked = dict(_check_pairs(pairs))
    best = nearest_code(checked.items(), target)
    trip = checked[best]
    step = 1 if trip < target else -1
    neighbour = best + step
    if trip == target or neighbour < CODE_MIN or neighbour > CODE_MAX or neighbour in checked:
        return None
    return neighbour


def crossing(t: Sequence[float], v: Sequence[float], level: float, edge: str,
             after: float = -math.inf) -> float:
    """Time of the first crossing of `level` by `v` on the given edge, at or after `after`.

    edge: 'rising' (from below level to at or above it) or 'falling'. Linear interpolation
    between samples. Raises TrimError when there is no such crossing or the input is bad.
    """
    if edge not in ("rising", "falling"):
        raise TrimError(f"edge must be 'rising' or 'falling', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise TrimError("time and value must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TrimError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise TrimError("time is not monotonic")
    above = v >= level
    if edge == "rising":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[t[hits + 1] >= after]
    if hits.size == 0:
        raise TrimError(f"no {edge} crossing of {level} after t = {after}")
    i = int(hits[0])
    dv = v[i + 1] - v[i]
    frac = (level - v[i]) / dv if dv != 0 else 0.0
    return float(t[i] + frac * (t[i + 1] - t[i]))


def value_at(t: Sequence[float], x: Sequence[float], when: float) -> float:
    """`x` linearly interpolated at time `when` (inside the waveform, else TrimError)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2 or not (t[0] <= when <= t[-1]):
        raise TrimError(f"time {when} outside the waveform")
    return float(np.interp(when, t, x))
