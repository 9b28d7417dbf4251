"""Deck fragments shared by the benches that drive the whole front end."""
from __future__ import annotations

import math
import os
from pathlib import Path
from typing import Mapping

from rfwake import ports

ROOT = Path(__file__).resolve().parents[1]


def cm_scale(env: Mapping[str, str] = os.environ) -> float:
    """The match's shunt capacitor over its nominal value: a corner's parameter cm_scale (the
    match's sensitivity run), else 1."""
    text = env.get("SIGNOFF_CM_SCALE")
    if text is None:
        return 1.0
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"cm_scale is not a number: {text!r}") from None
    if not (math.isfinite(value) and 0.5 <= value <= 2.0):
        raise ValueError(f"cm_scale must lie within 0.5 to 2, got {value}")
    return value


def rf_ports(p_total_dbm: float, phase_rad: float, rfp: str = "RFP", rfn: str = "RFN") -> list[str]:
    """Two 50 ohm sources, half the total available power each, port B = port A + phase, each
    through one rf_match (benches/match.inc) onto the rectifier's inputs."""
    drive = ports.port_drive(p_total_dbm, phase_rad)
    scale = cm_scale()
    return [
        f"* ports: {p_total_dbm:g} dBm in total, phase difference {phase_rad:.6f} rad",
        f"VPA SRCA 0 SIN({drive.sin_args('A')})",
        "RSA SRCA PA 50",
        f"XMA PA {rfp} 0 rf_match cm_scale={scale:g}",
        f"VPB SRCB 0 SIN({drive.sin_args('B')})",
        "RSB SRCB PB 50",
        f"XMB PB {rfn} 0 rf_match cm_scale={scale:g}",
    ]


def trim_bits(code: int) -> tuple[int, int, int, int]:
    """(T3, T2, T1, T0) of a 4-bit code; a code outside 0..15 is an error."""
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"trim code must be a whole number 0..15, got {code}")
    return tuple((int(code) >> k) & 1 for k in (3, 2, 1, 0))


def host_side(vpu: float, vref: float, rref: float, code: int, vout: str = "VOUT") -> list[str]:
    """WAKE pulled up to vpu through 47 kohm with 10 pF; VREF through rref; trim straps to VOUT (1)
    or ground (0) through 10 kohm."""
    lines = [
        "* host side: WAKE pull-up, VREF through its source resistance, trim straps",
        f"VPU PU 0 DC {vpu:.6g}",
        "RPU PU WAKE 47k",
        "CPU WAKE 0 10p",
        f"VVR VRS 0 DC {vref:.6g}",
        f"RVR VRS VREF {rref:.6g}",
    ]
    for name, bit in zip(("T3", "T2", "T1", "T0"), trim_bits(code)):
        lines.append(f"R{name} {name} {vout if bit else '0'} 10k")
    return lines


def rect_initial_state(v0: float) -> str:
    """.ic line that starts the rectifier's internal nodes near their state at VOUT = v0.

    Without it the operating point leaves the floating sub-circuit nodes of stages 2 and 3 near
    0 V (leakage division), far below their stage's low rail, and their weak clamp devices lift
    them by only about 0.15 mV a cycle: thousands of cycles before the stage works. Rails at
    k/3 of v0; main nodes mid-rail; NMOS sub-circuit nodes at the low rail (their minimum; the
    clamp then lifts them by Vp within a few cycles); PMOS sub-circuit nodes at the high rail.
    """
    ics = [f"v(xdut.r1)={v0 / 3:.5f}", f"v(xdut.r2)={2 * v0 / 3:.5f}"]
    for k in (1, 2, 3):
        vl, vh = (k - 1) * v0 / 3, k * v0 / 3
        ics += [f"v(xdut.na{k})={vl:.5f}", f"v(xdut.nb{k})={vl:.5f}",
                f"v(xdut.a{k})={(vl + vh) / 2:.5f}", f"v(xdut.b{k})={(vl + vh) / 2:.5f}",
                f"v(xdut.pa{k})={vh:.5f}", f"v(xdut.pb{k})={vh:.5f}"]
    return ".ic " + " ".join(ics)


def rf_path_circuit(header: str, netlist: str, p_total_dbm: float, phase_rad: float,
                    v_force: float) -> list[str]:
    """The RF path alone (spice/rf_path.sp) behind the two matched ports, VOUT on 100 pF and forced
    to v_force through 10 ohm, the rectifier's nodes started near their state at v_force. No
    analysis lines: the bench adds its own."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/rect_npn.sp'}",
        f".include {ROOT / 'spice/rect_wells.sp'}",
        f".include {ROOT / 'spice/rf_path.sp'}",
        f".include {ROOT / 'benches/match.inc'}",
        *rf_ports(p_total_dbm, phase_rad),
        "Xdut RFP RFN VOUT 0 rf_path",
        "CL VOUT 0 100p",
        "RF VOUT VF 10",
        f"VFORCE VF 0 DC {v_force:.6f}",
        rect_initial_state(v_force),
    ]


def rect_state_ic(voltages: dict[str, float]) -> str:
    """.ic line from node voltages by name (for instance 'xdut.a1'), to start a forced point from
    the end state of a nearby one."""
    if not voltages:
        raise ValueError("no node voltages for the .ic line")
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in voltages.items())


def rf_path_circuit_from_state(header: str, netlist: str, p_total_dbm: float, phase_rad: float,
                               v_force: float, voltages: dict[str, float]) -> list[str]:
    """rf_path_circuit with the rectifier started from the given node voltages instead of the
    k/3 estimate."""
    lines = rf_path_circuit(header, netlist, p_total_dbm, phase_rad, v_force)
    if not lines[-1].startswith(".ic "):
        raise ValueError("rf_path_circuit no longer ends with its .ic line")
    return lines[:-1] + [rect_state_ic(voltages)]


def load_circuit(header: str, netlist: str, vpu: float, vref: float, rref: float, code: int,
                 pwl: str) -> list[str]:
    """The limiter and the detector on VOUT, with the host side, VOUT forced through 10 ohm by
    VLOAD with the given PWL points. Instance names match spice/rfwake.sp (xdut.xlim, xdut.xdet),
    so a state taken here starts the whole circuit. No analysis lines."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/detector.sp'}",
        ".subckt load_path VOUT VSS VREF T3 T2 T1 T0 WAKE",
        "Xlim VOUT VSS limiter",
        "Xdet VOUT VSS VREF T3 T2 T1 T0 WAKE detector",
        ".ends load_path",
        "Xdut VOUT 0 VREF T3 T2 T1 T0 WAKE load_path",
        f"VLOAD VS 0 PWL({pwl})",
        "RS VS VOUT 10",
        *host_side(vpu, vref, rref, code),
    ]
