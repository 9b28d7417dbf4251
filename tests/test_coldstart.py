"""Readings of the cold-start bench on waveforms with known answers."""
import math

import numpy as np
import pytest

from rfwake import coldstart

T = np.linspace(0.0, 100e-6, 1001)


def test_crossing_known_answer():
    v = 2e4 * T                      # 20 mV/us
    assert coldstart.first_crossing(T, v, 1.0, rising=True) == pytest.approx(50e-6, rel=1e-9)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.first_crossing(T, v, 1.0, rising=False)


def test_crossing_edges_and_order():
    # up through 1 V at 20 us, down at 40 us, up again at 70 us
    v = np.interp(T, [0, 10e-6, 30e-6, 50e-6, 60e-6, 80e-6], [0, 0.5, 1.5, 0.5, 0.5, 1.5])
    assert coldstart.first_crossing(T, v, 1.0, True) == pytest.approx(20e-6, rel=1e-6)
    assert coldstart.first_crossing(T, v, 1.0, False) == pytest.approx(40e-6, rel=1e-6)
    assert coldstart.first_crossing(T, v, 1.0, True, after=25e-6) == pytest.approx(70e-6, rel=1e-6)
    # the same edges the other way round in time
    w = v[::-1]
    assert coldstart.first_crossing(T, w, 1.0, False) == pytest.approx(30e-6, rel=1e-6)
    assert coldstart.first_crossing(T, w, 1.0, True) == pytest.approx(60e-6, rel=1e-6)


def test_wake_time():
    vpu = 1.8
    wake = np.where(T < 30e-6, vpu, 0.1)
    got = coldstart.wake_time(T, wake, vpu)
    assert 29.9e-6 < got < 30.1e-6
    # a line that never falls, or one that starts low, fails
    with pytest.raises(coldstart.ColdStartError):
        coldstart.wake_time(T, np.full_like(T, vpu), vpu)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.wake_time(T, np.full_like(T, 0.2), vpu)
    # the level is 0.5 VPU, not a fixed voltage: a fall from VPU at 30 us to 0.8 V at 40 us
    # passes 0.9 V at 39 us, and a fall that stops at 1.0 V never asserts
    ramp = np.interp(T, [0, 30e-6, 40e-6, 100e-6], [vpu, vpu, 0.8, 0.8])
    assert coldstart.wake_time(T, ramp, vpu) == pytest.approx(39e-6, rel=1e-6)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.wake_time(T, np.interp(T, [0, 30e-6, 40e-6], [vpu, vpu, 1.0]), vpu)


def test_rise_rate_known_answer():
    # 100 mV/us to 0.6 V, then 15 mV/us
    v = np.where(T < 6e-6, 1e5 * T, 0.6 + 1.5e4 * (T - 6e-6))
    assert coldstart.rise_rate(T, v, 0.6, 0.9) == pytest.approx(1.5e4, rel=1e-6)
    assert coldstart.rise_rate(T, v, 0.3, 0.6) == pytest.approx(1e5, rel=1e-6)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.rise_rate(T, v, 0.9, 0.6)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.rise_rate(T, v, 0.6, 2.5)


@pytest.mark.parametrize("t, x", [
    (T, np.full(T.size - 1, 1.0)),
    (T[::-1], T),
    (T, np.where(T > 50e-6, math.nan, T)),
    ([0.0], [1.0]),
])
def test_garbled_waveforms_fail(t, x):
    with pytest.raises(coldstart.ColdStartError):
        coldstart.first_crossing(t, x, 0.5, True)


def test_charge_known_answer():
    # 2 uA for 10 us is 20 pC; a ramp from 0 to 4 uA over 100 us is 200 pC
    assert coldstart.charge(T, np.full_like(T, 2e-6), 20e-6, 30e-6) == pytest.approx(20e-12, rel=1e-9)
    assert coldstart.charge(T, 4e-2 * T, 0.0, 100e-6) == pytest.approx(200e-12, rel=1e-9)
    # ends between samples, and the sign of the current kept
    assert coldstart.charge(T, -4e-2 * T, 10.05e-6, 20.05e-6) == pytest.approx(
        -4e-2 * 0.5 * (20.05e-6 ** 2 - 10.05e-6 ** 2), rel=1e-9)
    for t0, t1 in ((30e-6, 20e-6), (-1e-6, 20e-6), (0.0, 101e-6), (0.0, math.nan)):
        with pytest.raises(coldstart.ColdStartError):
            coldstart.charge(T, np.full_like(T, 2e-6), t0, t1)


def test_value_at():
    v = 2e4 * T
    assert coldstart.value_at(T, v, 25.05e-6) == pytest.approx(0.501, rel=1e-9)
    for when in (-1e-6, 101e-6, math.nan):
        with pytest.raises(coldstart.ColdStartError):
            coldstart.value_at(T, v, when)
