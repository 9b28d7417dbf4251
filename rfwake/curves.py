"""The model's VOUT and efficiency table against input power and load, as CSV."""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("p_dbm", "r_load_ohm", "vout_v", "pce")


class CurvesError(ValueError):
    """A missing, empty or garbled curves file."""


@dataclass(frozen=True)
class Point:
    p_dbm: float
    r_load: float
    vout: float
    pce: float


def write(path: Path, rows: list[Point]) -> None:
    if not rows:
        raise CurvesError("no points to write")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([f"{r.p_dbm:g}", f"{r.r_load:.6g}", f"{r.vout:.6f}", f"{r.pce:.6f}"])


def read(path: Path) -> list[Point]:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CurvesError(f"cannot read {path}: {exc}") from exc
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise CurvesError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise CurvesError(f"{path}, line {n}: {len(fields)} fields")
        try:
            values = [float(x) for x in fields]
        except ValueError as exc:
            raise CurvesError(f"{path}, line {n}: {exc}") from exc
        if not all(math.isfinite(x) for x in values) or values[1] <= 0.0:
            raise CurvesError(f"{path}, line {n}: not a finite point with a positive load")
        rows.append(Point(*values))
    if not rows:
        raise CurvesError(f"{path} holds no points")
    return rows


def at_load(rows: list[Point], r_load: float) -> list[Point]:
    """The points of one load, by rising power."""
    out = sorted((r for r in rows if r.r_load == r_load), key=lambda r: r.p_dbm)
    if not out:
        raise CurvesError(f"no point at {r_load:g} ohm")
    return out


def at_power(rows: list[Point], p_dbm: float) -> list[Point]:
    """The points of one power, by rising load."""
    out = sorted((r for r in rows if r.p_dbm == p_dbm), key=lambda r: r.r_load)
    if not out:
        raise CurvesError(f"no point at {p_dbm:g} dBm")
    return out
