"""The npn overlay adds transport, not capacitance, at its -10 dBm operating bias."""
import pytest

from kitdeck import ROOT, header, run
from rfwake.ngspice import parse_measures

F = 954e6

# Cycle means of the RF path's nodes at -10 dBm, phase pi, VOUT forced to 0.47 V (near the
# rect_m10 crossing), tt, over the last 100 of 1,200 RF cycles. RFP and RFN sit at 0 V through
# the match's inductors.
BIAS = {"RFP": 0.0, "RFN": 0.0, "VOUT": 0.47, "R1": 0.1651, "R2": 0.3213,
        "A1": 0.0488, "B1": 0.0488, "NA1": 0.1965, "NB1": 0.1965,
        "A2": 0.2054, "B2": 0.2054, "NA2": 0.3536, "NB2": 0.3536,
        "A3": 0.3574, "B3": 0.3574, "NA3": 0.5061, "NB3": 0.5062}
BODIES = ("NA1", "NA3")
TOLERANCE = 0.01


def kit_copy(tmp_path):
    """spice/rect_npn.sp with every device placed as the kit's npn subcircuit, m = n+ area."""
    text = (ROOT / "spice/rect_npn.sp").read_text()
    top = text.index(".subckt rect_npn ")
    body = text[top:].replace(" rect_npn_transport area=", " sky130_fd_pr__npn_05v5_W1p00L1p00 m=")
    if "rect_npn_transport area=" in body or body.count("sky130_fd_pr__npn_05v5_W1p00L1p00 m=") != 24:
        raise AssertionError("the overlay's 24 devices were not all replaced")
    path = tmp_path / "rect_npn_kit.sp"
    path.write_text(text[:top] + body)
    return path


def body_capacitance(tmp_path, name: str, overlay) -> dict:
    """Capacitance (F) of each body node in BODIES at 954 MHz, every rect net held at its bias."""
    lines = [f"* body capacitance, {name}", *header("tt", 27.0),
             f".include {ROOT / 'spice/rect.sp'}", f".include {ROOT / 'spice/rect_wells.sp'}"]
    if overlay is not None:
        lines.append(f".include {overlay}")
    lines += ["Xrect RFP RFN VOUT 0 A1 B1 NA1 NB1 PA1 PB1 R1 VOUT A2 B2 NA2 NB2 PA2 PB2 R2 VOUT "
              "A3 B3 NA3 NB3 PA3 PB3 VOUT rect",
              "Xwell 0 R1 R2 VOUT NA1 NB1 VOUT NA2 NB2 VOUT NA3 NB3 VOUT rect_wells"]
    if overlay is not None:
        lines.append("Xnpn 0 R1 R2 A1 B1 NA1 NB1 VOUT A2 B2 NA2 NB2 VOUT A3 B3 NA3 NB3 VOUT "
                     "rect_npn")
    for net, v in BIAS.items():
        ac = " ac 1" if net in BODIES else ""
        lines.append(f"V{net} {net} 0 dc {v}{ac}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {F:g} {F:g}"]
    for n in BODIES:
        lines += [f"let c_{n.lower()} = -imag(i(v{n.lower()}))/(2*pi*{F:g})", f"print c_{n.lower()}"]
    lines += [".endc", ".end"]
    out, _ = run(tmp_path, name, lines)
    values = parse_measures(out, [f"c_{n.lower()}" for n in BODIES])
    return {n: values[f"c_{n.lower()}"] for n in BODIES}


def agrees(without: dict, with_overlay: dict) -> bool:
    if set(without) != set(with_overlay) or not without:
        raise ValueError("the two runs hold different body nodes")
    return all(abs(with_overlay[n] / without[n] - 1) <= TOLERANCE for n in without)


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("npn")
    return {"none": body_capacitance(tmp, "none", None),
            "project": body_capacitance(tmp, "project", ROOT / "spice/rect_npn.sp"),
            "kit": body_capacitance(tmp, "kit", kit_copy(tmp))}


def test_body_capacitance_is_plausible(capacitances):
    # Csp 0.5 pF to the held RF input, plus gates, pw2dn and junctions
    for n, c in capacitances["none"].items():
        assert 100e-15 < c < 1e-12, (n, c)


def test_transport_overlay_adds_no_capacitance(capacitances):
    print({k: {n: f"{c * 1e15:.2f} fF" for n, c in v.items()} for k, v in capacitances.items()})
    assert agrees(capacitances["none"], capacitances["project"])


def test_kit_subcircuit_overlay_fails_the_same_check(capacitances):
    assert not agrees(capacitances["none"], capacitances["kit"])
    # its cjc alone is 17.3 fF a unit, 4.27 units on NA1
    assert capacitances["kit"]["NA1"] - capacitances["none"]["NA1"] > 20e-15


def test_agrees_rejects_mismatched_nodes():
    with pytest.raises(ValueError):
        agrees({"NA1": 1.0}, {"NA3": 1.0})
    assert agrees({"NA1": 1.0}, {"NA1": 1.009})
    assert not agrees({"NA1": 1.0}, {"NA1": 1.011})
    assert not agrees({"NA1": 1.011}, {"NA1": 1.0})


def dc_currents(tmp_path, name: str, process: str, temp: float, mismatch: int) -> dict:
    """Collector and base currents of project and kit devices at VBE 0.7 V, VBC -0.3 V."""
    devices = {"p1": ("rect_npn_transport", "area=1.16"), "p2": ("rect_npn_transport", "area=1.16"),
               "p3": ("rect_npn_transport", "area=0.2436"),
               "k1": ("sky130_fd_pr__npn_05v5_W1p00L1p00", "m=1.16")}
    lines = [f"* npn dc, {name}", *header(process, temp), f".param MC_MM_SWITCH={mismatch}",
             f".include {ROOT / 'spice/rect_npn.sp'}", "VC c 0 1.0", "VB b 0 0.7"]
    for dev, (card, size) in devices.items():
        lines += [f"VC{dev} c c{dev} 0", f"VB{dev} b b{dev} 0", f"X{dev} c{dev} b{dev} 0 0 {card} {size}"]
    lines += [".control", "set num_threads=1", "op"]
    for dev in devices:
        lines += [f"let ic_{dev} = i(vc{dev})", f"let ib_{dev} = i(vb{dev})",
                  f"print ic_{dev} ib_{dev}"]
    lines += [".endc", ".end"]
    out, _ = run(tmp_path, name, lines)
    names = [f"{k}_{dev}" for dev in devices for k in ("ic", "ib")]
    return parse_measures(out, names)


@pytest.mark.parametrize("process, temp", [("tt", 27.0), ("ff", 70.0), ("ss", 0.0)])
def test_transport_matches_the_kit_card(tmp_path, process, temp):
    i = dc_currents(tmp_path, f"dc_{process}", process, temp, 0)
    assert i["ic_p1"] > 1e-9
    assert i["ic_p1"] == pytest.approx(i["ic_k1"], rel=1e-3)
    assert i["ib_p1"] == pytest.approx(i["ib_k1"], rel=1e-3)
    assert i["ic_p1"] / i["ic_p3"] == pytest.approx(1.16 / 0.2436, rel=1e-3)


def test_each_device_draws_its_own_mismatch(tmp_path):
    i = dc_currents(tmp_path, "dc_mismatch", "tt", 27.0, 1)
    assert i["ic_p1"] != pytest.approx(i["ic_p2"], rel=1e-5)
