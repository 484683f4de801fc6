"""Known answers for the extracted net capacitances."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import node_capacitance  # noqa: E402

NETLIST = """* two phases, one coupled to the other
.subckt ring a_p a_n gnd
Cw0 gnd a_p 1.5e-14
Cw1 a_n gnd 30f
Cw2 a_p a_n 2.0e-15
C3 a_n
+ gnd 0.001p
.ends ring
"""


def test_ground_and_coupling():
    totals = node_capacitance.net_totals(node_capacitance.capacitors(NETLIST), "gnd")
    assert totals["a_p"] == pytest.approx((15e-15, 17e-15))
    assert totals["a_n"] == pytest.approx((31e-15, 33e-15))
    assert "gnd" not in totals


def test_spread_either_order():
    for order in (NETLIST, NETLIST.replace("a_p", "b_x").replace("a_n", "a_p").replace("b_x", "a_n")):
        totals = node_capacitance.net_totals(node_capacitance.capacitors(order), "gnd")
        spread = node_capacitance.table(totals, ["a_*"])[-1].split()
        assert [float(word) for word in spread[-2:]] == pytest.approx([16.0, 16.0])


def test_missing_net_fails():
    totals = node_capacitance.net_totals(node_capacitance.capacitors(NETLIST), "gnd")
    with pytest.raises(node_capacitance.NetlistError):
        node_capacitance.table(totals, ["out_*"])


def test_garbled_value_fails():
    with pytest.raises(node_capacitance.NetlistError):
        node_capacitance.capacitors("C1 a b 1.5q\n")
    with pytest.raises(node_capacitance.NetlistError):
        node_capacitance.capacitors("C1 a 1f\n")


def test_missing_file_fails(tmp_path, capsys):
    assert node_capacitance.main([str(tmp_path / "none.spice"), "a_*"]) == 1
    assert "no netlist" in capsys.readouterr().err


PAIRS = """* two pairs with unequal couplings, one of them in two pieces
C1 a_p b_p 1f
C2 a_p b_p 0.5f
C3 b_n a_n 2f
C4 a_p b_n 4f
C5 b_p a_n 8f
C6 a_p gnd 20f
"""


def test_cross_known_answer():
    legs, differential = node_capacitance.cross(node_capacitance.capacitors(PAIRS), "a", "b")
    assert legs == pytest.approx({("p", "p"): 1.5e-15, ("p", "n"): 4e-15, ("n", "p"): 8e-15, ("n", "n"): 2e-15})
    assert differential == pytest.approx(-8.5e-15)


def test_cross_sign_follows_the_legs():
    swapped = PAIRS.replace("b_p", "b_x").replace("b_n", "b_p").replace("b_x", "b_n")
    _, differential = node_capacitance.cross(node_capacitance.capacitors(swapped), "a", "b")
    assert differential == pytest.approx(8.5e-15)
    _, reversed_order = node_capacitance.cross(node_capacitance.capacitors(PAIRS), "b", "a")
    assert reversed_order == pytest.approx(-8.5e-15)


def test_cross_missing_net_fails(tmp_path, capsys):
    with pytest.raises(node_capacitance.NetlistError, match="c_p"):
        node_capacitance.cross(node_capacitance.capacitors(PAIRS), "a", "c")
    netlist = tmp_path / "pairs.spice"
    netlist.write_text(PAIRS.replace("a_n", "a_m"))
    assert node_capacitance.main([str(netlist), "--cross", "a", "b"]) == 1
    assert "a_n" in capsys.readouterr().err


def test_cross_printed(tmp_path, capsys):
    netlist = tmp_path / "pairs.spice"
    netlist.write_text(PAIRS)
    assert node_capacitance.main([str(netlist), "--cross", "a", "b"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split() == ["sum", "a/b", "-8.500"]
