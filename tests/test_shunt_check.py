# Node shunt check tests
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402
import shunt_check as sc  # noqa: E402


def test_the_shunt_is_set_or_removed():
    print("shunt in the option line")
    text = "* ring\n.option method=trap rshunt=1e9 klu\n.tran 1p 10n\n"
    assert ".option method=trap rshunt=1e+10 klu\n" in sc.with_shunt(text, "1e10")
    assert ".option method=trap klu\n" in sc.with_shunt(text, "none")
    assert "rshunt" not in sc.with_shunt(text, "none")


def test_the_ring_deck_has_one_shunt():
    print("ring deck's shunt")
    text = (pll_blocks.DECKS / "model_ring.sp").read_text()
    assert "rshunt=1e9" in text
    assert "rshunt" not in sc.with_shunt(text, "none")


def test_a_deck_without_a_shunt_is_refused():
    print("deck without a shunt")
    with pytest.raises(ng.SimError, match="rshunt"):
        sc.with_shunt("* ring\n.option method=trap\n", "1e9")
    with pytest.raises(ng.SimError, match="rshunt"):
        sc.with_shunt("* ring\n.option rshunt=1e9\n.option rshunt=1e10\n", "1e9")


def test_moves_are_signed_percentages_against_the_reference():
    print("moves against the reference")
    rows = {"none": [4.0e9, 5.0e9], "1e9": [4.0008e9, 4.999e9], "1e10": None}
    moves = sc.differences(rows, "none")
    assert moves == {"1e9": pytest.approx(0.02)}
    rows["1e9"] = [4.0e9, 4.99e9]
    assert sc.differences(rows, "none")["1e9"] == pytest.approx(-0.2)
    with pytest.raises(ng.SimError, match="did not run"):
        sc.differences({"none": None, "1e9": [4e9]}, "none")
