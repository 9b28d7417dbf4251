"""Norton equivalent of the rectifier seen from VOUT, fitted to forced points of the RF path."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from typing import Sequence

from rfwake.ngspice import SimulationError, parse_measures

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


# Fitted drives file

def parse_fit_log(text: str) -> NortonFit:
    """The fit that benches/norton_fit.py printed: ISC, RN and its points, refitted from the
    points and checked against the printed ISC and RN. A missing figure, a garbled number or
    printed values that disagree with the points fail."""
    try:
        values = parse_measures(str(text), ("isc_ua", "rn_kohm"))
    except SimulationError as exc:
        raise NortonError(f"the fit log: {exc}") from exc
    points = []
    k = 1
    while f"point{k}_vout_v" in values:
        if f"point{k}_i_ua" not in values:
            raise NortonError(f"point {k} has a VOUT but no current")
        points.append((values[f"point{k}_vout_v"], values[f"point{k}_i_ua"] * 1e-6))
        k += 1
    if any(key.startswith("stopped") for key in values):
        raise NortonError("a level of the fit stopped before its last cycle")
    f = fit(points)
    # the log prints ISC to 0.01 uA and RN to 0.01 kohm
    if abs(f.isc * 1e6 - values["isc_ua"]) > 0.006 or abs(f.rn * 1e-3 - values["rn_kohm"]) > 0.006:
        raise NortonError(f"printed ISC {values['isc_ua']} uA, RN {values['rn_kohm']} kohm "
                          f"disagree with its points ({f.isc * 1e6:.3f} uA, {f.rn * 1e-3:.3f} kohm)")
    return f


def drives_text(drives: dict, header: str) -> str:
    """TOML text of fitted drives {name: {corner: (power_dbm, NortonFit)}} under comment lines."""
    lines = [f"# {line}" if line else "#" for line in header.splitlines()]
    for name in sorted(drives):
        for corner in sorted(drives[name]):
            power, f = drives[name][corner]
            lines += ["", f"[{name}.{corner}]",
                      f"power_dbm = {power:g}",
                      f"isc_ua = {f.isc * 1e6:.3f}",
                      f"rn_kohm = {f.rn * 1e-3:.3f}",
                      "vout_v = [" + ", ".join(f"{v:.4f}" for v, _ in f.points) + "]",
                      "i_ua = [" + ", ".join(f"{i * 1e6:.4f}" for _, i in f.points) + "]"]
    return "\n".join(lines) + "\n"


def read_drives(path) -> dict:
    """{name: {corner: (power_dbm, isc A, rn ohm, points)}} from a drives file. A missing file,
    a missing key or a drive that does not fall with VOUT fails."""
    try:
        with open(path, "rb") as fh:
            table = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise NortonError(f"cannot read the drives file {path}: {exc}") from exc
    out = {}
    for name, corners in table.items():
        out[name] = {}
        for corner, d in corners.items():
            try:
                power, isc, rn = float(d["power_dbm"]), d["isc_ua"] * 1e-6, d["rn_kohm"] * 1e3
                points = tuple(zip((float(v) for v in d["vout_v"]),
                                   (float(i) * 1e-6 for i in d["i_ua"])))
            except (KeyError, TypeError, ValueError) as exc:
                raise NortonError(f"drive {name}.{corner} in {path} is incomplete: {exc}") from exc
            if not (isc > 0 and rn > 0) or len(points) != len(d["vout_v"]) or len(points) < MIN_POINTS:
                raise NortonError(f"drive {name}.{corner} in {path} is not a Norton line")
            out[name][corner] = (power, isc, rn, points)
    return out


def drive(drives: dict, name: str, corner: str) -> tuple[float, float]:
    """(ISC, RN) of one drive at one corner; a name or corner that is not there fails."""
    if name not in drives:
        raise NortonError(f"no drive {name!r} (known: {', '.join(sorted(drives))})")
    if corner not in drives[name]:
        raise NortonError(f"drive {name!r} has no corner {corner!r} "
                          f"(known: {', '.join(sorted(drives[name]))})")
    _, isc, rn, _ = drives[name][corner]
    return isc, rn
