"""Forced-VOUT I-V measurement: efficiency, crossing, settling, bisection, reading output."""
import math
from pathlib import Path

import pytest

from rfwake import iv

CASES = Path(__file__).parent / "cases"


def load_case(name):
    rl, pts = None, []
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        a, b = line.split()
        if a == "rl":
            rl = float(b)
        else:
            pts.append(iv.Point(v=float(a), i=float(b), residual=0.0, windows=5))
    return rl, pts


def test_pce_known_answer():
    # 0.55 V into 10 kohm from 100 uW: 30.25 uW / 100 uW
    assert iv.pce(0.55, 10e3, 100e-6) == pytest.approx(0.3025, rel=1e-12)
    assert iv.pce(1.0, 1e6, 1e-6) == pytest.approx(1.0)
    with pytest.raises(iv.MeasurementError):
        iv.pce(0.5, 0.0, 1e-4)
    with pytest.raises(iv.MeasurementError):
        iv.pce(0.5, 1e4, -1e-4)


def test_vout_at_pce_known_answer():
    # 20% of 100 uW into 10 kohm: sqrt(20 uW x 10 kohm) = 0.4472 V, and back again
    v = iv.vout_at_pce(0.20, 10e3, 100e-6)
    assert v == pytest.approx(0.447214, rel=1e-5)
    assert iv.pce(v, 10e3, 100e-6) == pytest.approx(0.20, rel=1e-12)
    for bad in ((0.0, 10e3, 1e-4), (0.2, -10e3, 1e-4), (0.2, 10e3, float("nan"))):
        with pytest.raises(iv.MeasurementError):
            iv.vout_at_pce(*bad)


def test_tolerance():
    assert iv.tolerance(1.0, 1e6) == pytest.approx(0.005e-6 + 1e-9)
    assert iv.tolerance(-1.0, 1e6) == pytest.approx(0.005e-6 + 1e-9)


def test_crossing_inside_points():
    rl, pts = load_case("iv_cross_inside.txt")
    c = iv.crossing_from_points(pts, rl)
    assert c.v == pytest.approx(1.25, abs=1e-12)
    assert (c.below.v, c.above.v) == (1.2, 1.3)
    # order of the points does not matter
    c2 = iv.crossing_from_points(list(reversed(pts)), rl)
    assert c2.v == pytest.approx(1.25, abs=1e-12)


def test_crossing_outside_points_fails():
    rl, pts = load_case("iv_cross_outside.txt")
    with pytest.raises(iv.MeasurementError):
        iv.crossing_from_points(pts, rl)


def test_nearest_picks_either_side():
    a = iv.Point(1.0, 0.0, 0.0, 5)
    b = iv.Point(1.1, 0.0, 0.0, 5)
    assert iv.Crossing(1.09, a, b, ()).nearest is b
    assert iv.Crossing(1.01, a, b, ()).nearest is a


def _fake_runner(v_cross, rl, calls):
    # rectifier current falling linearly: i = (v_cross + 0.5 - v) * 2e-6 ... net = 0 at v_cross
    def run(v):
        calls.append(v)
        i = v_cross / rl + (v_cross - v) * 2e-6
        return iv.Point(v=v, i=i, residual=0.0, windows=5)
    return run


@pytest.mark.parametrize("v_cross,v_start", [(1.437, 1.0), (1.437, 2.0), (0.203, 1.2)])
def test_find_crossing_bisects_to_5mv(v_cross, v_start):
    calls = []
    c = iv.find_crossing(_fake_runner(v_cross, 1e6, calls), 1e6, v_start, 0.25)
    assert c.above.v - c.below.v <= 0.005 + 1e-12
    assert c.below.v < v_cross < c.above.v
    assert c.v == pytest.approx(v_cross, abs=1e-9)     # linear case: exact
    assert len(calls) == len(c.points) <= 12


def test_find_crossing_beyond_limit_fails():
    calls = []
    with pytest.raises(iv.MeasurementError):
        iv.find_crossing(_fake_runner(2.5, 1e6, calls), 1e6, 1.0, 0.25, v_max=2.2)
    assert max(calls) == pytest.approx(2.2)
    with pytest.raises(iv.MeasurementError):
        iv.find_crossing(_fake_runner(-0.5, 1e6, []), 1e6, 1.0, 0.25, v_min=-0.3)


def test_settling_exponential_tail():
    tol = 1e-9
    # exponential approach with r = 0.5 per window of step 8 nA: adjacent changes fall below
    # tol long before the tail (equal to the last change) does
    means = [10e-9 * (1 - 0.5 ** k) for k in range(1, 8)]
    s = iv.judge_settling(means, tol)
    assert s.tau_windows == pytest.approx(-1 / math.log(0.5), rel=1e-6)
    # remaining error = 10 nA * 0.5^7 = 0.078 nA
    assert s.tail == pytest.approx(10e-9 * 0.5 ** 7, rel=1e-6)
    assert s.settled
    # slow exponential (r = 0.98 per window): adjacent change 0.5 nA < tol, but the tail is
    # about 25 nA: not settled (the adjacent-window rule alone would pass it)
    slow = [1e-6 - 25e-9 * 0.98 ** k for k in range(5)]
    s2 = iv.judge_settling(slow, tol)
    assert s2.adjacent < tol
    assert not s2.settled
    assert s2.tail > 10 * tol


def test_settling_rules_edges():
    tol = 1e-9
    assert not iv.judge_settling([1e-6] * 4, tol).settled       # too few windows
    assert iv.judge_settling([1e-6] * 5, tol).settled
    growing = [1e-6 + 1e-10 * 2 ** k for k in range(6)]
    assert not iv.judge_settling(growing, tol).settled
    assert math.isinf(iv.judge_settling(growing, tol).tail)
    # scatter: two spaced changes of one sign, the later larger, both inside the tolerance
    # (window means of a settled point at about 86 uA, nA)
    scatter = [x * 1e-9 for x in (86235.2, 86230.0, 86244.1, 86238.0, 86229.5, 86251.0)]
    s = iv.judge_settling(scatter, 30e-9)
    assert s.settled and s.tail == pytest.approx(13.0e-9, rel=1e-3)
    # the same changes beyond the tolerance stay a growing trend
    assert math.isinf(iv.judge_settling(scatter, 10e-9).tail)
    # rising or falling approach judged alike (sign of the step swapped)
    up = [5e-9 * (1 - 0.5 ** k) for k in range(1, 8)]
    down = [-x for x in up]
    assert iv.judge_settling(up, tol).tail == pytest.approx(iv.judge_settling(down, tol).tail)
    with pytest.raises(iv.MeasurementError):
        iv.judge_settling([1e-6, float("nan"), 1e-6, 1e-6, 1e-6], tol)


def test_crossing_error_known_answer():
    rl = 1e6
    lo = iv.Point(v=1.600, i=3.6e-6, residual=0.2e-6, windows=6)      # net +2.0 uA
    hi = iv.Point(v=1.605, i=-0.395e-6, residual=0.1e-6, windows=6)   # net -2.0 uA
    c = iv.crossing_from_points([hi, lo], rl)
    assert c.v == pytest.approx(1.6025, abs=1e-6)
    # slope 4 uA over 5 mV = 0.8 uA/mV; larger residual 0.2 uA -> 0.25 mV
    assert iv.crossing_error(c, rl) == pytest.approx(0.25e-3, rel=1e-6)
    with pytest.raises(iv.MeasurementError):
        iv.crossing_error(iv.Crossing(v=1.6, below=hi, above=lo, points=()), rl)


def test_current_tolerance_known_answer():
    assert iv.current_tolerance(17e-6) == pytest.approx(0.005 * 17e-6 + 1e-9)   # 86 nA
    assert iv.current_tolerance(-17e-6) == iv.current_tolerance(17e-6)
    assert iv.tolerance(1.0, 1e6) == pytest.approx(iv.current_tolerance(1e-6))
    with pytest.raises(iv.MeasurementError):
        iv.current_tolerance(float("nan"))


def test_window_means_known_answer():
    import numpy as np
    period = 1.0 / 954e6
    t = np.linspace(0, 350 * period, 350 * 40 + 1)
    # 2 uA of DC under a 50 uA ripple at the carrier: each whole 100-cycle window averages 2 uA
    i = 2e-6 + 50e-6 * np.sin(2 * np.pi * t / period)
    m = iv.window_means(t, i, 10 * period, 320 * period, period)
    assert len(m) == 3
    assert m == pytest.approx([2e-6] * 3, abs=2e-9)
    # a ramp: the window mean is the value at the window's middle; a swapped sign shows
    m2 = iv.window_means(t, -1e-3 * t / t[-1], 0.0, 300 * period, period)
    assert m2[0] == pytest.approx(-1e-3 * 50 / 350, rel=1e-6)
    assert m2[2] < m2[1] < m2[0] < 0
    with pytest.raises(iv.MeasurementError):
        iv.window_means(t, i, 0.0, 400 * period, period)        # past the waveform
    with pytest.raises(iv.MeasurementError):
        iv.window_means(t, np.full_like(t, np.nan), 0.0, 300 * period, period)


def test_two_sign_changes_fail():
    rl = 1e6
    pts = [iv.Point(1.0, 2e-6, 0.0, 5), iv.Point(1.1, 0.5e-6, 0.0, 5),
           iv.Point(1.2, 3e-6, 0.0, 5), iv.Point(1.3, 0.1e-6, 0.0, 5)]
    with pytest.raises(iv.MeasurementError):
        iv.crossing_from_points(pts, rl)


def test_net_current_rising_fails():
    # rectifier current rising faster than the load: net goes from <= 0 to > 0
    calls = []

    def run(v):
        calls.append(v)
        return iv.Point(v=v, i=(v - 1.0) * 20e-6 + 1e-6, residual=0.0, windows=5)
    with pytest.raises(iv.MeasurementError):
        iv.find_crossing(run, 1e6, 0.9, 0.1, v_max=1.2, v_min=0.8)


@pytest.mark.parametrize("near", [0.5, 1.5])
def test_estimate_takes_the_root_nearest(near):
    # constant 1 uA against a load with two crossings, 0.4 V and 1.6 V
    load = iv.LoadLine(rl=1e12, extra=lambda v: 1e-6 + 1e-6 * (v - 0.4) * (v - 1.6))
    est = iv._estimate([iv.Point(1.0, 1e-6, 0.0, 5)], load, 0.0, 2.0, near)
    assert est == pytest.approx(0.4 if near < 1.0 else 1.6, abs=1e-5)


def test_find_crossing_with_a_poor_model_still_closes():
    # a rectifier with a kink: the secant model misses, bisection takes over
    rl = 1e6

    def rect(v):
        return 5e-6 if v < 1.42 else 5e-6 - (v - 1.42) * 400e-6

    calls = []

    def run(v):
        calls.append(v)
        return iv.Point(v=v, i=rect(v), residual=0.0, windows=5)
    c = iv.find_crossing(run, rl, 1.0, 0.3, v_max=2.0)
    want = 1.42 + (5e-6 - 1.43e-6) / 401e-6
    assert c.below.v < want < c.above.v and c.above.v - c.below.v <= 0.005 + 1e-12
    assert c.v == pytest.approx(want, abs=5e-3)
    assert len(calls) <= 16


def test_load_line_adds_the_extra_current():
    load = iv.LoadLine(rl=1e6, extra=lambda v: 0.25e-6)
    assert load.current(1.5) == pytest.approx(1.75e-6)
    p = iv.Point(1.5, 2.0e-6, 0.0, 5)
    assert iv.net_current(p, load) == pytest.approx(0.25e-6)
    assert iv.net_current(p, 1e6) == pytest.approx(0.5e-6)
    with pytest.raises(iv.MeasurementError):
        iv.LoadLine(rl=-1.0)


def test_estimate_through_three_points_is_the_parabola_root():
    # i = 3 uA - 1 uA/V^2 (v - 1)^2 against 1 Mohm: the crossing solves v^2 - v - 2 = 0, v = 2;
    # the line through the two upper points alone gives 1.9935 V
    pts = [iv.Point(v, (3.0 - (v - 1.0) ** 2) * 1e-6, 0.0, 5) for v in (1.9, 2.2, 1.5)]
    load = iv.LoadLine(rl=1e6)
    assert iv._estimate(pts, load, 1.9, 2.2, 2.05) == pytest.approx(2.0, abs=1e-4)
    assert iv._estimate(pts[:2], load, 1.9, 2.2, 2.05) == pytest.approx(1.9935, abs=1e-3)


def test_find_crossing_on_a_bent_rectifier():
    # the current bends down fast above 1.62 V, as the rectifier's near the clamp: the crossing
    # is closed from both sides and lies inside its bracket
    rl = 1e6

    def rect(v):
        return 2.2e-6 - 2e-6 * (v - 1.55) - 40e-6 * max(v - 1.62, 0.0) ** 2

    calls = []

    def run(v):
        calls.append(v)
        return iv.Point(v=v, i=rect(v), residual=0.0, windows=5)
    c = iv.find_crossing(run, rl, 1.60, 0.1, v_max=2.0)
    lo, hi = c.below, c.above
    assert rect(lo.v) > lo.v / rl and rect(hi.v) <= hi.v / rl
    assert hi.v - lo.v <= 0.005 + 1e-12 and lo.v < c.v < hi.v
    assert len(calls) <= 6
