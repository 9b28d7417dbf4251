"""Threshold runs of the detector and the production trim search built on them.

One run ramps VOUT from a bench source through the trip and reads VOUT where WAKE crosses
0.5 VPU. Every run of one sample uses the same header lines and netlist, so every run draws the
same mismatch; only `.temp` and the pull-up value change between the trim runs at 27 C and the
runs at the corner.
"""
from __future__ import annotations

import os
import re
import time
from pathlib import Path

from rfwake import trim
from rfwake.ngspice import SimulationError, read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]

V_START = 0.80      # V, hold level before the ramp (below every falling trip)
V_HIGH = 1.20       # V, top of the ramp
V_LOW = 0.75        # V, end of the falling ramp
RATE = 1e3          # V/s: 1 mV/us
T_HOLD = 150e-6     # s, end of the hold
T_RISE = 20e-6      # s, power-up ramp from 0 V to V_START
TRIM_TEMP = 27.0
TRIM_VPU = 1.8


def header_at(text: str, temp: float, vpu: float) -> str:
    """The corner header with its .temp and vdd lines replaced; everything else unchanged."""
    out, seen_t, seen_v = [], False, False
    for line in text.splitlines():
        if re.match(r"^\s*\.temp\b", line, re.I):
            line, seen_t = f".temp {temp:g}", True
        elif re.match(r"^\s*\.param\s+vdd\s*=", line, re.I):
            line, seen_v = f".param vdd={vpu:g}", True
        out.append(line)
    if not (seen_t and seen_v):
        raise SimulationError("SIGNOFF_HEADER has no .temp or no vdd parameter line")
    return "\n".join(out) + "\n"


def deck(header: Path, netlist: Path, code: int, falling: bool, raw: Path) -> str:
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    t_up = T_HOLD + (V_HIGH - V_START) / RATE
    # VOUT rises from 0 V and the transient starts from all nodes at 0 V (uic), which is then the
    # true state: no operating point is solved. Solving one (at VOUT 0.8 V, and even at 0 V) made
    # the res_xhigh_po model's voltage term overflow in Newton iterations at ss and ff
    # ('out of range for ^'), an ngspice error that voids the run.
    pwl = f"0 0 {T_RISE:.6g} {V_START} {T_HOLD:.6g} {V_START} {t_up:.6g} {V_HIGH}"
    t_end = t_up
    if falling:
        t_end = t_up + (V_HIGH - V_LOW) / RATE
        pwl += f" {t_end:.6g} {V_LOW}"
    pins = "\n".join(
        f"RT{n} T{n} {'VOUT' if b else '0'} 10k" for n, b in zip((3, 2, 1, 0), bits))
    return f"""* trim run: code {code:04b}, {'rising and falling' if falling else 'rising'} ramp
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'detector.sp'}
VS  VS 0 PWL({pwl})
RS  VS VOUT 10
XDUT VOUT 0 VREF T3 T2 T1 T0 WAKE detector
VR  VR 0 {{vref}}
RR  VR VREF {{rref}}
VPU PU 0 {{vdd}}
RPU PU WAKE 47k
CPU WAKE 0 10p
{pins}
.control
set num_threads=1
option method=gear
tran 0.5u {t_end:.6g} 0 0.5u uic
write {raw} v(vout) v(wake) v(pu)
.endc
.end
"""


class Runner:
    def __init__(self, env: dict[str, str]):
        self.dir = Path(env["SIGNOFF_DIR"])
        self.dir.mkdir(parents=True, exist_ok=True)
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.header_text = Path(env["SIGNOFF_HEADER"]).read_text()
        self.n = 0
        self.core_s = 0.0

    def trips(self, code: int, temp: float, vpu: float, falling: bool) -> tuple[float, float | None]:
        self.n += 1
        hdr = self.dir / f"trim_hdr_{self.n}.spice"
        hdr.write_text(header_at(self.header_text, temp, vpu))
        raw = self.dir / f"trim_{self.n}.raw"
        sp = self.dir / f"trim_{self.n}.sp"
        sp.write_text(deck(hdr, self.netlist, code, falling, raw))
        t0 = time.process_time()
        c0 = os.times()
        out = run_deck(sp, cwd=ROOT, timeout_s=600)
        c1 = os.times()
        self.core_s += (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
        (self.dir / f"trim_{self.n}.log").write_text(out)
        d = read_raw(raw)
        t, vout, wake = d["time"], d["v(vout)"], d["v(wake)"]
        half = 0.5 * vpu
        # defined start: WAKE released (>= 0.9 VPU) at the end of the hold, before the ramp
        w_start = trim.value_at(t, wake, T_HOLD)
        if w_start < 0.9 * vpu:
            raise SimulationError(f"run {self.n}: WAKE = {w_start:.3f} V before the ramp, "
                                  "not released: the comparator did not start pre-trip")
        t_r = trim.crossing(t, wake, half, "falling", after=T_HOLD)
        rise = trim.value_at(t, vout, t_r)
        fall = None
        if falling:
            t_f = trim.crossing(t, wake, half, "rising", after=t_r)
            fall = trim.value_at(t, vout, t_f)
        return rise, fall


def production_trim(run: Runner) -> tuple[int, dict[int, float]]:
    """Production trim at 27 C and the typical pull-up: the mid-code run, the code estimated from
    it, then only neighbours until the code nearest 1.00 V is bracketed. Returns that code and
    every (code, rising trip) measured."""
    pairs: dict[int, float] = {}
    pairs[trim.CODE_MID] = run.trips(trim.CODE_MID, TRIM_TEMP, TRIM_VPU, False)[0]
    code = trim.estimate_code(pairs[trim.CODE_MID])
    while code is not None:
        if code not in pairs:
            pairs[code] = run.trips(code, TRIM_TEMP, TRIM_VPU, False)[0]
        code = trim.next_code(pairs.items())
    return trim.nearest_code(pairs.items()), pairs
