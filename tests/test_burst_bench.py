"""The burst bench's reading of the model run."""
import numpy as np
import pytest
from benchload import load_bench

from rfwake import coldstart

burst = load_bench("burst")

VPU, VREF, RATIO = 1.8, 0.6, 0.6        # the model's trip is 1.0 V


def run(t_wake: float, t_end: float = burst.T_END) -> dict:
    t = np.linspace(0.0, t_end, 15001)
    vout = np.minimum(t / 10e-6, 1.6)       # 0.1 V/us, through 1.0 V at 10 us
    wake = np.where(t < t_wake, VPU, 0.0)
    return {"time": t, "v(vout)": vout, "v(wake)": wake}


def test_known_times():
    f = burst.figures(run(14e-6), VPU, VREF, RATIO)
    assert f["t_wake_us"] == pytest.approx(14.0, abs=0.02)
    assert f["t_trip_us"] == pytest.approx(10.0, abs=0.02)
    assert f["vout_trip_v"] == pytest.approx(1.0)
    assert f["vout_wake_v"] == pytest.approx(1.4, abs=0.01)


def test_wake_before_trip_fails():
    with pytest.raises(coldstart.ColdStartError):
        burst.figures(run(5e-6), VPU, VREF, RATIO)


def test_short_run_or_no_wake_fails():
    with pytest.raises(coldstart.ColdStartError):
        burst.figures(run(14e-6, t_end=0.5 * burst.T_END), VPU, VREF, RATIO)
    with pytest.raises(coldstart.ColdStartError):
        burst.figures(run(1.0), VPU, VREF, RATIO)
