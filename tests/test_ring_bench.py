# Ring bench decks
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402

LEVELS = {"vdd": 0.665, "vdd_lane": 0.735}


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    for name, value in LEVELS.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))


def initial_conditions(text):
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 1
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=([-+0-9.eE]+)", lines[0])}


def test_supplies_start_at_their_levels(corner):
    print("probe deck at vdd 0.665 V and lane supply 0.735 V")
    initial = {"nbias": 0.33, "vtrk": 0.34, "xtrack.ct": 0.34, "p0": 0.665}
    text = ring.deck("probe00", 0, "dc 0.325", "clock", 1e-9, ["v(p0)"], initial)
    start = initial_conditions(text)
    sources = re.findall(r"^v\w+ (\w+) 0 \{(vdd|vdd_lane)\}$", text, re.M)
    assert {node for node, _ in sources} >= {"vddq", "vddb", "vddi", "vddl", "vdds", "en", "hold"}
    for node, level in sources:
        print(f"{node} starts at {start.get(node)} V, its source at {LEVELS[level]} V")
        assert start[node] == pytest.approx(LEVELS[level])
    for node, value in initial.items():
        assert start[node] == pytest.approx(value)


def test_band_bits_ramp_from_zero(corner):
    print("start-up deck: band bits are not held at their level")
    text = ring.deck("startup", 5, "dc 0", "clock", 1e-9, ["v(p0)"], {"nbias": 0.33}, enable=0.5e-9)
    start = initial_conditions(text)
    assert not any(node.startswith("b") for node in start)
