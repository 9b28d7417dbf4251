"""Port bookkeeping: amplitude from total power, phases of the two ports."""
import math

import pytest

from rfwake import ports


def test_amplitude_from_total_power():
    # -10 dBm total = 100 uW: Voc = 2 sqrt(50 * 100e-6) = 0.141421 V; each port carries 50 uW.
    d = ports.port_drive(-10.0, math.pi)
    assert d.amplitude == pytest.approx(0.1414214, rel=1e-6)
    assert ports.available_power(d.amplitude) == pytest.approx(50e-6, rel=1e-9)
    # 0 dBm: 1 mW total -> 0.447214 V
    assert ports.port_drive(0.0, math.pi).amplitude == pytest.approx(0.4472136, rel=1e-6)


def test_pi_is_antiphase_zero_is_in_phase():
    anti = ports.port_drive(-14.0, math.pi)
    assert anti.phase_a_deg == 0.0
    assert anti.phase_b_deg == pytest.approx(180.0)
    same = ports.port_drive(-14.0, 0.0)
    assert same.phase_b_deg == pytest.approx(0.0)
    q = ports.port_drive(-14.0, 0.75 * math.pi)
    assert q.phase_b_deg == pytest.approx(135.0)
    # the source text carries the phase of its own port
    assert anti.sin_args("B").split()[-1] == "180"
    assert anti.sin_args("A").split()[-1] == "0"


def test_instantaneous_difference_doubles_in_antiphase():
    d = ports.port_drive(-10.0, math.pi)
    w = 2 * math.pi * ports.F_CARRIER
    t = 0.25 / ports.F_CARRIER
    va = d.amplitude * math.sin(w * t + math.radians(d.phase_a_deg))
    vb = d.amplitude * math.sin(w * t + math.radians(d.phase_b_deg))
    assert va - vb == pytest.approx(2 * d.amplitude, rel=1e-9)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        ports.port_drive(float("nan"), math.pi)
    with pytest.raises(ValueError):
        ports.port_drive(-10.0, math.pi, r_source=0.0)
