"""benches/rect_iv.py: the point deck saves what the bench reads, and the overlay figures fail on a
collector current that is not a waveform."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from rfwake import iv
from rfwake.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
ENV = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def _bench():
    spec = importlib.util.spec_from_file_location("rect_iv", ROOT / "benches" / "rect_iv.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["rect_iv"] = mod          # dataclasses look their module up by name
    spec.loader.exec_module(mod)
    return mod


def _saved(deck):
    out = []
    for line in deck.splitlines():
        if line.lower().startswith(".save"):
            out += line.split()[1:]
    return out


def test_point_deck_saves_every_vector_read():
    m = _bench()
    deck = m.point_deck(ENV, -11.0, math.pi, 1.5, 600, Path("/tmp/p.raw"), None)
    saved = _saved(deck)
    assert len(m.npn_ic_vectors()) == 24
    for v in m.npn_ic_vectors():
        assert v in saved
    assert "i(vforce)" in saved
    nodes = {n for pair in m.junctions() for n in pair if n != "0"} | set(m.state_nodes())
    for n in nodes:
        assert f"v({n})" in saved
    assert "set num_threads=1" in deck
    assert " uic" not in deck
    # the batch run: one transient of 600 cycles at 160 steps a cycle, then the raw file
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    step, stop = float(tran.split()[1]), float(tran.split()[2])
    assert stop == pytest.approx(600 / 954e6, rel=1e-9)
    assert step == pytest.approx(1 / 954e6 / 160, rel=1e-5)
    assert "write /tmp/p.raw" in deck


def test_point_deck_from_state_uses_it():
    m = _bench()
    state = {n: 0.1 * k for k, n in enumerate(m.state_nodes())}
    deck = m.point_deck(ENV, -11.0, math.pi, 1.5, 600, Path("/tmp/p.raw"), state)
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    assert "v(xdut.xrect.xs3.pb)=1.900000" in ic[0] and "v(xdut.r1)=0.000000" in ic[0]


def _raw(n=401, ic_len=None, drop=None, peak=None):
    m = _bench()
    t = np.linspace(0.0, 200e-9, n)
    d = {"time": t}
    for k, name in enumerate(m.npn_ic_vectors()):
        if name == drop:
            continue
        length = n if ic_len is None else ic_len
        d[f"i({name})"] = np.full(length, 1e-9 * (1 + k % 2))   # 12 at 1 nA, 12 at 2 nA
    for node in {x for pair in m.junctions() for x in pair if x != "0"}:
        d[f"v({node})"] = np.zeros(n)
    if peak:
        for node, value in peak.items():
            d[f"v({node})"] = np.where(t > 150e-9, value, 0.0)
    return d


def test_collector_current_read_in_na():
    m = _bench()
    fig = m.overlay_figures(_raw(), 100e-9, 200e-9)
    assert fig["npn_ic_na"] == pytest.approx(36.0, rel=1e-9)


@pytest.mark.parametrize("ic_len", [1, 400])
def test_collector_current_not_a_waveform_fails(ic_len):
    m = _bench()
    with pytest.raises(SimulationError):
        m.overlay_figures(_raw(ic_len=ic_len), 100e-9, 200e-9)


def test_collector_current_missing_fails():
    m = _bench()
    with pytest.raises(SimulationError):
        m.overlay_figures(_raw(drop=m.npn_ic_vectors()[5]), 100e-9, 200e-9)


@pytest.mark.parametrize("order", [(0.31, 0.52), (0.52, 0.31)])
def test_worst_body_bias_picked_in_either_order(order):
    m = _bench()
    # body nb1 over n+ a1, and body na2 over n+ b2 (R1 at 0 here)
    fig = m.overlay_figures(_raw(peak={"xdut.nb1": order[0], "xdut.na2": order[1]}),
                            100e-9, 200e-9)
    assert fig["vbody_fwd_peak"] == pytest.approx(0.52)


def test_body_bias_is_body_minus_nplus():
    m = _bench()
    # n+ above the body: reverse bias, the peak is the zero of the other junctions, not 0.4
    fig = m.overlay_figures(_raw(peak={"xdut.a1": 0.4}), 100e-9, 200e-9)
    assert fig["vbody_fwd_peak"] == pytest.approx(0.0)


def test_end_state_is_the_last_cycle_mean():
    m = _bench()
    period = 1 / 954e6
    t = np.linspace(0.0, 10 * period, 10 * 80 + 1)
    data = {"time": t}
    for k, node in enumerate(m.state_nodes()):
        # DC level 0.1 k V under a 0.3 V swing at the carrier
        data[f"v({node})"] = 0.1 * k + 0.3 * np.sin(2 * np.pi * t / period + 1.0)
    state = m.end_state(data, 10 * period)
    assert set(state) == set(m.state_nodes())
    for k, node in enumerate(m.state_nodes()):
        assert state[node] == pytest.approx(0.1 * k, abs=1e-4)


def _points_with_load(load_a):
    r = _bench().RfPoints({}, -11.0, math.pi, 1e6, Path("."))
    r.line = iv.LoadLine(rl=1e6, extra=lambda v: load_a, guess=lambda v: load_a)
    return r


@pytest.mark.parametrize("i_rect, load_a, expected", [
    (16e-6, 14.3e-6, 0.005 * 16e-6 + 1e-9),               # own current the larger
    (1e-6, 14.3e-6, 0.005 * (1.65e-6 + 14.3e-6) + 1e-9),  # the load the larger
])
def test_point_tolerance_takes_the_larger_current(i_rect, load_a, expected):
    r = _points_with_load(load_a)
    assert r.tolerance(1.65, i_rect) == pytest.approx(expected, rel=1e-9)
    # a negative point current counts by its size
    assert r.tolerance(1.65, -i_rect) == pytest.approx(expected, rel=1e-9)


def test_point_tolerance_without_a_load_line_is_vout_over_rl():
    r = _bench().RfPoints({}, -11.0, math.pi, 1e6, Path("."))
    assert r.tolerance(1.5, 0.0) == pytest.approx(0.005 * 1.5e-6 + 1e-9, rel=1e-9)
