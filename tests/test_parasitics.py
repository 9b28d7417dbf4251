"""The project's copies of the kit's well diodes (spice/parasitics.sp) against the kit's cards:
the same capacitance below the knee, a smooth forward current, and a transient past the knee."""
import math

import numpy as np
import pytest

from kitdeck import ROOT, header, pdk_root, run
from rfwake.ngspice import SimulationError, parse_measures

F = 954e6
BIASES = [round(-1.8 + 0.1 * k, 2) for k in range(21)]        # -1.8 to 0.2 V
TEMPS = (0.0, 27.0, 70.0)
CORNERS = [("tt", t) for t in TEMPS] + [("ss", 0.0), ("ff", 70.0)]

# (project card, kit card, area um^2, perimeter um): rect's main p-well, deep n-well, PMOS n-well
PW2DN = ("rfwake_diode_pw2dn", "sky130_fd_pr__model__parasitic__diode_pw2dn", 8.65, 13.46)
PS2DN = ("rfwake_diode_ps2dn", "sky130_fd_pr__model__parasitic__diode_ps2dn", 288.0, 72.0)
PS2NW = ("rfwake_diode_ps2nw", "sky130_fd_pr__model__parasitic__diode_ps2nw", 105.7, 46.4)


def ps2nw_kit() -> list[str]:
    """The kit's ps2nw card from the ngspice library with its tt multipliers."""
    ngspice = pdk_root() / "ngspice"
    return [f".include {ngspice / 'corners/tt/nonfet.spice'}",
            f".include {ngspice / 'parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice'}"]


def instance(name: str, anode: str, card: str, area: float, perim: float) -> str:
    if card == PS2NW[1]:
        return f"D{name} {anode} 0 {card} area={area} pj={perim}"
    return f"X{name} {anode} 0 {card} area={area} perim={perim}"


def capacitances(tmp_path, diode, process: str, temp: float) -> dict:
    """C (F) of the project and the kit card at every bias of BIASES, from a 954 MHz AC run."""
    project, kit, area, perim = diode
    lines = [f"* C-V {project} {process} {temp:g} C", *header(process, temp),
             f".include {ROOT / 'spice/parasitics.sp'}"]
    if kit == PS2NW[1]:
        lines += ps2nw_kit()
    lines += ["VP p 0 dc 0 ac 1", "VK k 0 dc 0 ac 1",
              instance("p", "p", project, area, perim), instance("k", "k", kit, area, perim),
              ".control", "set num_threads=1"]
    for j, v in enumerate(BIASES):
        lines += [f"alter vp dc={v}", f"alter vk dc={v}", f"ac lin 1 {F:g} {F:g}",
                  f"let cp{j} = -imag(i(vp))/(2*pi*{F:g})", f"let ck{j} = -imag(i(vk))/(2*pi*{F:g})",
                  f"print cp{j} ck{j}"]
    lines += [".endc", ".end"]
    out, _ = run(tmp_path, f"cv_{project}_{process}_{temp:g}", lines)
    names = [f"{c}{j}" for j in range(len(BIASES)) for c in ("cp", "ck")]
    m = parse_measures(out, names)
    return {"project": np.array([m[f"cp{j}"] for j in range(len(BIASES))]),
            "kit": np.array([m[f"ck{j}"] for j in range(len(BIASES))])}


def forward_current(tmp_path, card: str, area: float, perim: float, process="tt", temp=27.0):
    """Forward current (A) from 0.3 to 0.8 V in 5 mV steps."""
    lines = [f"* I-V {card}", *header(process, temp), f".include {ROOT / 'spice/parasitics.sp'}",
             "VA a 0 dc 0", instance("d", "a", card, area, perim),
             ".control", "set num_threads=1", "dc va 0.3 0.8 0.005", "write {raw} i(va)",
             ".endc", ".end"]
    _, data = run(tmp_path, f"iv_{card}", lines)
    return data["v(v-sweep)"], -data["i(va)"]


def smooth(i: np.ndarray, dv: float, n: float, temp: float) -> bool:
    """Positive, rising at every step, and with a log slope within a factor 2 of the ideal
    diode's 1/(n Vt) at every step."""
    if np.any(i <= 0):
        return False
    slope = np.diff(np.log(i)) / dv
    ideal = 1.0 / (n * 8.617333e-5 * (temp + 273.15))
    return bool(np.all(slope > 0.5 * ideal) and np.all(slope < 2.0 * ideal))


@pytest.mark.parametrize("diode", [PW2DN, PS2DN], ids=["pw2dn", "ps2dn"])
@pytest.mark.parametrize("process, temp", CORNERS)
def test_capacitance_is_the_kit_cards(tmp_path, diode, process, temp):
    c = capacitances(tmp_path, diode, process, temp)
    # main p-well: 8.3 fF at 0 V, tt (cj 3.824e-4 F/m^2, cjsw 3.743e-10 F/m)
    assert np.all(c["kit"] > 1e-15)
    assert np.all(np.abs(c["project"] / c["kit"] - 1) < 0.01)


def test_pw2dn_zero_bias_known_answer(tmp_path):
    c = capacitances(tmp_path, PW2DN, "tt", 30.0)
    zero = BIASES.index(0.0)
    assert c["project"][zero] == pytest.approx(3.824e-4 * 8.65e-12 + 3.743e-10 * 13.46e-6, rel=0.01)


@pytest.mark.parametrize("temp", TEMPS)
def test_ps2nw_capacitance_is_the_kit_cards_at_tt(tmp_path, temp):
    c = capacitances(tmp_path, PS2NW, "tt", temp)
    assert np.all(c["kit"] > 5e-15)
    assert np.all(np.abs(c["project"] / c["kit"] - 1) < 0.01)


@pytest.mark.parametrize("process, scale", [("ss", 1.02e-4 / 9e-5), ("ff", 7.76e-5 / 9e-5)])
def test_ps2nw_follows_the_n_well_corner(tmp_path, process, scale):
    # cj and cjsw both scale with sw_nw_pw_cj, so C at every bias scales by its corner ratio
    tt = capacitances(tmp_path, PS2NW, "tt", 27.0)["project"]
    corner = capacitances(tmp_path, PS2NW, process, 27.0)["project"]
    assert np.all(np.abs(corner / tt / scale - 1) < 0.002)


def test_forward_current_is_smooth(tmp_path):
    v, i = forward_current(tmp_path, PW2DN[0], 8.65, 13.46)
    assert smooth(i, 0.005, 1.0791, 27.0)
    at = dict(zip(np.round(v, 3), i))
    assert at[0.5] == pytest.approx(8.6e-9, rel=0.05)
    assert at[0.6] == pytest.approx(0.31e-6, rel=0.05)
    assert at[0.7] == pytest.approx(11e-6, rel=0.05)


def test_kit_forward_current_is_quantised(tmp_path):
    # rs 900e-12 over the area: about 1e-10 ohm, and the current reads zero below 0.59 V
    _, i = forward_current(tmp_path, PW2DN[1], 8.65, 13.46)
    assert not smooth(i, 0.005, 1.0791, 27.0)


def test_ps2dn_forward_current_is_smooth(tmp_path):
    _, i = forward_current(tmp_path, PS2DN[0], 288.0, 72.0)
    assert smooth(i, 0.005, 1.0791, 27.0)


def test_smooth_rejects_steps_and_falls():
    v = np.arange(0.3, 0.8, 0.005)
    ideal = 1e-15 * np.exp(v / (1.0791 * 0.025852))
    assert smooth(ideal, 0.005, 1.0791, 27.0)
    assert not smooth(ideal[::-1], 0.005, 1.0791, 27.0)
    stepped = ideal.copy()
    stepped[50:] *= 3.0
    assert not smooth(stepped, 0.005, 1.0791, 27.0)
    assert not smooth(np.where(v < 0.59, 0.0, ideal), 0.005, 1.0791, 27.0)


def one_diode_transient(tmp_path, card: str, temp: float = 27.0):
    """One main p-well diode driven through 1 kohm by a 954 MHz sine, 30 cycles at 160 steps a
    cycle; returns the peak forward bias."""
    period = 1.0 / F
    step = float(f"{period / 160:.6g}")
    stop = float(f"{30 * period:.6g}")
    lines = [f"* one diode at 954 MHz, {card}", *header("tt", temp),
             f".include {ROOT / 'spice/parasitics.sp'}",
             f"VS s 0 sin(0 0.34 {F:g})", "RS s a 1k", instance("d", "a", card, 8.65, 13.46),
             ".control", "set num_threads=1", "option method=gear",
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "write {raw} v(a)", ".endc", ".end"]
    _, data = run(tmp_path, f"tran_{card}", lines)
    if data["time"][-1] < stop * (1 - 1e-9):
        raise SimulationError(f"transient stopped at {data['time'][-1]:.4g} s")
    return float(np.max(data["v(a)"]))


@pytest.mark.parametrize("temp", TEMPS)
def test_transient_runs_past_the_knee(tmp_path, temp):
    assert one_diode_transient(tmp_path, PW2DN[0], temp) > 0.3


def test_kit_card_stops_past_the_knee(tmp_path):
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        one_diode_transient(tmp_path, PW2DN[1])


@pytest.mark.parametrize("diode", [PW2DN, PS2DN, PS2NW], ids=["pw2dn", "ps2dn", "ps2nw"])
def test_current_alone_copy(tmp_path, diode):
    """c=0 (the overlay beside an extracted layout): no capacitance, and the same current as the
    full copy at 0.5 V forward and 1.5 V reverse, 70 C."""
    card, _, area, perim = diode
    lines = [f"* c=0 {card}", *header("tt", 70.0), f".include {ROOT / 'spice/parasitics.sp'}",
             "VF f 0 dc 0.5 ac 1", "VZ z 0 dc 0.5 ac 1",
             f"XF f 0 {card} area={area} perim={perim}",
             f"XZ z 0 {card} area={area} perim={perim} c=0",
             ".control", "set num_threads=1",
             f"ac lin 1 {F:g} {F:g}",
             f"let cf = -imag(i(vf))/(2*pi*{F:g})", f"let cz = -imag(i(vz))/(2*pi*{F:g})",
             "print cf cz", "op", "let iff = -i(vf)", "let izf = -i(vz)", "print iff izf",
             "alter vf dc=-1.5", "alter vz dc=-1.5", "op", "let ifr = -i(vf)", "let izr = -i(vz)",
             "print ifr izr", ".endc", ".end"]
    out, _ = run(tmp_path, f"c0_{card}", lines)
    m = parse_measures(out, ["cf", "cz", "iff", "izf", "ifr", "izr"])
    assert m["cf"] > 1e-15 * area * 0.03
    assert abs(m["cz"]) < 1e-6 * m["cf"]
    assert m["izf"] == pytest.approx(m["iff"], rel=1e-6) and m["iff"] > 0
    assert m["izr"] == pytest.approx(m["ifr"], rel=1e-6) and m["ifr"] < 0
