"""Tests of the threshold runs' start check and ramp timing (rfwake.threshold), without ngspice."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rfwake import threshold, trim  # noqa: E402
from rfwake.threshold import StartError, flags_high_from  # noqa: E402

LEVEL = threshold.FLAG_LEVEL
T = np.linspace(0, 1e-3, 2001)          # 0.5 us grid


def edge(t_rise, t_fall=None, width=2e-6, high=0.8):
    """A flag rising linearly over `width` from t_rise (and falling back at t_fall)."""
    x = high * np.clip((T - t_rise) / width, 0, 1)
    if t_fall is not None:
        x = np.where(T >= t_fall, 0.0, x)
    return x


def test_both_rise_gives_the_later_edge():
    # a rising edge from 0 to 0.8 V over 2 us crosses 0.72 V at 0.9 of it
    want = 120e-6 + 0.9 * 2e-6
    got = flags_high_from(T, edge(60e-6), edge(120e-6))
    assert math.isclose(got, want, rel_tol=1e-9)
    got = flags_high_from(T, edge(120e-6), edge(60e-6))
    assert math.isclose(got, want, rel_tol=1e-9)


def test_rdy_never_rises_fails():
    with pytest.raises(StartError, match="RDY never"):
        flags_high_from(T, np.zeros_like(T), edge(60e-6))


def test_en_never_rises_fails():
    with pytest.raises(StartError, match="EN never"):
        flags_high_from(T, edge(60e-6), np.full_like(T, 0.1))


def test_both_low_names_both():
    with pytest.raises(StartError, match="RDY never.*EN never"):
        flags_high_from(T, np.zeros_like(T), np.zeros_like(T))


def test_falling_edge_is_not_taken_for_a_rising_one():
    # EN high from the start and falling at 200 us: the swapped edge
    swapped = np.where(T < 200e-6, 0.8, 0.0)
    with pytest.raises(StartError, match="EN"):
        flags_high_from(T, edge(60e-6), swapped)
    with pytest.raises(StartError, match="no rising edge"):
        flags_high_from(T, edge(60e-6), np.full_like(T, 0.8))


def test_flag_that_falls_back_fails():
    with pytest.raises(StartError, match="RDY fell again"):
        flags_high_from(T, edge(60e-6, t_fall=400e-6), edge(60e-6))


def test_second_rise_counts_not_the_first():
    rdy = edge(60e-6, t_fall=100e-6) + edge(300e-6) * (T >= 300e-6)
    got = flags_high_from(T, rdy, edge(60e-6))
    assert math.isclose(got, 300e-6 + 0.9 * 2e-6, rel_tol=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "length", "time"])
def test_garbled_flag_waveform_fails(case):
    t, rdy, en = T.copy(), edge(60e-6), edge(70e-6)
    if case == "nan":
        rdy[10] = np.nan
    elif case == "short":
        t, rdy, en = t[:1], rdy[:1], en[:1]
    elif case == "length":
        en = en[:-1]
    else:
        t[5] = t[4]
    with pytest.raises(StartError):
        flags_high_from(t, rdy, en)


def test_ramp_start():
    assert math.isclose(threshold.ramp_start(62e-6), 150e-6)
    assert math.isclose(threshold.ramp_start(200e-6), 220e-6)
    assert math.isclose(threshold.ramp_start(203e-6), 230e-6)


def test_ramp_pwl_times():
    pwl, t_up, t_end = threshold.ramp_pwl(220e-6, True)
    assert math.isclose(t_up, 620e-6) and math.isclose(t_end, 1070e-6)
    pts = [float(x) for x in pwl.split()]
    assert pts == [0, 0, 20e-6, 0.8, 220e-6, 0.8, 620e-6, 1.2, 1070e-6, 0.75]
    pwl, t_up, t_end = threshold.ramp_pwl(150e-6, False)
    assert t_end == t_up and pwl.split()[-2:] == ["0.00055", "1.2"]


# ---- the Runner with a made-up detector in place of ngspice

def fake_env(tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* made-up header\n.temp 27\n.param vdd=1.8\n")
    net = tmp_path / "cells.spice"
    net.write_text("* made-up cells\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": str(net),
            "SIGNOFF_HEADER": str(hdr)}


def fake_detector(rdy_at, trip=1.0, fall=0.92, unit=True):
    """_simulate stand-in: VOUT from the PWL, flags up at `rdy_at` (None: never), WAKE low
    from VOUT = trip until it falls below `fall`."""
    calls = []

    def simulate(self, temp, vpu, code, pwl, t_end, step, title):
        calls.append((pwl, step))
        pts = [float(x) for x in pwl.split()]
        t = np.arange(0, t_end + step / 2, step)
        vout = np.interp(t, pts[0::2], pts[1::2])
        flag = np.zeros_like(t) if rdy_at is None else np.where(t >= rdy_at, vout, 0.0)
        asserted = np.zeros_like(t, dtype=bool)
        on = False
        for i, v in enumerate(vout):
            on = (v >= trip) if not on else (v > fall)
            asserted[i] = on and flag[i] > 0
        wake = np.where(asserted, 0.0, vpu)
        self.n += 1
        d = {"time": t, "v(vout)": vout, "v(wake)": wake, "v(xdut.rdy)": flag,
             "v(xdut.xcomp.en)": flag, "v(xdut.xcomp.ne)": vout - flag,
             "v(xdut.xcomp.d)": np.where(vout >= trip, vout, 0.0),
             "v(xdut.hys)": np.where(asserted, 0.0, vout)}
        if unit:
            # 12 nA once the flags are up, 3 nA before
            d[threshold.UNIT_VECTOR] = np.where(flag > 0, 12e-9, 3e-9)
        return d
    return simulate, calls


def test_runner_measures_after_the_flags(tmp_path, monkeypatch):
    simulate, calls = fake_detector(rdy_at=230e-6)
    monkeypatch.setattr(threshold.Runner, "_simulate", simulate)
    run = threshold.Runner(fake_env(tmp_path))
    rise, fall = run.trips(8, 27.0, 1.8, True)
    assert abs(rise - 1.000) < 1e-3 and abs(fall - 0.92) < 1e-3
    # hold run once, then a ramp from 260 us (flags at 230 us + 20 us, on the 10 us grid)
    assert calls[0][1] == threshold.STEP_HOLD
    assert calls[1][0].split()[4:6] == ["0.00026", "0.8"]
    run.trips(9, 27.0, 1.8, False)
    assert len(calls) == 3
    assert "RDY 0.800" in run.states[0] and "WAKE 1.800" in run.states[0]
    assert run.unit_na == pytest.approx(12.0, abs=1e-6)


def test_runner_fails_without_rdy(tmp_path, monkeypatch):
    simulate, calls = fake_detector(rdy_at=None)
    monkeypatch.setattr(threshold.Runner, "_simulate", simulate)
    run = threshold.Runner(fake_env(tmp_path))
    with pytest.raises(StartError, match=r"not high within 1000 us.*reached 1000 us.*RDY never.*EN never.*HYS"):
        run.trips(8, 27.0, 1.8, False)
    assert len(calls) == 1


def test_runner_rejects_a_trip_near_the_hold(tmp_path, monkeypatch):
    simulate, _ = fake_detector(rdy_at=60e-6, trip=0.83, fall=0.76)
    monkeypatch.setattr(threshold.Runner, "_simulate", simulate)
    run = threshold.Runner(fake_env(tmp_path))
    with pytest.raises(threshold.SimulationError, match="within 50 mV"):
        run.trips(8, 27.0, 1.8, False)


def test_runner_never_asserting_reports_states(tmp_path, monkeypatch):
    simulate, _ = fake_detector(rdy_at=60e-6, trip=1.5)
    monkeypatch.setattr(threshold.Runner, "_simulate", simulate)
    run = threshold.Runner(fake_env(tmp_path))
    with pytest.raises(trim.TrimError, match="at the top of the ramp"):
        run.trips(8, 27.0, 1.8, False)


# reference unit current over the end of the hold

def test_unit_current_known_answer():
    t = np.linspace(0, 200e-6, 401)
    i = np.full_like(t, 12e-9)
    assert threshold.unit_current_na(t, i, 150e-6) == pytest.approx(12.0, abs=1e-9)


def test_unit_current_reads_only_its_window():
    # 5 nA before the window, 20 nA after its end, 10 then 14 nA inside: mean 12 nA
    t = np.linspace(0, 200e-6, 4001)
    i = np.where(t < 140e-6, 5e-9, np.where(t < 145e-6, 10e-9, np.where(t <= 150e-6, 14e-9, 20e-9)))
    got = threshold.unit_current_na(t, i, 150e-6)
    assert got == pytest.approx(12.0, abs=0.1)


def test_unit_current_swapped_sign_fails():
    t = np.linspace(0, 200e-6, 401)
    with pytest.raises(threshold.SimulationError, match="out of the diode"):
        threshold.unit_current_na(t, np.full_like(t, -12e-9), 150e-6)


def test_unit_current_window_outside_fails():
    t = np.linspace(100e-6, 200e-6, 201)
    with pytest.raises(threshold.SimulationError, match="outside"):
        threshold.unit_current_na(t, np.full_like(t, 12e-9), 105e-6)
    with pytest.raises(threshold.SimulationError, match="outside"):
        threshold.unit_current_na(t, np.full_like(t, 12e-9), 250e-6)


def test_unit_current_garbled_fails():
    t = np.linspace(0, 200e-6, 401)
    i = np.full_like(t, 12e-9)
    i[295] = np.nan
    with pytest.raises(threshold.SimulationError, match="finite"):
        threshold.unit_current_na(t, i, 150e-6)
    with pytest.raises(threshold.SimulationError, match="1-D"):
        threshold.unit_current_na(t, i[:10], 150e-6)


def test_runner_without_the_unit_vector_fails(tmp_path, monkeypatch):
    simulate, _ = fake_detector(rdy_at=60e-6, unit=False)
    monkeypatch.setattr(threshold.Runner, "_simulate", simulate)
    run = threshold.Runner(fake_env(tmp_path))
    with pytest.raises(threshold.SimulationError, match="no vector"):
        run.trips(8, 27.0, 1.8, True)
