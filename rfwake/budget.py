"""Power budget of the RF path at one forced VOUT, from cycle means of v*i products."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from rfwake import iv

# Closure of the port terms against the available power, and the change allowed between the two
# last windows of every term, both as a fraction of the available power.
CLOSURE_TOL = 0.02
SETTLE_TOL = 0.01


class BudgetError(RuntimeError):
    """The budget could not be formed from the waveforms given."""


def _wave(data: dict, name: str, n: int) -> np.ndarray:
    # ngspice writes a saved device current such as @d...[id] as i(@d...[id])
    key = name if name in data else f"i({name})"
    if key not in data:
        raise BudgetError(f"vector {name} is missing")
    x = np.asarray(data[key], dtype=float)
    if x.ndim != 1 or x.size != n:
        raise BudgetError(f"vector {name} is not a waveform as long as time")
    if not np.all(np.isfinite(x)):
        raise BudgetError(f"vector {name} holds non-finite values")
    return x


def window_pair(t: np.ndarray, y: np.ndarray, t0: float, t1: float, period: float) -> tuple:
    """Means of y over the two halves of [t0, t1], each a whole number of RF cycles."""
    cycles = (t1 - t0) / period
    half = round(cycles / 2)
    if half < 1 or abs(cycles - 2 * half) > 1e-6:
        raise BudgetError(f"{cycles:.4f} cycles do not split into two whole windows")
    tm = t0 + half * period
    try:
        first = iv.window_means(t, y, t0, tm, period / iv.WINDOW_CYCLES * half)[0]
        second = iv.window_means(t, y, tm, t1, period / iv.WINDOW_CYCLES * half)[0]
    except iv.MeasurementError as exc:
        raise BudgetError(str(exc)) from exc
    return first, second


@dataclass(frozen=True)
class Port:
    """Vector names of one port: source open-circuit voltage, port node, the node between the
    inductor and its loss resistor, the rectifier input, and the series current (out of the
    source, positive towards the rectifier)."""
    name: str
    source: str
    port: str
    coil: str
    rect: str
    current: str
    current_sign: float = 1.0


@dataclass(frozen=True)
class Probe:
    """A v*i product summed into one term: pairs of (node voltage or None for ground, voltage
    subtracted or None, current vector, sign of the current into the part)."""
    term: str
    v_plus: str | None
    v_minus: str | None
    current: str
    sign: float = 1.0


@dataclass(frozen=True)
class Channel:
    """One MOS channel's loss |vds| x |id| over the instants of one direction: "forward" while
    the channel current runs in the rectified direction, "reverse" while it runs against it.
    The channel current always flows from the higher of drain and source to the lower, so the
    direction is the sign of vds: forward_sign is +1 if the rectified direction has the drain
    above the source (PMOS, charging the high rail) and -1 if below (NMOS, drawing from the low
    rail). ngspice's MOS [id] is the channel current in the device's own orientation, so only
    its size is used."""
    term: str
    drain: str | None
    source: str | None
    current: str
    forward_sign: int
    part: str

    def __post_init__(self):
        if self.forward_sign not in (1, -1):
            raise BudgetError(f"forward_sign must be +1 or -1, got {self.forward_sign}")
        if self.part not in ("forward", "reverse"):
            raise BudgetError(f"part must be forward or reverse, got {self.part}")


def channel_power(vds: np.ndarray, current: np.ndarray, forward_sign: int, part: str) -> np.ndarray:
    """|vds| x |id| where the direction given by vds is the part asked for, zero elsewhere."""
    aligned = forward_sign * vds
    mask = aligned > 0 if part == "forward" else aligned < 0
    return np.where(mask, np.abs(vds) * np.abs(current), 0.0)


TERMS = ("available", "reflected", "inductor", "rect_in")


def budget(data: dict, ports: list[Port], probes: list, load_v: str, load_i: str,
           r_source: float, t0: float, t1: float, period: float) -> dict:
    """Every term in W, as the mean over [t0, t1] and over its two halves.

    Returns {"ports": {name: {term: W}}, "parts": {term: W}, "load": W, "remainder": W,
    "available": W, "closure": W, "drift": {term: W}}. Raises BudgetError on a missing or
    garbled vector, a window outside the waveform, an unsettled term or a closure beyond
    CLOSURE_TOL.
    """
    if r_source <= 0 or period <= 0:
        raise BudgetError("source resistance and period must be positive")
    if "time" not in data:
        raise BudgetError("vector time is missing")
    t = np.asarray(data["time"], dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BudgetError("time is not an increasing waveform")
    if not ports:
        raise BudgetError("no ports given")
    n = t.size

    def v(name: str | None) -> np.ndarray:
        return np.zeros(n) if name is None else _wave(data, name, n)

    halves: dict[str, tuple] = {}

    def mean(key: str, y: np.ndarray) -> float:
        a, b = window_pair(t, y, t0, t1, period)
        halves[key] = (a, b)
        return 0.5 * (a + b)

    out_ports = {}
    for p in ports:
        if p.name in out_ports:
            raise BudgetError(f"port {p.name} given twice")
        vs, vp, vc, vr = v(p.source), v(p.port), v(p.coil), v(p.rect)
        i = p.current_sign * v(p.current)
        terms = {
            "available": mean(f"{p.name}.available", vs * vs) / (4.0 * r_source),
            "reflected": mean(f"{p.name}.reflected", (vp - 0.5 * vs) ** 2) / r_source,
            "inductor": mean(f"{p.name}.inductor", (vc - vr) * i),
            "rect_in": mean(f"{p.name}.rect_in", vr * i),
        }
        halves[f"{p.name}.available"] = tuple(x / (4.0 * r_source)
                                              for x in halves[f"{p.name}.available"])
        halves[f"{p.name}.reflected"] = tuple(x / r_source for x in halves[f"{p.name}.reflected"])
        out_ports[p.name] = terms

    parts: dict[str, float] = {}
    for pr in probes:
        if isinstance(pr, Channel):
            y = channel_power(v(pr.drain) - v(pr.source), v(pr.current), pr.forward_sign, pr.part)
        else:
            y = (v(pr.v_plus) - v(pr.v_minus)) * pr.sign * v(pr.current)
        a, b = window_pair(t, y, t0, t1, period)
        prev = halves.get(pr.term, (0.0, 0.0))
        halves[pr.term] = (prev[0] + a, prev[1] + b)
        parts[pr.term] = parts.get(pr.term, 0.0) + 0.5 * (a + b)
    load = mean("load", v(load_v) * v(load_i))

    available = sum(p["available"] for p in out_ports.values())
    rect_in = sum(p["rect_in"] for p in out_ports.values())
    remainder = rect_in - sum(parts.values()) - load
    accounted = sum(p["reflected"] + p["inductor"] + p["rect_in"] for p in out_ports.values())
    closure = available - accounted
    if available <= 0:
        raise BudgetError("no power is available at the ports")

    drift = {key: b - a for key, (a, b) in halves.items()}
    worst = max(drift, key=lambda key: abs(drift[key]))
    if abs(drift[worst]) > SETTLE_TOL * available:
        raise BudgetError(f"term {worst} moved by {drift[worst] * 1e6:.3f} uW between the two "
                          f"windows, more than {SETTLE_TOL:.0%} of the available power")
    if abs(closure) > CLOSURE_TOL * available:
        raise BudgetError(f"the port terms miss the available power by {closure * 1e6:.3f} uW, "
                          f"more than {CLOSURE_TOL:.0%}")
    return {"ports": out_ports, "parts": parts, "load": load, "remainder": remainder,
            "available": available, "closure": closure, "drift": drift}


def table(b: dict, labels: dict[str, str]) -> list[tuple[str, float, float]]:
    """Rows (label, uW, % of available) in the order of the budget, ports side by side."""
    avail = b["available"]
    rows = []

    def row(label: str, w: float) -> None:
        if not math.isfinite(w):
            raise BudgetError(f"{label} is not finite")
        rows.append((label, w * 1e6, 100.0 * w / avail))

    row(labels.get("available", "available"), avail)
    for term in ("reflected", "inductor", "rect_in"):
        for name, p in b["ports"].items():
            row(f"{labels.get(term, term)}, port {name}", p[term])
    for term, w in b["parts"].items():
        row(labels.get(term, term), w)
    row(labels.get("load", "load"), b["load"])
    row(labels.get("remainder", "remainder"), b["remainder"])
    return rows
