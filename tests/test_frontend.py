"""benches/frontend.py: start states carried between runs, the forcing current and the WAKE figures."""
import math
from pathlib import Path

import numpy as np
import pytest

from rfwake import decks, trim
from rfwake.ngspice import SimulationError, read_raw

from benchload import load_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _bench():
    return load_bench("frontend")


fe = _bench()


# final node voltages

def test_final_voltages_known_answer():
    d = read_raw(CASES / "frontend_state_raw.txt")
    got = fe.final_voltages(d, ("xdut.", "rfp"))
    assert got == {"xdut.a1": 0.165, "xdut.xrect.xs1.pa": 0.6625, "rfp": -0.125}


def test_final_voltages_single_node_is_exact():
    d = read_raw(CASES / "frontend_state_raw.txt")
    with pytest.raises(fe.FrontendError):
        fe.final_voltages(d, ("rf",))          # a node name, not a prefix of rfp
    assert fe.final_voltages(d, ("wake",)) == {"wake": 1.78}


def test_final_voltages_missing_group_fails():
    d = read_raw(CASES / "frontend_state_raw.txt")
    with pytest.raises(fe.FrontendError):
        fe.final_voltages(d, ("xdut.", "xmb."))


def test_final_voltages_non_finite_fails():
    d = {"time": np.array([0.0, 1.0]), "v(xdut.a1)": np.array([0.1, math.nan])}
    with pytest.raises(fe.FrontendError):
        fe.final_voltages(d, ("xdut.",))


def test_short_raw_fails():
    with pytest.raises(SimulationError):
        read_raw(CASES / "frontend_state_short_raw.txt")


# .ic lines

def test_ic_lines_known_answer():
    lines = fe.ic_lines({"b": 0.5, "a.x": -0.25, "c": 1.0}, per_line=2)
    assert lines == [".ic v(a.x)=-0.25 v(b)=0.5", ".ic v(c)=1"]


@pytest.mark.parametrize("bad", [{}, {"a": math.nan}, {"a#base": 0.1}, {"A b": 0.1}])
def test_ic_lines_bad_input_fails(bad):
    with pytest.raises(fe.FrontendError):
        fe.ic_lines(bad)


# forcing current

def _current(tau_cycles, cycles=1500, sign=-1.0, final=20e-6, step=2e-6):
    period = 1e-9
    t = np.linspace(0.0, cycles * period, cycles * 10 + 1)
    return t, sign * (final + step * np.exp(-t / (tau_cycles * period))), period


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_forcing_current_settled_known_answer(sign):
    t, i, period = _current(tau_cycles=100, sign=sign)
    current, settling, means = fe.forcing_current(t, i, period)
    assert len(means) == 15
    assert settling.settled
    assert current == pytest.approx(20e-6, rel=1e-4)     # the last window, not the first
    assert abs(means[0]) > 21e-6


def test_forcing_current_slow_tail_not_settled():
    t, i, period = _current(tau_cycles=3000)
    _, settling, _ = fe.forcing_current(t, i, period)
    assert not settling.settled


def test_forcing_current_skips_first_windows():
    t, i, period = _current(tau_cycles=100)
    _, _, all_means = fe.forcing_current(t, i, period)
    _, _, means = fe.forcing_current(t, i, period, skip_windows=1)
    assert means == all_means[1:]


def test_forcing_current_too_short_fails():
    t, i, period = _current(tau_cycles=100, cycles=150)
    with pytest.raises(fe.FrontendError):
        fe.forcing_current(t, i, period, skip_windows=1)


# WAKE figures

def _wake(t_fall=1.0e-6, vpu=1.8):
    t = np.linspace(0.0, 2e-6, 2001)
    wake = np.where(t < t_fall, vpu, np.maximum(0.0, vpu * (1 - (t - t_fall) / 0.5e-6)))
    return t, wake


def test_wake_figures_known_answer():
    t, wake = _wake()
    start, t_wake = fe.wake_figures(t, wake, 1.8, 0.8e-6)
    assert start == pytest.approx(1.0)
    assert t_wake == pytest.approx(0.45e-6, abs=2e-9)


def test_wake_low_at_release_fails():
    t, wake = _wake(t_fall=0.5e-6)
    with pytest.raises(fe.FrontendError):
        fe.wake_figures(t, wake, 1.8, 0.8e-6)


def test_wake_never_falls_fails():
    t = np.linspace(0.0, 2e-6, 201)
    with pytest.raises(trim.TrimError):
        fe.wake_figures(t, np.full_like(t, 1.8), 1.8, 0.8e-6)


# decks

ENV = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8",
       "SIGNOFF_VREF": "0.6", "SIGNOFF_RREF": "1e5"}


def test_rf_path_deck_state_replaces_start_guess():
    guess = decks.rect_initial_state(0.99)
    assert guess in fe.rf_path_deck(ENV, 0.99, 1000, Path("x.raw")).splitlines()
    deck = fe.rf_path_deck(ENV, 0.99, 1000, Path("x.raw"), [".ic v(xdut.r1)=0.33"])
    assert guess not in deck.splitlines() and ".ic v(xdut.r1)=0.33" in deck.splitlines()


def test_whole_deck_release_and_start():
    deck = fe.whole_deck(ENV, 0.99, 8, Path("x.raw"), [".ic v(xdut.r1)=0.33"], 1.79)
    lines = deck.splitlines()
    assert ".ic v(xdut.r1)=0.33" in lines
    assert ".ic v(vout)=0.990000 v(vfs)=0.990000 v(wake)=1.79" in lines
    ctrl = next(line for line in lines if line.startswith("VCTRL"))
    t_rel = float(ctrl.split()[5])
    assert t_rel == pytest.approx(fe.CYC_HOLD * fe.T_RF, rel=1e-6)
    assert "stop when v(wake) < 0.7200" in lines
