"""The phase sweep's results: the phase list, one CSV a run, and the table of VOUT against phase."""
from __future__ import annotations

import csv
import io
import math
from dataclasses import dataclass
from typing import Sequence

COLUMNS = ("power_dbm", "corner", "phase_pi", "state", "vout_v", "below_v", "above_v",
           "points", "rf_cycles", "note")
SETTLED = "settled"
FAILED = "failed"


class PhaseError(ValueError):
    """A phase list or a results file that is missing, garbled or inconsistent."""


def parse_phases(text: str) -> tuple[float, ...]:
    """Phase differences in units of pi, comma separated: each within 0 to 1, none twice."""
    out = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise PhaseError(f"phase {item!r} is not a number (units of pi)") from None
        if not (math.isfinite(value) and 0.0 <= value <= 1.0):
            raise PhaseError(f"phase {value} lies outside 0 to 1 (units of pi)")
        if any(abs(value - v) < 1e-9 for v in out):
            raise PhaseError(f"phase {value} is given twice")
        out.append(value)
    return tuple(out)


def phase_label(phase_pi: float) -> str:
    """pi, 7pi/8, pi/2, 0 and so on, for eighths of pi; other values as a decimal times pi."""
    eighths = phase_pi * 8.0
    k = round(eighths)
    if abs(eighths - k) > 1e-9:
        return f"{phase_pi:g}pi"
    if k == 0:
        return "0"
    num, den = k, 8
    while num % 2 == 0 and den > 1:
        num, den = num // 2, den // 2
    top = "pi" if num == 1 else f"{num}pi"
    return top if den == 1 else f"{top}/{den}"


@dataclass(frozen=True)
class PhaseResult:
    phase_pi: float
    vout: float | None           # V, the load crossing; None when the search failed
    below: float | None          # V, the bracketing points
    above: float | None
    points: int
    rf_cycles: int
    note: str = ""

    @property
    def settled(self) -> bool:
        return self.vout is not None


@dataclass(frozen=True)
class SweepRun:
    power_dbm: float
    corner: str
    results: tuple               # PhaseResult, in the run's order


def write_results(run: SweepRun) -> str:
    buf = io.StringIO()
    out = csv.writer(buf, lineterminator="\n")
    out.writerow(COLUMNS)
    for r in run.results:
        out.writerow([f"{run.power_dbm:g}", run.corner, f"{r.phase_pi:.6g}",
                      SETTLED if r.settled else FAILED,
                      "" if r.vout is None else f"{r.vout:.5f}",
                      "" if r.below is None else f"{r.below:.5f}",
                      "" if r.above is None else f"{r.above:.5f}",
                      r.points, r.rf_cycles, " ".join(r.note.split())])
    return buf.getvalue()


def _float(rec: dict, key: str, line: int) -> float:
    try:
        value = float(rec[key])
    except (TypeError, ValueError):
        raise PhaseError(f"line {line}: {key} is not a number: {rec[key]!r}") from None
    if not math.isfinite(value):
        raise PhaseError(f"line {line}: {key} is not finite")
    return value


def _count(rec: dict, key: str, line: int) -> int:
    try:
        value = int(rec[key])
    except (TypeError, ValueError):
        raise PhaseError(f"line {line}: {key} is not a whole number: {rec[key]!r}") from None
    if value < 0:
        raise PhaseError(f"line {line}: {key} is negative")
    return value


def read_results(text: str) -> SweepRun:
    """One run's CSV. Every line has one power and corner; a settled phase has its VOUT inside
    its bracket, a failed one no VOUT and a note; no phase appears twice."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise PhaseError(f"results have columns {reader.fieldnames}, need {list(COLUMNS)}")
    power = corner = None
    results = []
    for line, rec in enumerate(reader, start=2):
        if None in rec or any(rec[k] is None for k in COLUMNS):
            raise PhaseError(f"line {line} does not have {len(COLUMNS)} fields")
        p = _float(rec, "power_dbm", line)
        if power is None:
            power, corner = p, rec["corner"]
        elif p != power or rec["corner"] != corner:
            raise PhaseError(f"line {line}: a second power or corner in one run")
        phase = _float(rec, "phase_pi", line)
        if not 0.0 <= phase <= 1.0:
            raise PhaseError(f"line {line}: phase {phase} lies outside 0 to 1 (units of pi)")
        if any(abs(phase - r.phase_pi) < 1e-9 for r in results):
            raise PhaseError(f"line {line}: phase {phase} appears twice")
        points, cycles = _count(rec, "points", line), _count(rec, "rf_cycles", line)
        state = rec["state"]
        if state == SETTLED:
            vout = _float(rec, "vout_v", line)
            below, above = _float(rec, "below_v", line), _float(rec, "above_v", line)
            if not below <= vout <= above:
                raise PhaseError(f"line {line}: VOUT {vout} lies outside its bracket "
                                 f"{below} to {above}")
            results.append(PhaseResult(phase, vout, below, above, points, cycles, rec["note"]))
        elif state == FAILED:
            if rec["vout_v"] or not rec["note"]:
                raise PhaseError(f"line {line}: a failed phase has no VOUT and says why")
            results.append(PhaseResult(phase, None, None, None, points, cycles, rec["note"]))
        else:
            raise PhaseError(f"line {line}: state {state!r} is neither {SETTLED} nor {FAILED}")
    if not results:
        raise PhaseError("the results hold no phase")
    return SweepRun(power, corner, tuple(results))


def table(runs: Sequence[SweepRun]) -> list[str]:
    """Markdown rows of VOUT against phase, one column a run; every run must hold the same
    phases at one corner. A failed phase reads 'not settled'."""
    if not runs:
        raise PhaseError("no runs to tabulate")
    phases = [r.phase_pi for r in runs[0].results]
    for run in runs:
        if run.corner != runs[0].corner:
            raise PhaseError(f"runs at {runs[0].corner} and {run.corner} in one table")
        if sorted(r.phase_pi for r in run.results) != sorted(phases):
            raise PhaseError(f"the {run.power_dbm:g} dBm run holds other phases")
    if len({run.power_dbm for run in runs}) != len(runs):
        raise PhaseError("two runs at one power")
    by_run = [{r.phase_pi: r for r in run.results} for run in runs]
    lines = ["| phase | " + " | ".join(f"VOUT at {run.power_dbm:g} dBm" for run in runs) + " |",
             "|---|" + "---|" * len(runs)]
    for ph in sorted(phases, reverse=True):
        cells = []
        for results in by_run:
            r = results[ph]
            cells.append(f"{r.vout:.4f} V" if r.settled else "not settled")
        lines.append(f"| {phase_label(ph)} | " + " | ".join(cells) + " |")
    return lines
