"""Parameters of the Verilog-A model (model/rfwake.va) from the blocks' transistor results."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable

import numpy as np

LN2 = math.log(2.0)


# Nothing is filled in from a default except a rectifier parameter that the grid cannot set (a
# power slope from one power, a phase exponent from one phase), and the fit lists those.
class FitError(ValueError):
    """A block result is missing, garbled or cannot give the model's parameters."""


def _finite(name: str, x) -> float:
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite: {value}")
    return value


def _array(name: str, x) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds a value that is not a number") from None
    if a.ndim != 1 or a.size == 0:
        raise FitError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(a)):
        raise FitError(f"{name} holds non-finite values")
    return a


def levenberg_marquardt(residuals, x0, max_iter: int = 500) -> tuple[np.ndarray, float]:
    """Least squares of residuals(x) from x0 (forward-difference Jacobian). Returns the point
    and its sum of squares; a start or an end that is not finite is a FitError."""
    x = np.asarray(x0, dtype=float).copy()
    r = np.asarray(residuals(x), dtype=float)
    cost = float(r @ r)
    if not math.isfinite(cost):
        raise FitError("the fit's start gives non-finite residuals")
    lam = 1e-3
    for _ in range(max_iter):
        jac = np.empty((r.size, x.size))
        for j in range(x.size):
            h = 1e-7 * max(1.0, abs(x[j]))
            step = x.copy()
            step[j] += h
            jac[:, j] = (np.asarray(residuals(step), dtype=float) - r) / h
        a = jac.T @ jac
        grad = jac.T @ r
        while True:
            try:
                dx = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-12), -grad)
            except np.linalg.LinAlgError:
                dx = np.full_like(x, np.nan)
            trial = x + dx
            rt = np.asarray(residuals(trial), dtype=float) if np.all(np.isfinite(dx)) else None
            ct = float(rt @ rt) if rt is not None else math.inf
            if math.isfinite(ct) and ct < cost:
                improvement = cost - ct
                x, r, cost = trial, rt, ct
                lam = max(lam / 3.0, 1e-12)
                break
            lam *= 4.0
            if lam > 1e12:
                # no step lowers the cost: a minimum
                return x, cost
        if improvement <= 1e-14 * max(cost, 1e-30) or np.max(np.abs(dx)) < 1e-12:
            return x, cost
    return x, cost


def best_of_starts(residuals, starts, what: str) -> np.ndarray:
    """levenberg_marquardt from each start; the end of least cost (the first of equal ones).
    Starts that fail are passed over; none that ends is a FitError naming `what`."""
    best = None
    for x0 in starts:
        try:
            x, cost = levenberg_marquardt(residuals, x0)
        except FitError:
            continue
        if best is None or cost < best[1]:
            best = (x, cost)
    if best is None:
        raise FitError(f"{what} found no finite start")
    return best[0]


# ---- rectifier ----------------------------------------------------------------------------------

RECT_DEFAULTS = {"isc_slope": 0.0, "isc_curv": 0.0, "voc_slope": 0.0, "voc_curv": 0.0,
                 "phase_exp": 1.0}
RECT_FREE_ORDER = ("ln_isc", "isc_slope", "isc_curv", "voc", "voc_slope", "voc_curv", "m",
                   "phase_exp")
# a phase this close to pi counts as pi; closer to 0 or 2 pi than MIN_SIN2 the ports are in
# common mode and the point says nothing about the differential drive
PHASE_PI_TOL = 1e-6
MIN_SIN2 = 0.01


@dataclass(frozen=True)
class RectPoint:
    p_dbm: float          # dBm, total available power of both ports
    phase: float          # rad, port B minus port A
    v: float              # V, forced VOUT
    i: float              # A, settled output current into VOUT


def rect_points(rows: Iterable) -> list[RectPoint]:
    """Checked points from (p_dbm, phase, v, i) rows. A garbled row, a non-finite value, a
    negative VOUT, a common-mode phase or one point measured twice fails."""
    out, seen = [], set()
    for row in rows:
        try:
            p, ph, v, i = row
        except (TypeError, ValueError):
            raise FitError(f"not a (power, phase, VOUT, current) row: {row!r}") from None
        pt = RectPoint(_finite("power", p), _finite("phase", ph), _finite("VOUT", v),
                       _finite("current", i))
        if pt.v < 0.0:
            raise FitError(f"VOUT {pt.v} V is negative")
        if math.sin(pt.phase / 2.0) ** 2 < MIN_SIN2:
            raise FitError(f"phase {pt.phase:.4f} rad drives the ports in common mode")
        key = (pt.p_dbm, round(pt.phase, 9), pt.v)
        if key in seen:
            raise FitError(f"point {key} is given twice")
        seen.add(key)
        out.append(pt)
    if not out:
        raise FitError("no rectifier points")
    return out


def _at_pi(phase: float) -> bool:
    return abs(math.remainder(phase - math.pi, 2.0 * math.pi)) < PHASE_PI_TOL


def rect_current(params: dict, p_dbm, phase, v) -> np.ndarray:
    """The rfwake_rect equations (rfwake.va), on arrays."""
    p_dbm, phase, v = (np.asarray(x, dtype=float) for x in (p_dbm, phase, v))
    sin2 = np.maximum(np.sin(phase / 2.0) ** 2, 1e-9)
    drive = p_dbm + params["phase_exp"] * 10.0 * np.log10(sin2) - params["p_ref"]
    x = np.clip(drive, params["p_lo"] - params["p_ref"], params["p_hi"] - params["p_ref"])
    beyond = drive - x
    isc = np.exp(params["ln_isc"] + params["isc_slope"] * x + params["isc_curv"] * x * x
                 + (params["isc_slope"] + 2.0 * params["isc_curv"] * x) * beyond)
    voc = np.maximum(params["voc"] + params["voc_slope"] * x + params["voc_curv"] * x * x
                     + (params["voc_slope"] + 2.0 * params["voc_curv"] * x) * beyond, 0.01)
    return isc * (1.0 - (np.maximum(v, 0.0) / voc) ** params["m"])


@dataclass(frozen=True)
class RectFit:
    params: dict              # rfwake_rect's parameters
    points: tuple             # RectPoint, as given
    residuals: tuple          # A, model minus measured, in the points' order
    scales: tuple             # A, the largest current of each point's (power, phase) series
    held: tuple               # parameters that the points could not set, at RECT_DEFAULTS

    @property
    def worst_pct(self) -> float:
        """Largest residual, in % of its own series' largest current."""
        return worst_of(abs(r) / s * 100.0 for r, s in zip(self.residuals, self.scales))


def worst_of(values: Iterable[float]) -> float:
    """The largest of the values; none, or one that is not finite, fails."""
    out = None
    for x in values:
        x = _finite("value", x)
        out = x if out is None or x > out else out
    if out is None:
        raise FitError("no values to take the worst of")
    return out


def fit_rect(rows: Iterable, p_ref: float = -10.0) -> RectFit:
    """rfwake_rect's parameters from forced points of the RF path.

    ln(isc) and voc are quadratic in the drive's dB: their slopes need two powers at phase pi
    and their curvatures three; phase_exp needs a phase other than pi. What the points cannot
    set is held at RECT_DEFAULTS and named in `held`. Each residual is weighed by the largest
    current of its own series, so a -15 dBm series counts as much as a -10 dBm one.
    """
    points = rect_points(rows)
    powers = sorted({p.p_dbm for p in points if _at_pi(p.phase)})
    free = ["ln_isc", "voc", "m"]
    if len(powers) >= 2:
        free += ["isc_slope", "voc_slope"]
    if len(powers) >= 3:
        free += ["isc_curv", "voc_curv"]
    if any(not _at_pi(p.phase) for p in points):
        if not powers:
            raise FitError("a phase other than pi needs points at pi to compare with")
        free.append("phase_exp")
    free = [name for name in RECT_FREE_ORDER if name in free]
    held = tuple(name for name in RECT_DEFAULTS if name not in free)
    if len(points) < len(free) + 1:
        raise FitError(f"{len(points)} points cannot set {len(free)} parameters "
                       f"({', '.join(free)}) with one to spare")
    if len({p.v for p in points}) < 3:
        raise FitError("the points need at least three VOUT levels")

    series: dict = {}
    for p in points:
        key = (p.p_dbm, round(p.phase, 9))
        series[key] = max(series.get(key, 0.0), abs(p.i))
    scales = np.array([series[(p.p_dbm, round(p.phase, 9))] for p in points])
    if np.any(scales <= 0.0):
        raise FitError("a series carries no current")
    span = powers if powers else sorted({p.p_dbm for p in points})
    base = {"p_ref": p_ref, "p_lo": span[0], "p_hi": span[-1], **RECT_DEFAULTS}
    pd = np.array([p.p_dbm for p in points])
    ph = np.array([p.phase for p in points])
    vv = np.array([p.v for p in points])
    ii = np.array([p.i for p in points])

    # log-scaled where a parameter must stay positive
    def unpack(x) -> dict:
        out = dict(base)
        for name, value in zip(free, x):
            if name in ("m", "phase_exp"):
                out[name] = math.exp(min(value, 5.0))
            else:
                out[name] = float(value)
        return out

    def residuals(x):
        return (rect_current(unpack(x), pd, ph, vv) - ii) / scales

    near_ref = min(points, key=lambda p: (abs(p.p_dbm - p_ref), -abs(p.i)))
    i_ref = max(abs(p.i) for p in points if p.p_dbm == near_ref.p_dbm)
    v_top = max(p.v for p in points if p.p_dbm == near_ref.p_dbm)
    starts = []
    for voc_start in (1.1, 1.3, 1.7):
        start = {"ln_isc": math.log(1.2 * i_ref), "voc": voc_start * v_top, "m": math.log(2.0),
                 "phase_exp": 0.0, "isc_slope": 0.0, "isc_curv": 0.0, "voc_slope": 0.0,
                 "voc_curv": 0.0}
        starts.append([start[n] for n in free])
    params = unpack(best_of_starts(residuals, starts, "the rectifier fit"))
    voc_span = [float(np.max(rect_voc(params, p))) for p in span]
    if not (0.2 <= params["m"] <= 10.0) or min(voc_span) <= 0.0:
        raise FitError(f"the rectifier fit ended outside its form (m {params['m']:.3g}, "
                       f"voc {voc_span})")
    res = rect_current(params, pd, ph, vv) - ii
    return RectFit(params=params, points=tuple(points), residuals=tuple(float(r) for r in res),
                   scales=tuple(float(s) for s in scales), held=held)


def rect_voc(params: dict, p_dbm: float) -> float:
    """Open-circuit VOUT at phase pi and a power."""
    x = min(max(p_dbm, params["p_lo"]), params["p_hi"]) - params["p_ref"]
    beyond = p_dbm - params["p_ref"] - x
    return (params["voc"] + params["voc_slope"] * x + params["voc_curv"] * x * x
            + (params["voc_slope"] + 2.0 * params["voc_curv"] * x) * beyond)


# ---- limiter ------------------------------------------------------------------------------------

MIRROR_GAIN = 7.0          # XM3's copies of XM1 (spice/limiter.sp)
G_MIN = 0.002              # V, least gate level of the exponent fit
G_SHARE = 0.5              # the exponent fit stops where G reaches this share of VOUT
I_MIN = 1e-9               # A, least current of the clamp fit
I_MAX = 5e-3               # A, and its largest


def limiter_gate_dc(params: dict, v) -> np.ndarray:
    """DC gate level of rfwake_limiter, exp(s0 + s1 x + s2 x^2) with its tangents outside."""
    v = np.asarray(v, dtype=float)
    x = np.clip(v, params["v_lo"], params["v_hi"]) - params["v0"]
    beyond = v - params["v0"] - x
    return np.exp(params["s0"] + params["s1"] * x + params["s2"] * x * x
                  + (params["s1"] + 2.0 * params["s2"] * x) * beyond)


def limiter_clamp(params: dict, g) -> np.ndarray:
    drive = (np.asarray(g, dtype=float) - params["vt"]) / (2.0 * params["n"] * params["ut"])
    soft = np.where(drive > 30.0, drive, np.log1p(np.exp(np.minimum(drive, 30.0))))
    return params["ic0"] * soft * soft


def limiter_current(params: dict, v) -> np.ndarray:
    """The DC current that rfwake_limiter draws at VOUT v."""
    g = limiter_gate_dc(params, v)
    return (1.0 + 1.0 / params["gain"]) * g / params["rg"] + limiter_clamp(params, g)


def gate_step(t, g, t_edge0: float, t_edge1: float, dv: float) -> tuple[float, float]:
    """(share, tau) of the gate node's answer to a VOUT step of dv from t_edge0 to t_edge1:
    the jump of G over dv, and the time constant of its return, fitted as a line through
    ln(G - G_end) where the excess lies between 80% and 10% of the jump. G must rise with the
    step and fall back, else the step is garbled."""
    t, g = _array("time", t), _array("gate voltage", g)
    if t.shape != g.shape or np.any(np.diff(t) <= 0):
        raise FitError("time and gate voltage must be of one length, time increasing")
    dv = _finite("step", dv)
    if not (t[0] < t_edge0 < t_edge1 < t[-1]) or dv <= 0.0:
        raise FitError("the step must lie inside the waveform and rise")
    g_before = float(np.interp(t_edge0, t, g))
    g_after = float(np.interp(t_edge1, t, g))
    g_end = float(g[-1])
    jump = g_after - g_before
    share = jump / dv
    if not (0.0 < share <= 1.05):
        raise FitError(f"the gate follows the step by {share:.3f} of it, not between 0 and 1")
    excess0 = g_after - g_end
    if excess0 <= 0.0:
        raise FitError("the gate does not fall back after the step")
    after = t > t_edge1
    excess = g[after] - g_end
    window = (excess <= 0.8 * excess0) & (excess >= 0.1 * excess0)
    tw = t[after][window]
    if tw.size < 5:
        raise FitError("the gate's return holds too few points to fit its time constant")
    slope = np.polyfit(tw, np.log(excess[window]), 1)[0]
    if not slope < 0.0:
        raise FitError("the gate's return does not decay")
    return share, -1.0 / slope


@dataclass(frozen=True)
class LimiterFit:
    params: dict              # rfwake_limiter's parameters
    rms_ln_i: float           # rms of ln(model / measured current) over the clamp fit
    worst_ln_i: float         # its largest
    points: int


def fit_limiter(v, i, g, share: float, tau: float, ut: float,
                gain: float = MIRROR_GAIN) -> LimiterFit:
    """rfwake_limiter's parameters from the limiter's DC sweep (VOUT, current drawn, gate G)
    and its gate step (gate_step). ut is kT/q at the corner's temperature."""
    v, i, g = _array("VOUT", v), _array("current", i), _array("gate voltage", g)
    if not (v.shape == i.shape == g.shape) or np.any(np.diff(v) <= 0):
        raise FitError("VOUT, current and gate voltage must be of one length, VOUT increasing")
    share, tau, ut = _finite("share", share), _finite("tau", tau), _finite("ut", ut)
    if not (0.0 < share <= 1.05 and tau > 0.0 and ut > 0.0):
        raise FitError(f"bad gate step (share {share}, tau {tau}) or ut {ut}")

    # gate exponent
    sel = (g >= G_MIN) & (g <= G_SHARE * v) & (i <= I_MAX)
    if sel.sum() < 5:
        raise FitError(f"only {int(sel.sum())} sweep points with G between {G_MIN} V and "
                       f"{G_SHARE} VOUT")
    vs = v[sel]
    v0 = float(0.5 * (vs[0] + vs[-1]))
    s2, s1, s0 = np.polyfit(vs - v0, np.log(g[sel]), 2)
    params = {"gain": gain, "v0": v0, "v_lo": float(vs[0]), "v_hi": float(vs[-1]),
              "s0": float(s0), "s1": float(s1), "s2": float(s2), "ut": ut}
    if not s1 > 0.0:
        raise FitError("the gate level does not rise with VOUT")

    # sense resistance and clamp
    use = (i >= I_MIN) & (i <= I_MAX)
    if use.sum() < 6:
        raise FitError(f"only {int(use.sum())} sweep points between {I_MIN} and {I_MAX} A")
    vu, iu = v[use], i[use]
    g_model = limiter_gate_dc(params, vu)
    low = (g[use] >= 0.005) & (g[use] <= 0.05)
    rg_start = float(np.median((1.0 + 1.0 / gain) * g[use][low] / iu[low])) if low.any() else 5e6

    def unpack(x) -> dict:
        return {**params, "rg": math.exp(x[0]), "ic0": math.exp(x[1]), "vt": x[2],
                "n": math.exp(x[3])}

    def residuals(x):
        q = unpack(x)
        model = (1.0 + 1.0 / gain) * g_model / q["rg"] + limiter_clamp(q, g_model)
        return np.log(model) - np.log(iu)

    starts = [[math.log(rg_start), math.log(1e-5), vt, math.log(1.4)] for vt in (0.4, 0.6, 0.8)]
    best = best_of_starts(residuals, starts, "the clamp fit")
    params = unpack(best)
    if not (0.5 < params["n"] < 5.0):
        raise FitError(f"the clamp fit ended outside its form (n {params['n']:.3g})")
    params["cf"] = share * tau / params["rg"]
    params["cg"] = max(1.0 - share, 0.0) * tau / params["rg"]
    res = residuals(best)
    return LimiterFit(params=params, rms_ln_i=float(np.sqrt(np.mean(res * res))),
                      worst_ln_i=worst_of(np.abs(res)), points=int(use.sum()))


# ---- detector -----------------------------------------------------------------------------------

def ready_tau(params: dict, v) -> np.ndarray:
    """rfwake_detector's start time constant at VOUT v: tau_lo at v_tau_lo and below, tau_hi at
    v_tau_hi and above, geometric between."""
    level = np.clip(np.asarray(v, dtype=float), params["v_tau_lo"], params["v_tau_hi"])
    share = (level - params["v_tau_lo"]) / (params["v_tau_hi"] - params["v_tau_lo"])
    return params["tau_lo"] * (params["tau_hi"] / params["tau_lo"]) ** share


def start_integral(params: dict, t, v, t_on: float, t_end: float) -> float:
    """Integral of dt / tau(VOUT(t)) from t_on to t_end: the model's ready state is
    1 - exp(-integral) there, so RDY (0.5) comes where it reaches ln 2."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t > t_on) & (t < t_end)
    tg = np.concatenate([[t_on], t[inside], [t_end]])
    rate = 1.0 / ready_tau(params, np.interp(tg, t, v))
    return float(np.sum(np.diff(tg) * 0.5 * (rate[1:] + rate[:-1])))


@dataclass(frozen=True)
class StartRun:
    t: np.ndarray             # s
    v: np.ndarray             # V, VOUT from 0
    t_rdy: float              # s, RDY for good


@dataclass(frozen=True)
class DetectorRun:
    vref: float               # V, at the comparator
    trip_rise: float          # V, VOUT, trimmed code at the corner
    trip_fall: float          # V
    supply: tuple             # (VOUT, current drawn) of holds after the start, A
    v_ready: float            # V, VOUT at RDY on the slow ramp
    hold: StartRun            # VOUT ramped to v_tau_lo and held there
    fast: StartRun            # VOUT ramped fast to v_tau_hi and held there
    t_trip: float             # s, VOUT through trip_rise on the fast ramp
    t_wake: float             # s, WAKE through half the pull-up on the fast ramp
    vpu: float                # V, pull-up supply
    r_pullup: float           # ohm
    v_wake_low: float         # V, WAKE held low after the trip
    v_tau_lo: float = 0.8     # V, level of the hold run
    v_tau_hi: float = 1.2     # V, top of the fast run


def _start_on(run: StartRun, v_ready: float) -> tuple[np.ndarray, np.ndarray, float, float]:
    t, v = _array("start time", run.t), _array("start VOUT", run.v)
    if t.shape != v.shape or np.any(np.diff(t) <= 0):
        raise FitError("a start run's time and VOUT must be of one length, time increasing")
    above = np.nonzero(v >= v_ready)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError(f"a start run never rises through v_ready ({v_ready:.3f} V)")
    k = int(above[0])
    t_on = float(t[k - 1] + (t[k] - t[k - 1]) * (v_ready - v[k - 1]) / (v[k] - v[k - 1]))
    t_rdy = _finite("t_rdy", run.t_rdy)
    if not (t_on < t_rdy <= t[-1]):
        raise FitError(f"RDY at {t_rdy:.4g} s is not after VOUT reaches v_ready "
                       f"({t_on:.4g} s) inside the run")
    return t, v, t_on, t_rdy


def _solve_tau(params: dict, key: str, run: tuple) -> float:
    """The value of params[key] that puts the run's RDY where it was measured (bisection on a
    log scale from 10 ns to 10 ms; the integral falls as the time constant grows)."""
    t, v, t_on, t_rdy = run
    lo, hi = math.log(1e-8), math.log(1e-2)

    def excess(x):
        return start_integral({**params, key: math.exp(x)}, t, v, t_on, t_rdy) - LN2

    if not (excess(lo) > 0.0 > excess(hi)):
        raise FitError(f"no {key} between 10 ns and 10 ms puts RDY at {t_rdy:.4g} s")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if excess(mid) > 0.0:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def fit_detector(run: DetectorRun) -> dict:
    """rfwake_detector's parameters.

    The divider's ratios put VTAP at VREF at the two trips. The supply is a line through the
    holds (i_q + VOUT / r_div). The reference's state starts where VOUT passes v_ready, and its
    time constants put RDY where it came in the hold run (tau_lo) and the fast run (tau_hi).
    WAKE follows the later of RDY and the trip on the fast run after tau_comp ln 2.
    """
    vref = _finite("VREF", run.vref)
    rise, fall = _finite("rising trip", run.trip_rise), _finite("falling trip", run.trip_fall)
    if not (0.0 < fall < rise) or not (0.0 < vref < fall):
        raise FitError(f"trips {rise} V rising, {fall} V falling do not make a hysteresis "
                       f"above VREF {vref} V")
    try:
        pts = [(_finite("supply VOUT", a), _finite("supply current", b)) for a, b in run.supply]
    except (TypeError, ValueError):
        raise FitError(f"garbled supply holds: {run.supply!r}") from None
    if len(pts) < 3 or len({a for a, _ in pts}) != len(pts):
        raise FitError("the supply needs three holds or more at distinct VOUT")
    slope, i_q = np.polyfit([a for a, _ in pts], [b for _, b in pts], 1)
    if not (slope > 0.0 and i_q >= 0.0):
        raise FitError(f"the supply line ({i_q:.3g} A + VOUT x {slope:.3g} A/V) is not a "
                       "divider beside a quiescent current")

    v_ready = _finite("v_ready", run.v_ready)
    v_lo, v_hi = _finite("v_tau_lo", run.v_tau_lo), _finite("v_tau_hi", run.v_tau_hi)
    if not (0.0 < v_ready < v_lo < v_hi):
        raise FitError(f"v_ready {v_ready} V must lie below the hold level {v_lo} V, and that "
                       f"below the fast run's top {v_hi} V")
    hold, fast = _start_on(run.hold, v_ready), _start_on(run.fast, v_ready)
    params = {"v_tau_lo": v_lo, "v_tau_hi": v_hi, "tau_lo": 1e-5, "tau_hi": 1e-5}
    for _ in range(20):
        before = (params["tau_lo"], params["tau_hi"])
        params["tau_lo"] = _solve_tau(params, "tau_lo", hold)
        params["tau_hi"] = _solve_tau(params, "tau_hi", fast)
        if all(abs(a / b - 1.0) < 1e-9 for a, b in zip(before, (params["tau_lo"],
                                                                params["tau_hi"]))):
            break
    else:
        raise FitError("the start time constants do not settle between the two runs")

    t_rdy, t_trip, t_wake = fast[3], _finite("t_trip", run.t_trip), _finite("t_wake", run.t_wake)
    delay = t_wake - max(t_rdy, t_trip)
    if not delay > 0.0:
        raise FitError(f"WAKE at {t_wake:.4g} s comes before RDY ({t_rdy:.4g} s) or the trip "
                       f"({t_trip:.4g} s)")

    vpu, rpu, vol = (_finite(n, x) for n, x in (("VPU", run.vpu), ("pull-up", run.r_pullup),
                                                ("WAKE low level", run.v_wake_low)))
    if not (0.0 < vol < 0.5 * vpu and rpu > 0.0):
        raise FitError(f"WAKE low level {vol} V is not a pull-down against {vpu} V")
    return {"ratio_rise": vref / rise, "ratio_fall": vref / fall, "r_div": 1.0 / float(slope),
            "i_q": float(i_q), "v_ready": v_ready, **params, "tau_comp": delay / LN2,
            "r_on": rpu * vol / (vpu - vol)}


# ---- cards --------------------------------------------------------------------------------------

def model_card(name: str, module: str, params: dict) -> str:
    """A .model line of one module of rfwake.va; a parameter that is not finite fails."""
    fields = []
    for key in sorted(params):
        fields.append(f"{key}={_finite(key, params[key]):.9g}")
    return f".model {name} {module} " + " ".join(fields)
