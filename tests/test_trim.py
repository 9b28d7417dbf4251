"""Tests of the production trim search and the ramp-crossing reader (rfwake.trim)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rfwake import trim  # noqa: E402
from rfwake.ngspice import SimulationError, parse_measures  # noqa: E402

# unequal trips, rising about 8 mV a code; code 9 (1.0021 V) is nearest 1.00 V
PAIRS = [(7, 0.9862), (8, 0.9940), (9, 1.0021), (10, 1.0105)]


def test_nearest_code_same_in_both_orders():
    assert trim.nearest_code(PAIRS) == 9
    assert trim.nearest_code(list(reversed(PAIRS))) == 9


def test_nearest_code_other_side():
    pairs = [(5, 0.9951), (6, 1.0066)]   # below wins by 4.9 mV against 6.6 mV
    assert trim.nearest_code(pairs) == 5
    assert trim.nearest_code(pairs[::-1]) == 5


def test_tie_rule_lower_trip_in_both_orders():
    pairs = [(4, 0.996), (5, 1.004)]
    assert trim.nearest_code(pairs) == 4
    assert trim.nearest_code(pairs[::-1]) == 4


def test_estimate_code_direction_and_size():
    # trip 24 mV low at mid code -> 3 codes up; 16 mV high -> 2 codes down
    assert trim.estimate_code(0.976) == 11
    assert trim.estimate_code(1.016) == 6
    assert trim.estimate_code(0.5) == 15 and trim.estimate_code(1.5) == 0


def test_next_code_steps_until_bracketed():
    assert trim.next_code([(8, 0.9940)]) == 9
    assert trim.next_code([(8, 0.9940), (9, 1.0021)]) is None
    assert trim.next_code([(9, 1.0021)]) == 8
    assert trim.next_code([(15, 0.98)]) is None


@pytest.mark.parametrize("bad", [[], [(16, 1.0)], [(3, float("nan"))], [("8", 1.0)],
                                 [(8, 1.0), (8, 1.01)], [(8,)]])
def test_garbled_pairs_fail(bad):
    with pytest.raises(trim.TrimError):
        trim.nearest_code(bad)


def _ramp_wave():
    # WAKE released (1.8) until 10 us, falls linearly to 0 by 12 us, stays low, rises 30..32 us
    t = np.linspace(0, 40e-6, 4001)
    w = np.full_like(t, 1.8)
    w[(t > 10e-6) & (t < 12e-6)] = 1.8 * (12e-6 - t[(t > 10e-6) & (t < 12e-6)]) / 2e-6
    w[(t >= 12e-6) & (t <= 30e-6)] = 0.0
    m = (t > 30e-6) & (t < 32e-6)
    w[m] = 1.8 * (t[m] - 30e-6) / 2e-6
    return t, w


def test_crossing_known_edges():
    t, w = _ramp_wave()
    assert math.isclose(trim.crossing(t, w, 0.9, "falling"), 11e-6, rel_tol=1e-6)
    assert math.isclose(trim.crossing(t, w, 0.9, "rising"), 31e-6, rel_tol=1e-6)
    assert math.isclose(trim.crossing(t, w, 0.45, "falling"), 11.5e-6, rel_tol=1e-6)


def test_crossing_missing_edge_fails():
    t, w = _ramp_wave()
    with pytest.raises(trim.TrimError):
        trim.crossing(t, w, 0.9, "falling", after=20e-6)
    with pytest.raises(trim.TrimError):
        trim.crossing(t, np.full_like(t, 1.8), 0.9, "falling")
    with pytest.raises(trim.TrimError):
        trim.crossing(t, w, 0.9, "up")


def test_crossing_garbled_waveform_fails():
    t, w = _ramp_wave()
    w2 = w.copy()
    w2[5] = np.nan
    with pytest.raises(trim.TrimError):
        trim.crossing(t, w2, 0.9, "falling")
    with pytest.raises(trim.TrimError):
        trim.crossing(t[:-1], w, 0.9, "falling")


def test_value_at_and_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.8, 0.9, 1.0])
    assert math.isclose(trim.value_at(t, v, 1.5), 0.95)
    with pytest.raises(trim.TrimError):
        trim.value_at(t, v, 3.0)


def test_missing_or_garbled_measure_output_fails():
    assert parse_measures("vtrip_rise = 1.0021\n", ["vtrip_rise"])["vtrip_rise"] == 1.0021
    with pytest.raises(SimulationError):
        parse_measures("vtrip_rise = failed\n", ["vtrip_rise"])
    with pytest.raises(SimulationError):
        parse_measures("", ["vtrip_rise"])
