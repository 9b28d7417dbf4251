"""Port bookkeeping for the rectifier benches."""
from __future__ import annotations

import math
from dataclasses import dataclass

R_SOURCE = 50.0          # ohm, each port
F_CARRIER = 954e6        # Hz


def dbm_to_w(p_dbm: float) -> float:
    """Power in watts from dBm."""
    if not math.isfinite(p_dbm):
        raise ValueError(f"power must be finite, got {p_dbm}")
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


@dataclass(frozen=True)
class PortDrive:
    amplitude: float      # V, open-circuit peak of each port's source
    phase_a_deg: float    # degrees, port A
    phase_b_deg: float    # degrees, port B = A + phase difference
    p_total_w: float      # W, total available power of both ports

    def sin_args(self, port: str, freq: float = F_CARRIER) -> str:
        """ngspice SIN(...) argument list of one port's source: offset, amplitude, f, delay,
        damping, phase in degrees."""
        ph = {"A": self.phase_a_deg, "B": self.phase_b_deg}[port]
        return f"0 {self.amplitude:.9g} {freq:.9g} 0 0 {ph:.9g}"


def port_drive(p_total_dbm: float, phase_diff_rad: float, r_source: float = R_SOURCE) -> PortDrive:
    """Amplitudes and phases of the two ports for a total available power and a phase difference."""
    if r_source <= 0:
        raise ValueError("source resistance must be positive")
    if not math.isfinite(phase_diff_rad):
        raise ValueError("phase difference must be finite")
    p = dbm_to_w(p_total_dbm)
    amp = 2.0 * math.sqrt(r_source * p)
    return PortDrive(amplitude=amp, phase_a_deg=0.0,
                     phase_b_deg=math.degrees(phase_diff_rad), p_total_w=p)


def available_power(amplitude: float, r_source: float = R_SOURCE) -> float:
    """Available power of one source of open-circuit peak `amplitude` behind r_source."""
    return amplitude ** 2 / (8.0 * r_source)
