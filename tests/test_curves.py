"""The model curves' CSV."""
from pathlib import Path

import pytest

from rfwake import curves


def sample() -> list[curves.Point]:
    return [curves.Point(-10.0, 1e6, 1.67, 0.028), curves.Point(-12.0, 1e6, 1.60, 0.041),
            curves.Point(-10.0, 1e4, 0.50, 0.25)]


def test_round_trip(tmp_path: Path):
    path = tmp_path / "c.csv"
    curves.write(path, sample())
    assert curves.read(path) == sample()


def test_selections_sorted_either_order():
    rows = sample()
    for order in (rows, rows[::-1]):
        assert [p.p_dbm for p in curves.at_load(order, 1e6)] == [-12.0, -10.0]
        assert [p.r_load for p in curves.at_power(order, -10.0)] == [1e4, 1e6]
    with pytest.raises(curves.CurvesError):
        curves.at_load(rows, 5e3)


def test_missing_or_garbled(tmp_path: Path):
    with pytest.raises(curves.CurvesError):
        curves.read(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("p_dbm,r_load_ohm,vout_v,pce\n-10,1e6,nan,0.1\n")
    with pytest.raises(curves.CurvesError):
        curves.read(bad)
    bad.write_text("p_dbm,r_load_ohm,vout_v,pce\n-10,1e6,1.6\n")
    with pytest.raises(curves.CurvesError):
        curves.read(bad)
    bad.write_text("power,load,vout,pce\n-10,1e6,1.6,0.1\n")
    with pytest.raises(curves.CurvesError):
        curves.read(bad)
    bad.write_text("p_dbm,r_load_ohm,vout_v,pce\n")
    with pytest.raises(curves.CurvesError):
        curves.read(bad)
