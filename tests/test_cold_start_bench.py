"""benches/cold_start.py: its figures on a run with known answers."""
import numpy as np
import pytest

from rfwake import coldstart, norton

from benchload import load_bench


def _bench():
    return load_bench("cold_start")


cs = _bench()
VPU = 1.8


def run(t_wake_fall=61e-6, t_rdy=60e-6):
    # VOUT 0.3 V/us to 0.6 V, then 20 mV/us up to 1.7 V; VTAP = 0.6 VOUT against VREF 0.6 V, so
    # the trip is VOUT 1.0 V at 22 us; the limiter takes 25 uA throughout
    t = np.linspace(0.0, cs.T_END, 15001)
    vout = np.minimum(np.where(t < 2e-6, 3e5 * t, 0.6 + 2e4 * (t - 2e-6)), 1.7)
    return {
        "time": t,
        "v(vout)": vout,
        "v(vref)": np.full_like(t, 0.6),
        "v(xdet.vtap)": 0.6 * vout,
        "v(xdet.rdy)": np.where(t < t_rdy, 0.0, vout),
        "v(wake)": np.interp(t, [0, t_wake_fall, t_wake_fall + 1e-6], [VPU, VPU, 0.0]),
        "i(vlim)": np.full_like(t, 25e-6),
    }


def test_known_answer():
    f = cs.figures(run(), VPU)
    assert f["t_trip_us"] == pytest.approx(22.0, abs=1e-3)
    assert f["vout_trip_v"] == pytest.approx(1.0, abs=1e-5)
    assert f["t_wake_us"] == pytest.approx(61.5, abs=1e-3)
    assert f["t_trip_wake_us"] == pytest.approx(39.5, abs=2e-3)
    assert f["t_rdy_us"] == pytest.approx(60.0, abs=0.02)
    assert f["rise_mv_us"] == pytest.approx(20.0, rel=1e-6)
    assert f["q_lim_pc"] == pytest.approx(550.0, rel=1e-3)


def test_wake_before_trip_fails():
    with pytest.raises(coldstart.ColdStartError):
        cs.figures(run(t_wake_fall=10e-6), VPU)


def test_no_wake_or_short_run_fails():
    d = run()
    d["v(wake)"] = np.full_like(d["time"], VPU)
    with pytest.raises(coldstart.ColdStartError):
        cs.figures(d, VPU)
    d = run()
    short = d["time"] < 100e-6
    with pytest.raises(coldstart.ColdStartError):
        cs.figures({k: v[short] for k, v in d.items()}, VPU)


def test_missing_vector_fails():
    d = run()
    del d["v(xdet.vtap)"]
    with pytest.raises(KeyError):
        cs.figures(d, VPU)


def test_drive_at_every_corner():
    drives = norton.read_drives(cs.DRIVES)
    assert set(drives[cs.DRIVE]) == {"tt", "ss_cold", "ff_hot"}
    for corner in ("tt", "ss_cold", "ff_hot"):
        isc, rn = norton.drive(drives, cs.DRIVE, corner)
        assert 1e-6 < isc < 1e-3 and 1e3 < rn < 1e7
    with pytest.raises(norton.NortonError):
        norton.drive(drives, cs.DRIVE, "nokit")
