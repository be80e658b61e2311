# Supplies of the uic decks
import pathlib
import re

import pytest

DECKS = pathlib.Path(__file__).resolve().parent.parent / "benches" / "decks"
UIC = sorted(p for p in DECKS.glob("*.sp") if re.search(r"^\.tran .* uic\s*$", p.read_text(), re.M))


def test_uic_decks_found():
    print(f"{len(UIC)} decks run with uic")
    assert len(UIC) >= 7


@pytest.mark.parametrize("deck", UIC, ids=lambda p: p.name)
def test_supplies_start_at_their_level(deck):
    text = deck.read_text()
    supplies = re.findall(r"^v\w+ (vdd\w*) 0 \{(vdd|vdd_lane)\}\s*$", text, re.M)
    initial = dict(re.findall(r"v\((\w+)\)=(\{[^}]+\}|[-+0-9.eE]+)", " ".join(
        line for line in text.splitlines() if line.startswith(".ic "))))
    print(f"{deck.name}: supplies {supplies}")
    assert supplies, "a uic deck with no supply source"
    for node, level in supplies:
        assert initial.get(node) == "{" + level + "}", f"{node} has no .ic at {{{level}}}"
