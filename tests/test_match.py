"""The rectifier's input phasors and the L-match arithmetic."""
import math

import numpy as np
import pytest

from rfwake import match

F = 954e6
W = 2 * math.pi * F


def waves(r, c, amplitude=0.5, periods=20, steps=160, harmonic=0.0):
    t = np.linspace(0.0, periods / F, periods * steps + 1)
    v = amplitude * np.sin(W * t) + harmonic * np.sin(3 * W * t)
    # current into R // C driven by v's fundamental
    i = amplitude / r * np.sin(W * t) + amplitude * W * c * np.cos(W * t)
    return t, v, i


def test_recovers_parallel_rc():
    t, v, i = waves(1100.0, 0.33e-12, harmonic=0.05)
    vp = match.fundamental(t, v, F, 5 / F, 15 / F)
    ip = match.fundamental(t, i, F, 5 / F, 15 / F)
    assert abs(vp) == pytest.approx(0.5, rel=1e-4)
    r, c = match.parallel_rc(vp, ip, F)
    assert r == pytest.approx(1100.0, rel=1e-3)
    assert c == pytest.approx(0.33e-12, rel=1e-3)


def test_swapped_current_sign_fails():
    t, v, i = waves(1100.0, 0.33e-12)
    vp = match.fundamental(t, v, F, 0.0, 10 / F)
    with pytest.raises(match.MatchError):
        match.parallel_rc(vp, match.fundamental(t, -i, F, 0.0, 10 / F), F)


def test_inductive_input_reads_negative_capacitance():
    t = np.linspace(0.0, 10 / F, 1601)
    v = np.sin(W * t)
    i = np.sin(W * t) / 1000.0 - np.cos(W * t) / (W * 40e-9)
    r, c = match.parallel_rc(match.fundamental(t, v, F, 0, 10 / F),
                             match.fundamental(t, i, F, 0, 10 / F), F)
    assert r == pytest.approx(1000.0, rel=1e-3) and c < 0


def test_window_must_be_whole_periods_and_inside():
    t, v, _ = waves(1000.0, 0.3e-12)
    with pytest.raises(match.MatchError):
        match.fundamental(t, v, F, 0.0, 2.5 / F)
    with pytest.raises(match.MatchError):
        match.fundamental(t, v, F, 15 / F, 25 / F)
    with pytest.raises(match.MatchError):
        match.fundamental(t[:2], v[:2], F, 0.0, 1 / F)
    bad = v.copy()
    bad[7] = np.nan
    with pytest.raises(match.MatchError):
        match.fundamental(t, bad, F, 0.0, 10 / F)


def test_lmatch_known_answer():
    # the ff_hot input of the schematic: 1073 ohm, 0.344 pF -> Q 4.52, 37.7 nH, Ct 0.703 pF
    m = match.lmatch(1073.0, 0.344e-12, F)
    assert m.q == pytest.approx(math.sqrt(1073.0 / 50 - 1), rel=1e-12)
    assert m.l_h == pytest.approx(37.72e-9, rel=2e-3)
    assert m.c_total_f == pytest.approx(0.7032e-12, rel=2e-3)
    assert m.cm_f == pytest.approx(0.3592e-12, rel=5e-3)
    assert m.rl_ohm == pytest.approx(W * m.l_h / 30, rel=1e-12)


def test_lmatch_refuses_what_it_cannot_build():
    with pytest.raises(match.MatchError):
        match.lmatch(40.0, 0.1e-12, F)
    with pytest.raises(match.MatchError):
        match.lmatch(1000.0, 1e-12, F)
    with pytest.raises(match.MatchError):
        match.lmatch(1000.0, -0.1e-12, F)
