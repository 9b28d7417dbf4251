"""The extracted netlist without Magic's metal 4 to metal 3 overlap inside each MIM unit."""
from __future__ import annotations

import re

MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_[12]\b", re.IGNORECASE)
WIRE_C = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def _farads(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)f?", text.strip(), re.IGNORECASE)
    if not m:
        raise NetlistError(f"capacitance {text!r} is not a number")
    try:
        value = float(m.group(1))
    except ValueError:
        raise NetlistError(f"capacitance {text!r} is not a number") from None
    return value * scale.get(m.group(2).lower(), 1.0)


def strip_mim_overlap(text: str) -> tuple[str, float, int]:
    """(netlist, farads removed, capacitors removed). Fails on a netlist with no MIM device or on
    a wiring capacitor line it cannot read."""
    out, removed, count, mims = [], 0.0, 0, 0
    block: list[str] = []
    inside = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError("a .subckt opens inside another")
            inside, block = True, [line]
            continue
        if inside and low.startswith(".ends"):
            block.append(line)
            kept, r, n, m = _strip_block(block)
            out += kept
            removed, count, mims = removed + r, count + n, mims + m
            inside = False
            continue
        (block if inside else out).append(line)
    if inside:
        raise NetlistError("a .subckt has no .ends")
    if mims == 0:
        raise NetlistError("the netlist holds no MIM device")
    return "\n".join(out) + "\n", removed, count


def _strip_block(lines: list[str]) -> tuple[list[str], float, int, int]:
    pairs = set()
    for line in lines:
        m = MIM.match(line.strip())
        if m:
            pairs.add(frozenset((m.group(1).lower(), m.group(2).lower())))
    kept, removed, count = [], 0.0, 0
    for line in lines:
        s = line.strip()
        if s[:1].upper() == "C":
            m = WIRE_C.match(s)
            if not m:
                raise NetlistError(f"cannot read the capacitor line {s!r}")
            if frozenset((m.group(2).lower(), m.group(3).lower())) in pairs:
                removed += _farads(m.group(4))
                count += 1
                continue
        kept.append(line)
    return kept, removed, count, len(pairs)
