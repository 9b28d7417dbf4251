"""benches/norton_fit.py: a level's run stopped by the time-point limit, and a settled level."""
import io
from pathlib import Path

import numpy as np
import pytest

from benchload import load_bench


def _bench():
    return load_bench("norton_fit")


nf = _bench()
ENV = {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "netlist.sp"}


def fake_runs(monkeypatch, cycles_reached, current=30e-6):
    """Each run writes a raw file and 'reaches' the given cycles (None: the whole run)."""
    def run_deck(deck, cwd=None, timeout_s=0):
        return ""

    def read_raw(raw):
        Path(raw).write_text("")
        n_cycles = int(Path(raw).stem.split("_")[-1])
        reach = n_cycles if cycles_reached is None else cycles_reached
        t = np.linspace(0.0, reach * nf.T, reach * 20 + 1)
        return {"time": t, "i(vforce)": np.full_like(t, current)}

    monkeypatch.setattr(nf, "run_deck", run_deck)
    monkeypatch.setattr(nf, "read_raw", read_raw)


def test_deck_carries_the_point_limit():
    deck = nf.point_deck(ENV, -10.0, 0.6, 1200, Path("x.raw"))
    assert f"stop after {nf.POINT_LIMIT * 1200}" in deck
    assert deck.index("stop after") < deck.index("tran ")


def test_stopped_level(monkeypatch, tmp_path):
    fake_runs(monkeypatch, cycles_reached=300)
    with pytest.raises(nf.LevelStopped) as info:
        nf.settled_current(ENV, -10.0, 0.6, tmp_path, io.StringIO())
    assert info.value.v == 0.6
    assert info.value.cycles_run == pytest.approx(300)
    assert info.value.cycles == nf.RUN_CYCLES[0]


def test_settled_level(monkeypatch, tmp_path):
    fake_runs(monkeypatch, cycles_reached=None, current=31.5e-6)
    i, residual, cycles = nf.settled_current(ENV, -10.0, 0.6, tmp_path, io.StringIO())
    assert i == pytest.approx(31.5e-6, rel=1e-9)
    assert residual < 1e-12
    assert cycles == nf.JUDGE_CYCLES
