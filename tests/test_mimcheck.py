"""Stripping the metal overlap across MIM plates from an extracted netlist."""
import pytest

from rfwake import mimcheck

NETLIST = """* extracted
.subckt rect RFP RFN A1 NA1 VSS
X1 A1 RFP sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X2 NA1 RFP sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X3 A1 NA1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw0 A1 RFP 4.77e-14
Cw1 RFP NA1 2.3e-14
Cw2 A1 NA1 2.9e-16
Cw3 RFP VSS 6.7e-14
.ends
.subckt other RFP A1
Cw0 A1 RFP 1e-15
.ends
"""


def test_strips_only_the_pairs_of_a_mim_in_the_same_subckt():
    text, removed, count = mimcheck.strip_mim_overlap(NETLIST)
    assert count == 2
    assert removed == pytest.approx(4.77e-14 + 2.3e-14, rel=1e-12)
    assert "Cw0 A1 RFP" not in text.split(".subckt other")[0]
    assert "Cw1 RFP NA1" not in text
    for kept in ("Cw2 A1 NA1 2.9e-16", "Cw3 RFP VSS 6.7e-14", "Cw0 A1 RFP 1e-15", "X3 A1 NA1"):
        assert kept in text


def test_units_are_read():
    text, removed, _ = mimcheck.strip_mim_overlap(NETLIST.replace("4.77e-14", "47.7f"))
    assert removed == pytest.approx(4.77e-14 + 2.3e-14, rel=1e-12)


def test_no_mim_or_garbled_lines_fail():
    with pytest.raises(mimcheck.NetlistError):
        mimcheck.strip_mim_overlap(".subckt a x y\nCw0 x y 1e-15\n.ends\n")
    with pytest.raises(mimcheck.NetlistError):
        mimcheck.strip_mim_overlap(NETLIST.replace("Cw3 RFP VSS 6.7e-14", "Cw3 RFP VSS"))
    with pytest.raises(mimcheck.NetlistError):
        mimcheck.strip_mim_overlap(NETLIST.replace("2.3e-14", "lots"))
    with pytest.raises(mimcheck.NetlistError):
        mimcheck.strip_mim_overlap(NETLIST.replace(".ends\n.subckt other", ".subckt other"))
