"""Norton fit of the rectifier's forced points."""
import pytest

from rfwake import norton


def line(isc, rn, vs):
    return [(v, isc - v / rn) for v in vs]


def test_known_line():
    f = norton.fit(line(164.5e-6, 26.9e3, (1.2, 1.5, 1.8)))
    assert f.isc == pytest.approx(164.5e-6, rel=1e-9)
    assert f.rn == pytest.approx(26.9e3, rel=1e-9)
    assert f.v_open == pytest.approx(164.5e-6 * 26.9e3, rel=1e-9)
    assert f.worst_residual < 1e-15
    assert f.current(1.0) == pytest.approx(164.5e-6 - 1.0 / 26.9e3)


def test_least_squares_residuals():
    # 10, 8, 7 uA at 1, 2, 3 V: slope -1.5 uA/V, ISC 11.333 uA, residuals +1/6, -1/3, +1/6 uA
    f = norton.fit([(1.0, 10e-6), (2.0, 8e-6), (3.0, 7e-6)])
    assert f.rn == pytest.approx(1 / 1.5e-6, rel=1e-9)
    assert f.isc == pytest.approx(34e-6 / 3, rel=1e-9)
    assert [r * 1e6 for r in f.residuals] == pytest.approx([1 / 6, -1 / 3, 1 / 6], abs=1e-9)
    assert f.worst_residual == pytest.approx(1e-6 / 3, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_order_of_points(order):
    pts = [(1.2, 119.22e-6), (1.5, 110.11e-6), (1.8, 96.92e-6)]
    f = norton.fit([pts[k] for k in order])
    assert f.isc == pytest.approx(164.5e-6, abs=0.1e-6)
    assert f.rn == pytest.approx(26.9e3, abs=0.05e3)
    # residuals follow the points in the order given
    for (v, i), r in zip(f.points, f.residuals):
        assert r == pytest.approx(i - f.current(v), abs=1e-15)


def test_rising_line_fails():
    with pytest.raises(norton.NortonError):
        norton.fit([(1.0, 1e-6), (1.5, 2e-6), (2.0, 3e-6)])


def test_no_current_at_zero_fails():
    with pytest.raises(norton.NortonError):
        norton.fit([(1.0, -2e-6), (1.5, -2.5e-6), (2.0, -3e-6)])


@pytest.mark.parametrize("points", [
    [],
    [(1.2, 100e-6), (1.5, 90e-6)],
    [(1.2, 100e-6), (1.2, 90e-6), (1.8, 80e-6)],
    [(1.2, 100e-6), (1.5, float("nan")), (1.8, 80e-6)],
    [(1.2, 100e-6), ("1.5 V", 90e-6), (1.8, 80e-6)],
    [(1.2, 100e-6), (1.5,), (1.8, 80e-6)],
])
def test_too_few_or_garbled_points_fail(points):
    with pytest.raises(norton.NortonError):
        norton.fit(points)


def test_levels():
    assert norton.parse_levels("1.2,1.5, 1.8") == [1.2, 1.5, 1.8]
    for bad in ("1.2,1.5", "1.2,x,1.8", "1.2,1.5,1.5", "0,0.5,1.0", "1.2,1.5,3", ""):
        with pytest.raises(norton.NortonError):
            norton.parse_levels(bad)
