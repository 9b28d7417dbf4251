"""Fit of the Verilog-A model's parameters (rfwake.modelfit) and the model bench's readings."""
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rfwake import modelfit as fit
from rfwake.ngspice import parse_measures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402  (benches/model.py)

with open(CASES / "model_fit_known.toml", "rb") as fh:
    KNOWN = tomllib.load(fh)


def known_rows():
    rows = []
    for s in KNOWN["rect_grid"]:
        phase = s["phase_pi"] * math.pi
        for v in s["vout"]:
            i = float(fit.rect_current(KNOWN["rect"], s["p_dbm"], phase, v))
            rows.append((s["p_dbm"], phase, v, i))
    return rows


# ---- rectifier ----------------------------------------------------------------------------------

def test_rect_recovers_known_parameters():
    f = fit.fit_rect(known_rows())
    for key, value in KNOWN["rect"].items():
        assert f.params[key] == pytest.approx(value, rel=0.01, abs=1e-4), key
    assert f.held == ()
    assert f.worst_pct < 0.01


def test_rect_order_of_points_does_not_matter():
    rows = known_rows()
    a, b = fit.fit_rect(rows), fit.fit_rect(rows[::-1])
    for key in KNOWN["rect"]:
        assert a.params[key] == pytest.approx(b.params[key], rel=1e-4, abs=1e-6), key


def test_rect_one_power_holds_the_slopes():
    rows = [r for r in known_rows() if r[0] == -10.0 and r[1] == math.pi]
    rows += [(-10.0, math.pi, 0.9, float(fit.rect_current(KNOWN["rect"], -10.0, math.pi, 0.9)))]
    f = fit.fit_rect(rows)
    assert set(f.held) == {"isc_slope", "isc_curv", "voc_slope", "voc_curv", "phase_exp"}
    assert f.params["isc_slope"] == 0.0 and f.params["phase_exp"] == 1.0
    # at its own power the curve is still the known one
    assert f.params["voc"] == pytest.approx(KNOWN["rect"]["voc"], rel=0.01)
    assert f.params["m"] == pytest.approx(KNOWN["rect"]["m"], rel=0.01)


def test_rect_current_known_answer():
    # -10 dBm, phase pi: isc = exp(ln_isc), voc = voc; at VOUT = voc / 2, I = isc (1 - 0.5^m)
    p = dict(KNOWN["rect"])
    i = float(fit.rect_current(p, -10.0, math.pi, p["voc"] / 2))
    assert i == pytest.approx(math.exp(p["ln_isc"]) * (1 - 0.5 ** p["m"]), rel=1e-12)
    # a lower phase is a lower drive: less current; phase 2 pi - x is phase x
    lower = float(fit.rect_current(p, -10.0, 0.75 * math.pi, 1.0))
    assert lower < float(fit.rect_current(p, -10.0, math.pi, 1.0))
    assert lower == pytest.approx(float(fit.rect_current(p, -10.0, 1.25 * math.pi, 1.0)))


@pytest.mark.parametrize("rows", [
    [],
    [(-10.0, math.pi, 0.4, 50e-6), (-10.0, math.pi, 1.4, 34e-6), (-10.0, math.pi, 1.7, 24e-6)],
    [(-10.0, math.pi, 0.4, 50e-6), (-10.0, math.pi, 1.4), (-10.0, math.pi, 1.7, 24e-6),
     (-10.0, math.pi, 1.5, 29e-6)],
    [(-10.0, math.pi, 0.4, 50e-6), (-10.0, math.pi, 1.4, float("nan")),
     (-10.0, math.pi, 1.7, 24e-6), (-10.0, math.pi, 1.5, 29e-6)],
    [(-10.0, math.pi, 0.4, 50e-6), (-10.0, math.pi, "1.4 V", 34e-6),
     (-10.0, math.pi, 1.7, 24e-6), (-10.0, math.pi, 1.5, 29e-6)],
    [(-10.0, math.pi, 0.4, 50e-6), (-10.0, math.pi, 0.4, 51e-6),
     (-10.0, math.pi, 1.7, 24e-6), (-10.0, math.pi, 1.5, 29e-6)],
    [(-10.0, 0.0, 0.4, 50e-6), (-10.0, 0.0, 1.4, 34e-6),
     (-10.0, 0.0, 1.7, 24e-6), (-10.0, 0.0, 1.5, 29e-6)],
])
def test_rect_missing_or_garbled_points_fail(rows):
    with pytest.raises(fit.FitError):
        fit.fit_rect(rows)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_in_any_order(values):
    assert fit.worst_of(values) == 3.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(fit.FitError):
        fit.worst_of([])
    with pytest.raises(fit.FitError):
        fit.worst_of([1.0, float("nan")])


# ---- limiter ------------------------------------------------------------------------------------

def known_limiter_sweep():
    p = KNOWN["limiter"]
    v = np.round(np.arange(0.90, 1.70 + 1e-9, 0.005), 6)
    return v, fit.limiter_current(p, v), fit.limiter_gate_dc(p, v)


def test_limiter_recovers_known_parameters():
    p = KNOWN["limiter"]
    v, i, g = known_limiter_sweep()
    tau = 19e-6
    f = fit.fit_limiter(v, i, g, share=0.97, tau=tau, ut=p["ut"])
    for key in ("rg", "ic0", "vt", "n"):
        assert f.params[key] == pytest.approx(p[key], rel=0.01), key
    assert f.params["cf"] == pytest.approx(0.97 * tau / p["rg"], rel=0.01)
    assert f.params["cg"] == pytest.approx(0.03 * tau / p["rg"], rel=0.01)
    vv = np.array([1.2, 1.5, 1.65])
    assert fit.limiter_current(f.params, vv) == pytest.approx(fit.limiter_current(p, vv), rel=0.01)
    assert f.worst_ln_i < 0.01


def test_limiter_clamp_known_answer():
    # at G = vt the clamp draws ic0 ln^2 2, and far above it ic0 x^2
    p = dict(KNOWN["limiter"])
    assert float(fit.limiter_clamp(p, p["vt"])) == pytest.approx(p["ic0"] * math.log(2) ** 2)
    g = p["vt"] + 40 * 2 * p["n"] * p["ut"]
    assert float(fit.limiter_clamp(p, g)) == pytest.approx(p["ic0"] * 1600, rel=1e-9)


def test_gate_step_known_answer():
    t = np.linspace(0.0, 200e-6, 20001)
    t0, t1, dv, share, tau, g_end = 50e-6, 50.2e-6, 0.2, 0.9, 20e-6, 0.045
    g = np.where(t < t0, 0.005, 0.005 + share * dv * (t - t0) / (t1 - t0))
    after = t >= t1
    g[after] = g_end + (0.005 + share * dv - g_end) * np.exp(-(t[after] - t1) / tau)
    s, tc = fit.gate_step(t, g, t0, t1, dv)
    assert s == pytest.approx(share, rel=1e-3)
    assert tc == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("case", ["short", "nan", "falling_v", "no_gate"])
def test_limiter_garbled_sweep_fails(case):
    v, i, g = known_limiter_sweep()
    if case == "short":
        v, i, g = v[:4], i[:4], g[:4]
    elif case == "nan":
        i = i.copy()
        i[10] = np.nan
    elif case == "falling_v":
        v = v[::-1].copy()
    else:
        g = np.zeros_like(g)
    with pytest.raises(fit.FitError):
        fit.fit_limiter(v, i, g, share=0.97, tau=19e-6, ut=0.0259)


def test_gate_step_that_does_not_return_fails():
    t = np.linspace(0.0, 100e-6, 1001)
    g = np.where(t < 50e-6, 0.0, 0.2)
    with pytest.raises(fit.FitError):
        fit.gate_step(t, g, 50e-6, 50.1e-6, 0.2)


# ---- detector -----------------------------------------------------------------------------------

def start_runs():
    # hold: 0 to 0.8 V in 20 us; fast: 0 to 1.2 V at 0.15 V/us. With v_ready 0.62 V, tau_lo 20 us
    # and tau_hi 10 us, RDY comes at 15.5 + 20 ln 2 = 29.363 us in the hold run. In the fast run
    # the integral of dt / tau is 1.2 / 20 from 4.133 to 5.333 us, (2.667 / 20) / ln 2 = 0.19236
    # on the ramp from 0.8 to 1.2 V, and the rest of ln 2 at 10 us: RDY at 12.408 us.
    t = np.linspace(0.0, 300e-6, 30001)
    hold = np.minimum(t / 20e-6, 1.0) * 0.8
    fast = np.minimum(t * 0.15e6, 1.2)
    return (fit.StartRun(t=t, v=hold, t_rdy=15.5e-6 + 20e-6 * math.log(2)),
            fit.StartRun(t=t, v=fast, t_rdy=8e-6 + (math.log(2) - 0.06 - 0.13333333 / math.log(2))
                         * 10e-6))


def detector_run(**change):
    hold, fast = start_runs()
    base = dict(vref=0.6, trip_rise=1.0, trip_fall=0.92,
                supply=((1.2, 0.2e-6), (1.4, 0.2125e-6), (1.6, 0.225e-6)),
                v_ready=0.62, hold=hold, fast=fast, t_trip=6.7e-6, t_wake=fast.t_rdy + 0.2e-6,
                vpu=1.8, r_pullup=47e3, v_wake_low=0.018)
    base.update(change)
    return fit.DetectorRun(**base)


def test_detector_known_answer():
    p = fit.fit_detector(detector_run())
    assert p["ratio_rise"] == pytest.approx(0.6)
    assert p["ratio_fall"] == pytest.approx(0.6 / 0.92)
    # 12.5 nA per 0.2 V: 16 Mohm, and 125 nA beside it
    assert p["r_div"] == pytest.approx(16e6, rel=1e-9)
    assert p["i_q"] == pytest.approx(125e-9, rel=1e-9)
    assert p["tau_lo"] == pytest.approx(20e-6, rel=0.002)
    assert p["tau_hi"] == pytest.approx(10e-6, rel=0.002)
    assert p["tau_comp"] == pytest.approx(0.2e-6 / math.log(2), rel=1e-6)
    assert p["r_on"] == pytest.approx(47e3 * 0.018 / (1.8 - 0.018), rel=1e-9)


def test_ready_tau_known_answer():
    p = {"v_tau_lo": 0.8, "v_tau_hi": 1.2, "tau_lo": 20e-6, "tau_hi": 10e-6}
    assert fit.ready_tau(p, [0.5, 0.8, 1.0, 1.2, 1.8]) == pytest.approx(
        [20e-6, 20e-6, 20e-6 / math.sqrt(2), 10e-6, 10e-6])


@pytest.mark.parametrize("t_trip", [6.7e-6, 14e-6])
def test_detector_wake_follows_the_later_of_rdy_and_trip(t_trip):
    fast = start_runs()[1]
    p = fit.fit_detector(detector_run(t_trip=t_trip, t_wake=max(t_trip, fast.t_rdy) + 0.2e-6))
    assert p["tau_comp"] == pytest.approx(0.2e-6 / math.log(2), rel=1e-6)


def _late(run, t_rdy):
    return fit.StartRun(t=run.t, v=run.v, t_rdy=t_rdy)


@pytest.mark.parametrize("change", [
    {"trip_fall": 1.05},
    {"trip_rise": float("nan")},
    {"supply": ((1.2, 0.2e-6), (1.4, 0.21e-6))},
    {"supply": ((1.2, 0.2e-6), (1.4,), (1.6, 0.22e-6))},
    {"supply": ((1.2, 0.3e-6), (1.4, 0.2e-6), (1.6, 0.1e-6))},
    {"fast": _late(start_runs()[1], 3e-6)},
    {"hold": _late(start_runs()[0], 400e-6)},
    {"v_ready": 0.9},
    {"t_wake": 10e-6},
    {"v_wake_low": 1.7},
])
def test_detector_garbled_run_fails(change):
    with pytest.raises(fit.FitError):
        fit.fit_detector(detector_run(**change))


def test_detector_start_that_never_reaches_v_ready_fails():
    hold, fast = start_runs()
    low = fit.StartRun(t=hold.t, v=hold.v * 0.5, t_rdy=hold.t_rdy)
    with pytest.raises(fit.FitError):
        fit.fit_detector(detector_run(hold=low))


def test_model_card():
    assert fit.model_card("m", "rfwake_rect", {"voc": 2.0, "m": 2.5}) == \
        ".model m rfwake_rect m=2.5 voc=2"
    with pytest.raises(fit.FitError):
        fit.model_card("m", "rfwake_rect", {"voc": float("inf")})


# ---- the bench's readings -----------------------------------------------------------------------

def test_error_pct_known_answer():
    assert bench.error_pct(1.60, 1.65) == pytest.approx(100 * 0.05 / 1.65)
    assert bench.error_pct(1.70, 1.65) == pytest.approx(100 * 0.05 / 1.65)
    with pytest.raises(bench.ModelError):
        bench.error_pct(1.6, 0.0)


def test_settled_vout():
    t = np.linspace(0.0, 400e-6, 4001)
    v = 1.65 - 0.5 * np.exp(-t / 20e-6)
    last, change = bench.settled_vout(t, v, 400e-6)
    assert last == pytest.approx(1.65, abs=1e-6)
    assert change < 1e-6
    slow = 1.65 - 0.5 * np.exp(-t / 200e-6)
    assert bench.settled_vout(t, slow, 400e-6)[1] > bench.MODEL_SETTLE


def test_osdi_loaded(tmp_path):
    with pytest.raises(bench.ModelError):
        bench.osdi_loaded({})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(bench.ModelError):
        bench.osdi_loaded({"SPICE_USERINIT_DIR": str(tmp_path)})
    missing = tmp_path / "rfwake.osdi"
    (tmp_path / ".spiceinit").write_text(f"osdi '{missing}'\n")
    with pytest.raises(bench.ModelError):
        bench.osdi_loaded({"SPICE_USERINIT_DIR": str(tmp_path)})
    missing.write_bytes(b"")
    assert bench.osdi_loaded({"SPICE_USERINIT_DIR": str(tmp_path)}) == missing


def test_corner_scale():
    assert bench.corner_scale("tt") == 1.0
    assert bench.corner_scale("ss_cold") > 1.0 > bench.corner_scale("ff_hot")


# ---- the Verilog-A against its Python equations -------------------------------------------------

def test_verilog_a_matches_the_fit_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "rfwake.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/rfwake.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    rect = {**KNOWN["rect"], "p_dbm": -13.0, "phase": 0.75 * math.pi}
    lim = KNOWN["limiter"]
    deck = tmp_path / "va.sp"
    deck.write_text("\n".join([
        "* rfwake.va against rfwake.modelfit",
        fit.model_card("mrect", "rfwake_rect", rect),
        fit.model_card("mlim", "rfwake_limiter", lim),
        "VR R 0 DC 0",
        "Nrect R 0 mrect",
        "VL L 0 DC 0",
        "Nlim L 0 mlim",
        ".control",
        f"pre_osdi {osdi}",
        "dc VR 0 2 0.25",
        f"wrdata {tmp_path / 'rect.txt'} i(VR)",
        "dc VL 1.0 1.9 0.1",
        f"wrdata {tmp_path / 'lim.txt'} -i(VL)",
        ".endc",
        ".end",
    ]) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path)
    assert out.returncode == 0, out.stdout + out.stderr
    r = np.loadtxt(tmp_path / "rect.txt")
    # the rectifier drives its current into VR's + terminal, the limiter draws it out of VL's;
    # ngspice's DC tolerances leave about 1e-4 at nA
    expect = fit.rect_current(KNOWN["rect"], -13.0, 0.75 * math.pi, r[:, 0])
    assert r[:, 1] == pytest.approx(expect, rel=1e-6, abs=1e-12)
    lv = np.loadtxt(tmp_path / "lim.txt")
    assert lv[:, 1] == pytest.approx(fit.limiter_current(lim, lv[:, 0]), rel=1e-3)


def test_ready_time_takes_the_last_rise():
    t = np.linspace(0.0, 100e-6, 1001)
    vout = np.full_like(t, 1.0)
    # a glitch above half of VOUT at 10 to 20 us, then the flag for good from 60 us
    rdy = np.where((t >= 10e-6) & (t < 20e-6), 0.6, 0.0)
    rdy = np.where(t >= 60e-6, 1.0, rdy)
    rdy[0] = 0.0
    assert bench.ready_time(t, rdy, vout) == pytest.approx(60e-6, abs=0.2e-6)
    with pytest.raises(bench.coldstart.ColdStartError):
        bench.ready_time(t, np.where(t < 90e-6, rdy, 0.0), vout)
    with pytest.raises(bench.coldstart.ColdStartError):
        bench.ready_time(t, np.ones_like(t), vout)


def test_verilog_a_detector_starts_as_fitted(tmp_path):
    # the fast run of start_runs: RDY at 12.408 us, then WAKE after tau_comp ln 2 (0.069 us);
    # the smooth switches put it about 0.02 us sooner
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "rfwake.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/rfwake.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    det = {"ratio_rise": 0.6, "ratio_fall": 0.65, "r_div": 16e6, "i_q": 125e-9, "v_ready": 0.62,
           "v_tau_lo": 0.8, "v_tau_hi": 1.2, "tau_lo": 20e-6, "tau_hi": 10e-6,
           "tau_comp": 0.1e-6, "r_on": 100.0}
    deck = tmp_path / "det.sp"
    deck.write_text("\n".join([
        "* rfwake_detector start",
        fit.model_card("mdet", "rfwake_detector", det),
        "VOUT VOUT 0 PWL(0 0 8u 1.2 100u 1.2)",
        "VREF VREF 0 DC 0.6",
        "VPU PU 0 DC 1.8",
        "RPU PU WAKE 47k",
        "Ndet VOUT 0 VREF WAKE mdet",
        ".ic v(wake)=1.8",
        ".control",
        f"pre_osdi {osdi}",
        "tran 10n 30u 0 10n uic",
        "meas tran twake when v(wake)=0.9 fall=1",
        ".endc",
        ".end",
    ]) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path)
    assert out.returncode == 0, out.stdout + out.stderr
    t_wake = parse_measures(out.stdout, ("twake",))["twake"]
    assert t_wake == pytest.approx(12.408e-6 + 0.1e-6 * math.log(2), abs=0.1e-6)
