# Device count tests
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import netlist_stats as ns  # noqa: E402

DECK = """
.subckt inv a y vdd vss
n1 y a vss vss nmos_lvt nfin=2
n2 y a vdd vdd pmos_lvt nfin=3
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
c1 m vss 1f
.ends
.subckt chain a y vdd vss
x1 a m vdd vss buf
x2 m n vdd vss buf
x3 n y vdd vss inv
nk y y vss vss nmos_lvt
.ends
"""


def test_hierarchy_counts():
    subckts = ns.parse_subckts(DECK)
    assert ns.count_devices(subckts, "inv") == 2
    assert ns.count_devices(subckts, "buf") == 4
    assert ns.count_devices(subckts, "chain") == 11


def test_top_instances():
    assert ns.count_in_deck(DECK, ["x1 a b vdd 0 chain", "x2 b c vdd 0 inv"]) == 13


def test_unknown_subcircuit_fails():
    with pytest.raises(ns.NetlistError):
        ns.count_in_deck(DECK, ["x1 a b vdd 0 nokit_cell"])


def test_garbled_netlist_fails():
    with pytest.raises(ns.NetlistError):
        ns.parse_subckts(".subckt a x\nn1 x x 0 0 nmos_lvt\n")
    with pytest.raises(ns.NetlistError):
        ns.parse_subckts(".ends\n")
