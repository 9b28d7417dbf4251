"""Power budget arithmetic on waveforms with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from rfwake import budget

from benchload import load_bench

PERIOD = 1.0
RS = 50.0


def port_waves(name, amplitude, r_loss, r_load, phase=0.0, cycles=20, steps=400):
    """A resistive chain: source, 50 ohm, ideal coil, series loss, load resistor."""
    t = np.linspace(0.0, cycles * PERIOD, cycles * steps + 1)
    vs = amplitude * np.sin(2 * math.pi * t / PERIOD + phase)
    i = vs / (RS + r_loss + r_load)
    v = vs - RS * i
    rect = v - r_loss * i
    return t, {f"vs{name}": vs, f"v{name}": v, f"c{name}": v, f"r{name}": rect,
               f"i{name}": -i}


def port(name):
    return budget.Port(name, f"vs{name}", f"v{name}", f"c{name}", f"r{name}", f"i{name}", -1.0)


def case(load_b=40.0):
    t, a = port_waves("A", 2.0, 10.0, 140.0)
    _, b = port_waves("B", 2.0, 10.0, load_b, phase=math.pi)
    data = {"time": t, **a, **b}
    data["vload"] = np.full(t.size, 1.0)
    data["iload"] = np.full(t.size, 4e-3)
    # a 700 ohm part on port A's rectifier node
    data["ipart"] = data["rA"] / 700.0
    probes = [budget.Probe("npn", "rA", None, "ipart")]
    return data, probes


def run(data, probes, ports=("A", "B"), t0=10.0, t1=20.0):
    return budget.budget(data, [port(p) for p in ports], probes, "vload", "iload", RS, t0, t1,
                         PERIOD)


def test_known_answer():
    data, probes = case()
    b = run(data, probes)
    a = b["ports"]["A"]
    # 2 V open-circuit into 50 ohm: 10 mW available; 150 ohm seen, so |gamma|^2 = 0.25
    assert a["available"] == pytest.approx(10e-3, rel=1e-6)
    assert a["reflected"] == pytest.approx(2.5e-3, rel=1e-6)
    assert a["inductor"] == pytest.approx(0.5e-3, rel=1e-6)
    assert a["rect_in"] == pytest.approx(7.0e-3, rel=1e-6)
    # 1.4 V peak on 700 ohm
    assert b["parts"]["npn"] == pytest.approx(1.4e-3, rel=1e-6)
    assert b["load"] == pytest.approx(4e-3, rel=1e-9)
    # port B: 50 ohm seen, matched
    bb = b["ports"]["B"]
    assert bb["reflected"] == pytest.approx(0.0, abs=1e-9)
    assert bb["rect_in"] == pytest.approx(10e-3 * 40.0 / 50.0, rel=1e-6)
    assert b["available"] == pytest.approx(20e-3, rel=1e-6)
    assert b["remainder"] == pytest.approx(7e-3 + 8e-3 - 1.4e-3 - 4e-3, rel=1e-6)
    assert abs(b["closure"]) < 1e-9


def test_unequal_ports_in_both_orders():
    data, probes = case(load_b=90.0)
    ab = run(data, probes, ("A", "B"))
    ba = run(data, probes, ("B", "A"))
    for name in ("A", "B"):
        for term in budget.TERMS:
            assert ab["ports"][name][term] == pytest.approx(ba["ports"][name][term], rel=1e-12)
    assert ab["ports"]["A"]["rect_in"] != pytest.approx(ab["ports"]["B"]["rect_in"], rel=1e-3)
    assert ab["remainder"] == pytest.approx(ba["remainder"], rel=1e-12)
    rows = budget.table(ab, {})
    assert [r[0] for r in rows[1:3]] == ["reflected, port A", "reflected, port B"]
    assert [r[0] for r in budget.table(ba, {})[1:3]] == ["reflected, port B", "reflected, port A"]


def test_swapped_current_sign_fails_closure():
    data, probes = case()
    ports = [port("A"), budget.Port("B", "vsB", "vB", "cB", "rB", "iB", +1.0)]
    with pytest.raises(budget.BudgetError, match="miss the available power"):
        budget.budget(data, ports, probes, "vload", "iload", RS, 10.0, 20.0, PERIOD)


def test_swapped_probe_sign_changes_remainder():
    data, probes = case()
    flipped = [budget.Probe("npn", "rA", None, "ipart", -1.0)]
    assert run(data, flipped)["parts"]["npn"] == pytest.approx(-1.4e-3, rel=1e-6)


def test_missing_vector_fails():
    data, probes = case()
    del data["cB"]
    with pytest.raises(budget.BudgetError, match="cB is missing"):
        run(data, probes)


def test_device_current_under_its_ngspice_name():
    data, _ = case()
    data["i(@q.x1[ic])"] = data.pop("ipart")
    b = run(data, [budget.Probe("npn", "rA", None, "@q.x1[ic]")])
    assert b["parts"]["npn"] == pytest.approx(1.4e-3, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "time"])
def test_garbled_input_fails(garble):
    data, probes = case()
    if garble == "nan":
        data["vA"] = data["vA"].copy()
        data["vA"][5] = np.nan
    elif garble == "short":
        data["iA"] = data["iA"][:-3]
    else:
        data["time"] = data["time"][::-1].copy()
    with pytest.raises(budget.BudgetError):
        run(data, probes)


def test_window_outside_or_odd_fails():
    data, probes = case()
    with pytest.raises(budget.BudgetError):
        run(data, probes, t0=10.0, t1=21.0)
    with pytest.raises(budget.BudgetError, match="two whole windows"):
        run(data, probes, t0=11.0, t1=20.0)


def test_unsettled_term_fails():
    data, probes = case()
    t = data["time"]
    data["iload"] = np.where(t > 15.0, 6e-3, 4e-3)
    with pytest.raises(budget.BudgetError, match="moved by"):
        run(data, probes)


def _bench():
    return load_bench("power_budget")


def test_budget_deck_probes_every_part():
    pb = _bench()
    probes = pb.probes()
    terms = [p.term for p in probes]
    # 18 ports of the npn overlay, 4 pw2dn, 1 ps2dn and 1 ps2nw a stage, every MOS drain and
    # each MOS source that is not its body (10 devices a stage, the main NMOS in two fingers)
    assert terms.count("npn") == 18
    assert terms.count("pw2dn") == 12 and terms.count("ps2dn") == 3
    assert terms.count("ps2nw") == 3
    assert terms.count("mos_junction") == 3 * (10 + 6)
    deck = pb.deck_text({"SIGNOFF_HEADER": "/kit/h.spice", "SIGNOFF_NETLIST": "/run/c.spice"},
                        0.4, Path("/tmp/b.raw"))
    saved = {w for line in deck.splitlines() if line.startswith(".save") for w in line.split()[1:]}
    for p in probes:
        assert p.current in saved
        for node in ((p.drain, p.source) if isinstance(p, budget.Channel) else (p.v_plus,)):
            assert node is None or node in saved
    assert "Xdut RFP RFN VOUT 0 rf_path_probed" in deck
    assert deck.count("VQ_") == 18


def test_channel_power_splits_by_direction():
    vds = np.array([0.2, -0.1, 0.0, 0.3, -0.4])
    i = np.array([1e-3, -2e-3, 5e-3, 3e-3, 1e-3])
    fwd = budget.channel_power(vds, i, -1, "forward")
    rev = budget.channel_power(vds, i, -1, "reverse")
    # NMOS: forward while the drain is below the source
    assert list(fwd) == pytest.approx([0.0, 2e-4, 0.0, 0.0, 4e-4])
    assert list(rev) == pytest.approx([2e-4, 0.0, 0.0, 9e-4, 0.0])
    # PMOS: the other way round
    assert list(budget.channel_power(vds, i, 1, "forward")) == pytest.approx(list(rev))
    assert list(budget.channel_power(vds, i, 1, "reverse")) == pytest.approx(list(fwd))


def test_channel_probe_rejects_bad_arguments():
    with pytest.raises(budget.BudgetError):
        budget.Channel("c", "d", "s", "i", 0, "forward")
    with pytest.raises(budget.BudgetError):
        budget.Channel("c", "d", "s", "i", 1, "backward")


def test_channel_terms_in_the_budget():
    data, probes = case()
    # a channel across port A's rectifier node: 1/700 S, forward on the positive half only
    data["ich"] = np.abs(data["rA"]) / 700.0
    probes = probes + [budget.Channel("fwd", "rA", None, "ich", 1, "forward"),
                       budget.Channel("rev", "rA", None, "ich", 1, "reverse")]
    b = run(data, probes)
    assert b["parts"]["fwd"] == pytest.approx(0.7e-3, rel=1e-3)
    assert b["parts"]["rev"] == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(budget.BudgetError, match="missing"):
        run(data, [budget.Channel("x", "rA", None, "nothing", 1, "forward")])


def test_budget_deck_probes_every_channel():
    pb = _bench()
    channels = [p for p in pb.probes() if isinstance(p, budget.Channel)]
    assert len(channels) == 3 * 10 * 2
    assert {p.forward_sign for p in channels if "nmos" in p.term} == {-1}
    assert {p.forward_sign for p in channels if "pmos" in p.term} == {1}
    assert all(p.term in pb.LABELS for p in channels)


def test_channel_sum_takes_one_direction():
    pb = _bench()
    b = {"parts": {"channel_1_main_nmos_forward": 3.0, "channel_1_main_nmos_reverse": 0.5,
                   "channel_2_sub_pmos_forward": 1.0, "npn": 7.0}}
    assert pb.channel_sum(b, "forward") == pytest.approx(4.0)
    assert pb.channel_sum(b, "reverse") == pytest.approx(0.5)
