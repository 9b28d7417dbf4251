"""Per-sample figures of a mismatch run, read from the values.csv that signoff sim leaves."""
from __future__ import annotations

import csv
import io
import math
import re
from dataclasses import dataclass
from typing import Sequence

import numpy as np


class SamplesError(ValueError):
    """values.csv is missing a sample, holds one twice, or has a garbled line."""


@dataclass(frozen=True)
class Stats:
    n: int
    mean: float
    sigma: float                 # sample standard deviation (n - 1), as signoff's sigma rows
    least: float
    greatest: float


def read_samples(text: str, rows: dict[str, str], corner: str, count: int) -> dict:
    """{row: [value of sample 1, ..., sample count]} for each row (name to unit) at the corner.
    Lines of other rows and the rows' summary lines ("tt, sigma of 30 samples") are skipped."""
    reader = csv.DictReader(io.StringIO(text))
    need = {"row", "where", "value", "unit"}
    if reader.fieldnames is None or not need <= set(reader.fieldnames):
        raise SamplesError(f"values.csv has columns {reader.fieldnames}, needs {sorted(need)}")
    where = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
    found: dict[str, dict[int, float]] = {row: {} for row in rows}
    for line, rec in enumerate(reader, start=2):
        if rec["row"] not in rows or rec["where"] is None:
            continue
        m = where.match(rec["where"])
        if m is None:
            if rec["where"].startswith(f"{corner} sample"):
                raise SamplesError(f"line {line}: garbled sample {rec['where']!r}")
            continue
        row, k = rec["row"], int(m.group(1))
        if rec["unit"] != rows[row]:
            raise SamplesError(f"line {line}: {row} in {rec['unit']!r}, expected {rows[row]!r}")
        try:
            value = float(rec["value"])
        except (TypeError, ValueError):
            raise SamplesError(f"line {line}: {row} has no number: {rec['value']!r}") from None
        if not math.isfinite(value):
            raise SamplesError(f"line {line}: {row} is not finite")
        if k in found[row]:
            raise SamplesError(f"line {line}: {row} sample {k} appears twice")
        found[row][k] = value
    out = {}
    for row, values in found.items():
        missing = [k for k in range(1, count + 1) if k not in values]
        extra = [k for k in values if not 1 <= k <= count]
        if missing or extra:
            raise SamplesError(f"{row} at {corner}: samples missing {missing}, unexpected {extra}")
        out[row] = [values[k] for k in range(1, count + 1)]
    return out


def stats(values: Sequence[float]) -> Stats:
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise SamplesError("statistics need at least two finite values")
    return Stats(int(x.size), float(x.mean()), float(x.std(ddof=1)), float(x.min()),
                 float(x.max()))
