"""Load line of the rectifier benches: the limiter and detector staircase, its interpolation, and
the crossing of a made-up rectifier with VOUT/RL plus that current."""
import math

import numpy as np
import pytest

from rfwake import iv, loadline

RL = 1e6


def clamp_current(v):
    # made-up limiter and detector: 0.3 uA flat, plus a clamp that grows e-fold every 12 mV
    # and passes 1 uA at 1.65 V
    return 0.3e-6 + 1e-6 * math.exp((v - 1.65) / 0.012)


def rect_current(v, i0=20e-6):
    # made-up rectifier: falls 10 uA per volt
    return i0 - 10e-6 * v


def exact_crossing(rect, load):
    a, b = 0.05, 2.0
    for _ in range(100):
        m = 0.5 * (a + b)
        if rect(m) - load(m) > 0:
            a = m
        else:
            b = m
    return 0.5 * (a + b)


def curve_of(fn, segments=((0.05, 1.40, 0.05), (1.40, 2.00, 0.01)), unsettled=()):
    holds = [loadline.Hold(v=v, i=fn(v), residual=0.0, settled=round(v, 4) not in unsettled)
             for v in loadline.levels(segments)]
    return loadline.LoadCurve(holds)


def runner(rect, calls):
    def run(v):
        calls.append(v)
        return iv.Point(v=v, i=rect(v), residual=0.0, windows=5)
    return run


@pytest.mark.parametrize("i0,v_start", [(20e-6, 1.50), (20e-6, 1.95), (14e-6, 1.0), (14e-6, 1.6)])
def test_crossing_with_limiter_and_detector_known_answer(i0, v_start):
    curve = curve_of(clamp_current)
    line = loadline.load_line(RL, curve)
    rect = lambda v: rect_current(v, i0)
    want = exact_crossing(rect, lambda v: v / RL + clamp_current(v))
    calls = []
    c = iv.find_crossing(runner(rect, calls), line, v_start, 0.1, v_max=curve.v_high,
                         v_min=curve.v_low)
    assert c.below.v < want < c.above.v
    assert c.above.v - c.below.v <= 0.005 + 1e-12
    assert c.v == pytest.approx(want, abs=1e-3)
    assert len(calls) <= 8
    # a factor of 2 in either part of the load, or a swapped sign, moves the answer well
    # beyond 1 mV
    for wrong in (lambda v: v / RL + 2 * clamp_current(v),
                  lambda v: 2 * v / RL + clamp_current(v),
                  lambda v: v / RL - clamp_current(v)):
        assert abs(exact_crossing(rect, wrong) - want) > 0.005


def test_known_answers_of_the_two_cases():
    # in the clamp: 20 uA - 10 uA/V * v = v/RL + 0.3 uA + 1 uA exp((v - 1.65)/12 mV)
    v = exact_crossing(rect_current, lambda x: x / RL + clamp_current(x))
    assert v == pytest.approx(1.6548, abs=2e-4)
    # below it, where the detector's 0.3 uA is a fifth of the load: 14 uA - 10 uA/V * v
    # = v/RL + 0.3 uA gives 13.7/11 V
    v2 = exact_crossing(lambda x: rect_current(x, 14e-6), lambda x: x / RL + clamp_current(x))
    assert v2 == pytest.approx(13.7 / 11, abs=2e-4)


def test_log_interpolation_follows_the_clamp():
    curve = curve_of(clamp_current)
    for v in (1.603, 1.655, 1.687, 1.731):
        assert curve.current(v) == pytest.approx(clamp_current(v), rel=0.02)
    # linear interpolation where a hold is not positive
    holds = [loadline.Hold(0.1, -2e-9, 0.0, True), loadline.Hold(0.2, 6e-9, 0.0, True)]
    assert loadline.LoadCurve(holds).current(0.15) == pytest.approx(2e-9)


def test_load_outside_the_sweep_fails():
    curve = curve_of(clamp_current)
    with pytest.raises(iv.MeasurementError):
        curve.current(2.05)
    with pytest.raises(iv.MeasurementError):
        curve.current(0.0)
    # no clamp, and 5 uA from the rectifier: the crossing (4.7 V) lies beyond the sweep
    flat = curve_of(lambda v: 0.3e-6)
    calls = []
    with pytest.raises(iv.MeasurementError):
        iv.find_crossing(runner(lambda v: 5e-6, calls), loadline.load_line(RL, flat), 1.9, 0.1,
                         v_max=flat.v_high, v_min=flat.v_low)
    assert max(calls) == pytest.approx(2.0)


def test_unsettled_hold_at_the_crossing_fails_elsewhere_not():
    rect = rect_current
    want = exact_crossing(rect, lambda v: v / RL + clamp_current(v))
    # unsettled far from the crossing: measured
    curve = curve_of(clamp_current, unsettled=(0.55,))
    c = iv.find_crossing(runner(rect, []), loadline.load_line(RL, curve), 1.6, 0.1,
                         v_max=curve.v_high, v_min=curve.v_low)
    assert c.v == pytest.approx(want, abs=1e-3)
    # unsettled on the interval that holds it: fails
    k = math.floor(want / 0.01 + 1e-9) * 0.01
    curve2 = curve_of(clamp_current, unsettled=(round(k, 4),))
    with pytest.raises(loadline.UnsettledLoad):
        iv.find_crossing(runner(rect, []), loadline.load_line(RL, curve2), 1.6, 0.1,
                         v_max=curve2.v_high, v_min=curve2.v_low)


def test_garbled_holds_fail():
    good = [loadline.Hold(1.0, 1e-7, 0.0, True), loadline.Hold(1.1, 2e-7, 0.0, True)]
    with pytest.raises(iv.MeasurementError):
        loadline.LoadCurve(good[:1])
    assert loadline.LoadCurve(list(reversed(good))).current(1.05) == \
        loadline.LoadCurve(good).current(1.05)
    with pytest.raises(iv.MeasurementError):
        loadline.LoadCurve([good[0], loadline.Hold(1.1, float("nan"), 0.0, True)])
    with pytest.raises(iv.MeasurementError):
        loadline.LoadCurve([good[0], loadline.Hold(1.0, 2e-7, 0.0, True)])


def staircase_wave(levels_v, hold, tau, current_of, n_per_hold=400):
    t = np.linspace(0.0, len(levels_v) * hold, len(levels_v) * n_per_hold + 1)
    i = np.empty_like(t)
    prev = 0.0
    for k, v in enumerate(levels_v):
        m = (t >= k * hold) & (t <= (k + 1) * hold)
        target = current_of(v)
        i[m] = target + (prev - target) * np.exp(-(t[m] - k * hold) / tau)
        prev = target
    return t, i


def test_read_holds_known_answer():
    steps = loadline.levels(((1.60, 1.70, 0.01),))
    assert len(steps) == 11 and steps[0] == 1.6 and steps[-1] == 1.7
    t, i = staircase_wave(steps, 200e-6, 20e-6, clamp_current)
    holds = loadline.read_holds(t, i, steps, 200e-6)
    assert [h.v for h in holds] == steps
    assert all(h.settled for h in holds)
    for h in holds:
        assert h.i == pytest.approx(clamp_current(h.v), rel=1e-3)
    # a gate node five times slower does not settle within the hold
    t2, i2 = staircase_wave(steps, 200e-6, 100e-6, clamp_current)
    slow = loadline.read_holds(t2, i2, steps, 200e-6)
    assert not any(h.settled for h in slow[1:])


def test_read_holds_missing_or_garbled_fails():
    steps = loadline.levels(((1.60, 1.70, 0.01),))
    t, i = staircase_wave(steps, 200e-6, 20e-6, clamp_current)
    with pytest.raises(iv.MeasurementError):           # ends before the last hold
        loadline.read_holds(t[: len(t) // 2], i[: len(t) // 2], steps, 200e-6)
    bad = i.copy()
    bad[1000] = np.nan
    with pytest.raises(iv.MeasurementError):
        loadline.read_holds(t, bad, steps, 200e-6)
    with pytest.raises(iv.MeasurementError):
        loadline.read_holds(t, i[:-1], steps, 200e-6)
    with pytest.raises(iv.MeasurementError):
        loadline.read_holds(t, i, steps[:1], 200e-6)


def test_pwl_staircase():
    text = loadline.pwl([0.5, 0.6], 100e-6)
    assert text.split() == ["0", "0", "1e-06", "0.500000", "0.0001", "0.500000",
                            "0.000101", "0.600000", "0.0002", "0.600000"]


def test_hold_tolerance_follows_the_load_line():
    # a 25 nA detector current relaxing from 225 nA with 50 us: residual about 4.2 nA at the
    # 0.4 V hold, above its own 1.1 nA and the 1 Mohm load line's 3 nA, below 10 kohm's 201 nA
    hold = 200e-6
    t = np.linspace(0.0, 2 * hold, 4001)
    i = 25e-9 + 200e-9 * np.exp(-(t % hold) / 50e-6) * (t >= hold)
    h = loadline.read_holds(t, i, [0.375, 0.4], hold)[1]
    assert h.residual == pytest.approx(4.19e-9, rel=0.01)
    assert not h.settled
    assert loadline.read_holds(t, i, [0.375, 0.4], hold, rl=10e3)[1].settled
    assert not loadline.read_holds(t, i, [0.375, 0.4], hold, rl=1e6)[1].settled


def test_levels_step_down_and_up():
    assert loadline.levels(((1.0, 0.9, 0.05),)) == [1.0, 0.95, 0.9]
    assert loadline.levels(((0.8, 0.9, 0.05), (0.9, 1.0, 0.1))) == [0.8, 0.85, 0.9, 1.0]
    with pytest.raises(ValueError):
        loadline.levels(((0.8, 1.0, 0.1), (1.0, 0.8, 0.1)))
    with pytest.raises(ValueError):
        loadline.levels(((0.8, 1.0, 0.0),))
