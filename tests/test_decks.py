"""Tests of the shared deck fragments: trim bits and port sources."""
import math
import re

import pytest

from rfwake import decks


def test_trim_bits_order():
    assert decks.trim_bits(8) == (1, 0, 0, 0)      # mid code: T3 only
    assert decks.trim_bits(1) == (0, 0, 0, 1)      # LSB is T0, not T3
    assert decks.trim_bits(11) == (1, 0, 1, 1)
    for bad in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            decks.trim_bits(bad)


def test_host_side_straps():
    lines = decks.host_side(1.8, 0.6, 100e3, 9)
    assert "RT3 T3 VOUT 10k" in lines and "RT0 T0 VOUT 10k" in lines
    assert "RT2 T2 0 10k" in lines and "RT1 T1 0 10k" in lines


def test_rf_ports_phase_and_amplitude():
    lines = decks.rf_ports(-10.0, math.pi)
    sa = next(l for l in lines if l.startswith("VPA"))
    sb = next(l for l in lines if l.startswith("VPB"))
    amp_a = float(re.search(r"SIN\(0 (\S+)", sa).group(1))
    ph_b = float(sb.rstrip(")").split()[-1])
    assert amp_a == pytest.approx(2 * math.sqrt(50 * 1e-4), rel=1e-6)   # 0.1414 V at -10 dBm
    assert ph_b == pytest.approx(180.0)


def test_cm_scale_from_the_corner():
    assert decks.cm_scale({}) == 1.0
    assert decks.cm_scale({"SIGNOFF_CM_SCALE": "0.9"}) == 0.9
    assert decks.cm_scale({"SIGNOFF_CM_SCALE": "1.1"}) == 1.1
    for bad in ("", "ten", "0.1", "nan", "-1"):
        with pytest.raises(ValueError):
            decks.cm_scale({"SIGNOFF_CM_SCALE": bad})


def test_rf_ports_pass_the_scale_to_both_matches(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CM_SCALE", "0.9")
    lines = decks.rf_ports(-10.0, 3.14159)
    assert [ln for ln in lines if ln.startswith("XM")] == [
        "XMA PA RFP 0 rf_match cm_scale=0.9", "XMB PB RFN 0 rf_match cm_scale=0.9"]
    monkeypatch.delenv("SIGNOFF_CM_SCALE")
    assert "XMA PA RFP 0 rf_match cm_scale=1" in decks.rf_ports(-10.0, 3.14159)
