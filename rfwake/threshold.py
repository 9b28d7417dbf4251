"""Threshold runs of the detector and the production trim search built on them."""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np

from rfwake import trim
from rfwake.ngspice import SimulationError, read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]

# VOUT levels and ramp
# The hold sits 20 mV above the 0.78 V by which RDY must be up on a 1 ms ramp (design-review F5),
# so a working reference is ready there, and about 100 mV below the lowest falling trip seen
# (0.90 V, trimmed code, any corner). HOLD_MARGIN is checked on every measured trip.
V_HOLD = 0.80
V_HIGH = 1.20
V_LOW = 0.75
HOLD_MARGIN = 0.050
RATE = 1e3              # V/s: 1 mV/us
T_RISE = 20e-6          # power-up ramp from 0 V to V_HOLD

# start check
# The flags must be high by 1 ms, the length of the F5 ramp. In the 30-sample runs every draw has
# both up by 64 us (27 to 63 us over the three corners). The hold run always goes the whole 1 ms,
# because the former ready flag could rise and then fall back at a constant VOUT (as late as
# 653 us).
T_FLAGS_MAX = 1e-3
FLAG_LEVEL = 0.9 * V_HOLD
T_SETTLE = 20e-6        # after both flags are high, before the ramp
T_RAMP_MIN = 150e-6     # earliest ramp start
T_GRID = 10e-6          # ramp start rounded up to this
STEP_HOLD = 2e-6
STEP_RAMP = 0.5e-6

TRIM_TEMP = 27.0
TRIM_VPU = 1.8

# probed nets of the detector (spice/detector.sp, spice/comp.sp)
PROBES = {
    "RDY": "v(xdut.rdy)",
    "NE": "v(xdut.xcomp.ne)",
    "EN": "v(xdut.xcomp.en)",
    "D": "v(xdut.xcomp.d)",
    "HYS": "v(xdut.hys)",
}

# the reference's unit: drain current of iref's diode M1 (NB), averaged over the last UNIT_WINDOW
# before the top of the ramp (VOUT 1.2 V). At the end of the 0.80 V hold it is still settling
# from the start-up's overshoot (the loop's time constant is about 60 us).
UNIT_PROBE = "@m.xdut.xiref.xm1.msky130_fd_pr__nfet_01v8_lvt[id]"
UNIT_VECTOR = f"i({UNIT_PROBE})"        # its name in the raw file
UNIT_WINDOW = 10e-6


class StartError(SimulationError):
    """RDY or EN did not come up and stay up during the hold."""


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


def _flag_rise(t: np.ndarray, x: np.ndarray, name: str, level: float) -> float:
    high = x >= level
    if not high[-1]:
        ever = np.nonzero(high)[0]
        if ever.size:
            last = float(t[ever[-1]]) * 1e6
            raise StartError(f"{name} fell again after {last:.0f} us and is {x[-1]:.3f} V "
                             f"at {t[-1] * 1e6:.0f} us")
        raise StartError(f"{name} never reached {level:.3f} V ({x[-1]:.3f} V at "
                         f"{t[-1] * 1e6:.0f} us)")
    low = np.nonzero(~high)[0]
    if low.size == 0:
        # every run starts from 0 V (uic): a flag high from the first point is no rising edge
        raise StartError(f"{name} is high from the first point: no rising edge")
    i = int(low[-1])
    frac = (level - x[i]) / (x[i + 1] - x[i])
    return float(t[i] + frac * (t[i + 1] - t[i]))


def flags_high_from(t, rdy, en, level: float = FLAG_LEVEL) -> float:
    """Time from which RDY and EN both stay at or above `level` to the end of the waveform.

    That is the later of the two flags' last rising crossings. A flag low at the end, or high
    from the first point on, is a StartError.
    """
    t = np.asarray(t, dtype=float)
    rdy = np.asarray(rdy, dtype=float)
    en = np.asarray(en, dtype=float)
    if t.ndim != 1 or t.size < 2 or rdy.shape != t.shape or en.shape != t.shape:
        raise StartError("time, RDY and EN must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(rdy)) and np.all(np.isfinite(en))):
        raise StartError("flag waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise StartError("time is not strictly increasing")
    times, faults = [], []
    for name, x in (("RDY", rdy), ("EN", en)):
        try:
            times.append(_flag_rise(t, x, name, level))
        except StartError as exc:
            faults.append(str(exc))
    if faults:
        raise StartError("; ".join(faults))
    return max(times)


def unit_current_na(t, i, t_end: float, window: float = UNIT_WINDOW) -> float:
    """Mean of the drain current `i` (A, into the drain) over [t_end - window, t_end], in nA.

    The window must lie inside the waveform and hold at least two points. A non-finite value or
    a mean below -0.05 nA (current out of an NMOS diode's drain: a swapped probe) is an error.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.size < 2 or i.shape != t.shape:
        raise SimulationError("unit current: time and current must be 1-D arrays of one length")
    if window <= 0 or t_end - window < t[0] or t_end > t[-1]:
        raise SimulationError(f"unit current: window {window:g} s before {t_end:g} s is outside "
                              f"the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t >= t_end - window) & (t <= t_end)
    if inside.sum() < 2 or not np.all(np.isfinite(i[inside])):
        raise SimulationError("unit current: fewer than two finite points in the window")
    grid = np.linspace(t_end - window, t_end, 201)
    mean_na = float(np.mean(np.interp(grid, t, i))) * 1e9
    if mean_na < -0.05:
        raise SimulationError(f"unit current: {mean_na:.3f} nA flows out of the diode's drain")
    return mean_na


def ramp_start(t_flags: float) -> float:
    """Ramp start for flags high at `t_flags`: settled, not before T_RAMP_MIN, on the grid."""
    t = max(T_RAMP_MIN, t_flags + T_SETTLE)
    return math.ceil(t / T_GRID - 1e-9) * T_GRID


def states_at(d: dict[str, np.ndarray], when: float) -> dict[str, float]:
    """VOUT, the probed nets and WAKE at time `when`."""
    t = d["time"]
    names = {"VOUT": "v(vout)", **PROBES, "WAKE": "v(wake)"}
    return {k: trim.value_at(t, d[v], when) for k, v in names.items()}


def format_states(label: str, when: float, s: dict[str, float]) -> str:
    nets = " ".join(f"{k} {v:.3f}" for k, v in s.items() if k != "VOUT")
    return f"{label} ({when * 1e6:.0f} us, VOUT {s['VOUT']:.3f} V): {nets}"


def deck(header: Path, netlist: Path, code: int, pwl: str, t_end: float, step: float,
         raw: Path, title: str) -> str:
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    pins = "\n".join(
        f"RT{n} T{n} {'VOUT' if b else '0'} 10k" for n, b in zip((3, 2, 1, 0), bits))
    saves = " ".join(["v(vout)", "v(wake)", *PROBES.values(), UNIT_PROBE])
    # VOUT rises from 0 V and the transient starts from all nodes at 0 V (uic), which is then the
    # true state: no operating point is solved. Solving one (at VOUT 0.8 V, and even at 0 V) made
    # the res_xhigh_po model's voltage term overflow in Newton iterations at ss and ff
    # ('out of range for ^'), an ngspice error that voids the run.
    return f"""* {title}, code {code:04b}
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
save {saves}
tran {step:.6g} {t_end:.6g} 0 {step:.6g} uic
write {raw} {saves}
.endc
.end
"""


def hold_pwl() -> str:
    return f"0 0 {T_RISE:.6g} {V_HOLD} {T_FLAGS_MAX:.6g} {V_HOLD}"


def ramp_pwl(t_start: float, falling: bool) -> tuple[str, float, float]:
    """The ramp run's PWL, the time at the top of the ramp and the end time."""
    t_up = t_start + (V_HIGH - V_HOLD) / RATE
    pwl = f"0 0 {T_RISE:.6g} {V_HOLD} {t_start:.6g} {V_HOLD} {t_up:.6g} {V_HIGH}"
    t_end = t_up
    if falling:
        t_end = t_up + (V_HIGH - V_LOW) / RATE
        pwl += f" {t_end:.6g} {V_LOW}"
    return pwl, t_up, t_end


class Runner:
    def __init__(self, env: dict[str, str]):
        self.dir = Path(env["SIGNOFF_DIR"])
        self.dir.mkdir(parents=True, exist_ok=True)
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.header_text = Path(env["SIGNOFF_HEADER"]).read_text()
        self.n = 0
        self.core_s = 0.0
        self.starts: dict[tuple[float, float], tuple[float, float]] = {}
        self.states: list[str] = []
        self.unit_na: float | None = None

    def _simulate(self, temp: float, vpu: float, code: int, pwl: str, t_end: float,
                  step: float, title: str) -> dict[str, np.ndarray]:
        self.n += 1
        hdr = self.dir / f"trim_hdr_{self.n}.spice"
        hdr.write_text(header_at(self.header_text, temp, vpu))
        raw = self.dir / f"trim_{self.n}.raw"
        sp = self.dir / f"trim_{self.n}.sp"
        sp.write_text(deck(hdr, self.netlist, code, pwl, t_end, step, raw, title))
        c0 = os.times()
        out = run_deck(sp, cwd=ROOT, timeout_s=600)
        c1 = os.times()
        self.core_s += (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
        (self.dir / f"trim_{self.n}.log").write_text(out)
        d = read_raw(raw)
        if d["time"][-1] < t_end * (1 - 1e-6):
            raise SimulationError(f"run {self.n}: the transient stopped at {d['time'][-1]:.4g} s "
                                  f"of {t_end:.4g} s")
        return d

    def start(self, temp: float, vpu: float) -> tuple[float, float]:
        """(flags high, ramp start) in seconds for this sample at `temp` and `vpu`, from a hold
        run at V_HOLD up to T_FLAGS_MAX; cached, since every run of the sample draws alike."""
        key = (temp, vpu)
        if key not in self.starts:
            d = self._simulate(temp, vpu, trim.CODE_MID, hold_pwl(), T_FLAGS_MAX, STEP_HOLD,
                               f"hold run at {V_HOLD} V")
            t = d["time"]
            try:
                t_flags = flags_high_from(t, d[PROBES["RDY"]], d[PROBES["EN"]])
            except StartError as exc:
                end = format_states("at the end of the hold", t[-1], states_at(d, t[-1]))
                self.states.append(end)
                raise StartError(f"run {self.n} ({temp:g} C): RDY and EN not high within "
                                 f"{T_FLAGS_MAX * 1e6:.0f} us at VOUT {V_HOLD} V, run reached "
                                 f"{t[-1] * 1e6:.0f} us: {exc}; {end}") from exc
            self.starts[key] = (t_flags, ramp_start(t_flags))
        return self.starts[key]

    def trips(self, code: int, temp: float, vpu: float, falling: bool) -> tuple[float, float | None]:
        t_flags, t_start = self.start(temp, vpu)
        pwl, t_up, t_end = ramp_pwl(t_start, falling)
        d = self._simulate(temp, vpu, code, pwl, t_end, STEP_RAMP,
                           f"trim run, {'rising and falling' if falling else 'rising'} ramp")
        t, vout, wake = d["time"], d["v(vout)"], d["v(wake)"]
        at_start = format_states("at the end of the hold", t_start, states_at(d, t_start))
        at_top = format_states("at the top of the ramp", t_up, states_at(d, t_up))
        self.states = [at_start, at_top]
        if UNIT_VECTOR not in d:
            raise SimulationError(f"run {self.n}: no vector {UNIT_VECTOR} in the raw file")
        self.unit_na = unit_current_na(t, d[UNIT_VECTOR], t_up)

        # same draw as the hold run: both flags up by the ramp start
        held = t <= t_start
        try:
            flags_high_from(t[held], d[PROBES["RDY"]][held], d[PROBES["EN"]][held])
        except StartError as exc:
            raise StartError(f"run {self.n}: flags high at {t_flags * 1e6:.0f} us in the hold "
                             f"run but not by the ramp start here: {exc}; {at_start}") from exc

        # defined start: WAKE released before the ramp
        half = 0.5 * vpu
        w_start = trim.value_at(t, wake, t_start)
        if w_start < 0.9 * vpu:
            raise SimulationError(f"run {self.n}: WAKE = {w_start:.3f} V before the ramp, "
                                  f"not released; {at_start}")

        try:
            t_r = trim.crossing(t, wake, half, "falling", after=t_start)
            rise = trim.value_at(t, vout, t_r)
            fall = None
            if falling:
                t_f = trim.crossing(t, wake, half, "rising", after=t_r)
                fall = trim.value_at(t, vout, t_f)
        except trim.TrimError as exc:
            raise trim.TrimError(f"run {self.n}, code {code:04b}: {exc}; {at_start}; "
                                 f"{at_top}") from exc

        for name, v in (("rising", rise), ("falling", fall)):
            if v is not None and v - V_HOLD < HOLD_MARGIN:
                raise SimulationError(f"run {self.n}: {name} trip {v:.4f} V is within "
                                      f"{HOLD_MARGIN * 1e3:.0f} mV of the {V_HOLD} V hold")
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
