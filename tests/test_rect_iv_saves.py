"""benches/rect_iv.py: the point deck saves what the bench reads, and the overlay figures fail on a
collector current that is not a waveform."""
import math
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from rfwake import iv
from rfwake.ngspice import SimulationError

from benchload import load_bench

ENV = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def _bench():
    return load_bench("rect_iv")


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
    assert "v(xdut.pb3)=1.900000" in ic[0] and "v(xdut.r1)=0.000000" in ic[0]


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


@pytest.mark.parametrize("corner, process", [
    ("tt", "tt"), ("ss_cold", "ss_cold"), ("ff_hot", "ff_hot"),
    ("ss_cold_highvdd", "ss_cold"), ("ff_hot_passives_high", "ff_hot"), ("sf_room", "tt"),
])
def test_start_by_corner_falls_back_on_its_process(corner, process):
    m = _bench()
    mode = m.MODES["m14"]
    assert m.starts(mode, corner) == mode.starts[process]
    # a mode with tt alone starts every corner there
    assert m.starts(m.MODES["phase"], corner) == m.MODES["phase"].starts["tt"]


def test_start_at_another_temperature_takes_its_own_key_first():
    m = _bench()
    mode = m.Mode(-10.0, (math.pi,), 10e3, {"tt": (0.5,), "tt@70": (0.45,), "ss_cold": (0.48,),
                                             "ss_cold@70": (0.42,)}, 0.05, ())
    assert m.starts(mode, "tt", 70.0) == (0.45,)
    assert m.starts(mode, "tt", 27.0) == (0.5,)
    assert m.starts(mode, "ss_cold", 70.0) == (0.42,)
    # a crossing corner at 70 C falls back on its process's key at 70 C, then on its process
    assert m.starts(mode, "ss_cold_highvdd", 70.0) == (0.42,)
    assert m.starts(mode, "ss_cold_highvdd", 0.0) == (0.48,)
    assert m.starts(mode, "ff_hot", 0.0) == (0.5,)


def _fake_point_runs(m, monkeypatch, tmp_path, drift_cycles):
    """Stub ngspice: every run writes 2 uA plus 1 uA that falls linearly to zero at drift_cycles,
    so a judge before then sees it move. Returns the run lengths asked for."""
    period = 1 / 954e6
    asked = []

    def run_deck(deck, cwd, timeout_s):
        text = Path(deck).read_text()
        stop = float(next(l for l in text.splitlines() if l.startswith("tran ")).split()[2])
        asked.append(round(stop / period))
        Path(next(l for l in text.splitlines() if l.startswith("write ")).split()[1]).touch()
        return ""

    def read_raw(raw):
        cycles = asked[-1]
        t = np.linspace(0.0, cycles * period, cycles * 8 + 1)
        i = 2e-6 + 1e-6 * np.clip(1.0 - t / max(drift_cycles * period, 1e-30), 0.0, 1.0)
        d = {"time": t, "i(vforce)": i}
        for node in m.state_nodes():
            d[f"v({node})"] = np.full_like(t, 0.5)
        return d

    monkeypatch.setattr(m, "run_deck", run_deck)
    monkeypatch.setattr(m, "read_raw", read_raw)
    r = m.RfPoints({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, -14.0, math.pi, 1e6,
                   tmp_path)
    r.line = iv.LoadLine(rl=1e6)
    return r, asked


def test_a_cold_point_runs_1200_cycles_and_a_near_one_600(monkeypatch, tmp_path):
    m = _bench()
    r, asked = _fake_point_runs(m, monkeypatch, tmp_path, drift_cycles=0)
    r.run(1.60)
    r.run(1.62)                 # 20 mV from a settled point: starts from its state
    r.run(1.90)                 # beyond the reach of any state: cold again
    assert asked == [1200, 600, 1200]


def test_a_near_point_that_has_not_settled_runs_again_longer(monkeypatch, tmp_path):
    m = _bench()
    r, asked = _fake_point_runs(m, monkeypatch, tmp_path, drift_cycles=0)
    r.run(1.60)
    r2, asked2 = _fake_point_runs(m, monkeypatch, tmp_path / "b", drift_cycles=700)
    (tmp_path / "b").mkdir()
    r2.previous = r.previous
    r2.run(1.61)
    assert asked2 == [600, 1200]


class _Curve:
    v_low, v_high = 0.05, 2.0


@pytest.mark.parametrize("offset, n_points", [(-0.001, 2), (-0.011, 4)])
def test_first_two_points_straddle_the_start(monkeypatch, tmp_path, offset, n_points):
    m = _bench()
    start = m.starts(m.MODES["m14"], "tt")[0]
    v_cross = start + offset
    calls = []

    def run(self, v):
        calls.append(v)
        p = iv.Point(v=v, i=v_cross / 1e6 + (v_cross - v) * 20e-6, residual=0.0, windows=5)
        self.points.append(p)
        return p

    monkeypatch.setattr(m.RfPoints, "run", run)
    monkeypatch.setattr(m, "load_sweep", lambda *a: _Curve())
    monkeypatch.setattr(m.loadline, "load_line", lambda rl, curve: iv.LoadLine(rl=rl))
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": "h",
           "SIGNOFF_NETLIST": "n"}
    (crossing,), _, _ = m.measure(m.MODES["m14"], env, tmp_path)
    assert sorted(calls[:2]) == pytest.approx([start - 0.0024, start + 0.0024], abs=1e-9)
    assert len(calls) == n_points
    assert crossing.below.v < v_cross < crossing.above.v
    assert crossing.above.v - crossing.below.v <= 0.005 + 1e-12


def test_no_more_than_max_runs_at_once(monkeypatch):
    m = _bench()
    lock, now, peak = threading.Lock(), [0], [0]

    def run_deck(deck, cwd, timeout_s):
        with lock:
            now[0] += 1
            peak[0] = max(peak[0], now[0])
        time.sleep(0.05)
        with lock:
            now[0] -= 1
        return ""

    monkeypatch.setattr(m, "run_deck", run_deck)
    threads = [threading.Thread(target=m.run_limited, args=(Path("x.sp"),)) for _ in range(7)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    assert m.MAX_RUNS == 3 and peak[0] == 3


def _settled_state(m, vout):
    # rails at k/3, main nodes mid-rail, NMOS sub-circuit nodes 0.25 V over their low rail,
    # PMOS ones 0.26 V under their high rail
    rails = [0.0, vout / 3, 2 * vout / 3, vout]
    s = {"xdut.r1": rails[1], "xdut.r2": rails[2]}
    for k in (1, 2, 3):
        lo, hi = rails[k - 1], rails[k]
        s.update({f"xdut.a{k}": (lo + hi) / 2, f"xdut.b{k}": (lo + hi) / 2,
                  f"xdut.na{k}": lo + 0.25, f"xdut.nb{k}": lo + 0.25,
                  f"xdut.pa{k}": hi - 0.26, f"xdut.pb{k}": hi - 0.26})
    return s


@pytest.mark.parametrize("v_old, v", [(1.50, 1.65), (1.65, 1.50)])
def test_moved_state_keeps_sub_circuit_nodes_at_their_clamp(v_old, v):
    m = _bench()
    moved = m.moved_state(_settled_state(m, v_old), v_old, v)
    want = _settled_state(m, v)
    assert set(moved) == set(m.state_nodes())
    for node in m.state_nodes():
        assert moved[node] == pytest.approx(want[node], abs=1e-12), node
    # stage 3 NMOS node: 0.25 V over R2, not scaled with it
    assert moved["xdut.na3"] - moved["xdut.r2"] == pytest.approx(0.25, abs=1e-12)


def test_moved_state_rejects_a_vout_at_zero():
    m = _bench()
    with pytest.raises(ValueError):
        m.moved_state(_settled_state(m, 1.5), 0.0, 1.5)


def test_near_point_starts_from_the_moved_state():
    m = _bench()
    r = m.RfPoints({}, -14.0, math.pi, 1e6, Path("."))
    r.previous = (1.60, _settled_state(m, 1.60))
    start = r._start_state(1.62)
    assert start["xdut.nb2"] == pytest.approx(1.62 / 3 + 0.25, abs=1e-12)
    assert start["xdut.pb3"] == pytest.approx(1.62 - 0.26, abs=1e-12)


@pytest.mark.parametrize("previous", [1.50, 1.60])
def test_next_point_starts_from_the_previous_not_the_nearest(previous):
    m = _bench()
    r = m.RfPoints({}, -14.0, math.pi, 1e6, Path("."))
    states = {}
    for v, lift in ((1.50, 0.01), (1.60, 0.02)):
        states[v] = _settled_state(m, v)
        states[v]["xdut.na1"] += lift
    r.previous = (previous, states[previous])
    lift = 0.01 if previous == 1.50 else 0.02
    assert r._start_state(1.58)["xdut.na1"] == pytest.approx(0.25 + lift, abs=1e-12)


def test_first_point_and_a_far_one_start_cold():
    m = _bench()
    r = m.RfPoints({}, -14.0, math.pi, 1e6, Path("."))
    assert r._start_state(1.60) is None
    r.previous = (1.60, _settled_state(m, 1.60))
    assert r._start_state(1.60 - m.STATE_REACH - 0.01) is None
