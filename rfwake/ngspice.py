"""Running ngspice in batch mode and reading what it writes."""
from __future__ import annotations

import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice failed, or its output could not be read."""


# Lines that ngspice prints when a run is void even though it may exit 0.
_ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"measure .* failed", re.I),
    re.compile(r"\bfatal\b", re.I),
)

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + _NUMBER + r")\s*(?:$|\s)")


def run_deck(deck: str | os.PathLike, cwd: str | os.PathLike | None = None,
             timeout_s: float = 3600.0, allow: tuple[str, ...] = ()) -> str:
    """Run `ngspice -b deck` on one thread and return its whole output.

    Raises SimulationError on a non-zero exit, a time-out, or any error line of
    _ERROR_PATTERNS (unless the line contains one of the strings in `allow`).
    """
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"deck not found: {deck}")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck.resolve())],
                              cwd=str(cwd or deck.parent), env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout_s:.0f} s on {deck}") from exc
    out = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck}:\n{_tail(out)}")
    for line in out.splitlines():
        if any(p.search(line) for p in _ERROR_PATTERNS) and not any(a in line for a in allow):
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}:\n{_tail(out)}")
    return out


def _tail(text: str, n: int = 30) -> str:
    return "\n".join(text.splitlines()[-n:])


def parse_measures(text: str, names: tuple[str, ...] | list[str] = ()) -> dict[str, float]:
    """Read every "name = number" line; each name in `names` must be present and finite.

    A line that starts as "name =" for a requested name but has no number is an error
    (a garbled or failed measurement), as is a non-finite value.
    """
    values: dict[str, float] = {}
    wanted = {n.lower() for n in names}
    for line in text.splitlines():
        m = _MEASURE_LINE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
        elif "=" in line and line.split("=")[0].strip().lower() in wanted:
            raise SimulationError(f"garbled measurement line: {line.strip()!r}")
    for name in names:
        key = name.lower()
        if key not in values:
            raise SimulationError(f"no line '{name} = number' in the output")
        if not np.isfinite(values[key]):
            raise SimulationError(f"'{name}' is not a finite number: {values[key]}")
    return values


def read_raw(path: str | os.PathLike) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ASCII, real data, one plot) into arrays by vector name.

    Names are lower-case as ngspice writes them, e.g. 'time', 'v(vout)', 'i(vforce)'.
    A missing file, a header without variables or a short data block is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file not found: {path}")
    data = path.read_bytes()
    header: dict[str, str] = {}
    names: list[str] = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise SimulationError(f"raw file {path} ends inside its header")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            nvars = int(header.get("no. variables", "0"))
            if nvars <= 0:
                raise SimulationError(f"raw file {path} declares no variables")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise SimulationError(f"raw file {path} ends inside its variable list")
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise SimulationError(f"raw file {path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = rest.strip()
    if "complex" in header.get("flags", "").lower():
        raise SimulationError(f"raw file {path} holds complex data; read_raw reads real data only")
    npoints = int(header.get("no. points", "-1"))
    if npoints < 0 or not names:
        raise SimulationError(f"raw file {path} has no point count or no variables")
    nvars = len(names)
    if key == "binary":
        need = npoints * nvars * 8
        block = data[pos:pos + need]
        if len(block) < need:
            raise SimulationError(f"raw file {path} is short: {len(block)} of {need} bytes")
        arr = np.frombuffer(block, dtype="<f8").reshape(npoints, nvars)
    else:
        tokens = data[pos:].decode("latin-1").split()
        # ASCII layout: index value1 \n value2 ... per point
        expected = npoints * (nvars + 1)
        if len(tokens) < expected:
            raise SimulationError(f"raw file {path} is short: {len(tokens)} of {expected} numbers")
        try:
            vals = np.array(tokens[:expected], dtype=float).reshape(npoints, nvars + 1)[:, 1:]
        except ValueError as exc:
            raise SimulationError(f"raw file {path} holds a value that is not a number") from exc
        arr = vals
    if not np.all(np.isfinite(arr)):
        raise SimulationError(f"raw file {path} holds non-finite values")
    return {name: arr[:, i].copy() for i, name in enumerate(names)}


def signoff_env() -> dict[str, str]:
    """The corner settings that signoff gives a command bench; a missing one is an error."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_RREF", "SIGNOFF_SEED")
    missing = [k for k in keys if k not in os.environ]
    if missing:
        raise SimulationError("not run by signoff: missing " + ", ".join(missing))
    return {k: os.environ[k] for k in keys}


def cpu_seconds_since(t_cpu_start: float) -> float:
    """CPU seconds of this process since time.process_time() read t_cpu_start, plus every
    ngspice child it has waited for."""
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - t_cpu_start + child.ru_utime + child.ru_stime
