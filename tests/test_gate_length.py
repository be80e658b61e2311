# Tests of the gate length rule
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import gate_length as gl  # noqa: E402


def test_spice_numbers():
    assert gl.spice_number("20n") == pytest.approx(20e-9)
    assert gl.spice_number("2e-8") == pytest.approx(20e-9)
    assert gl.spice_number("0.02u") == pytest.approx(20e-9)
    assert gl.spice_number("20nm") == pytest.approx(20e-9)
    assert gl.spice_number("1meg") == pytest.approx(1e6)
    assert gl.spice_number("{lfin}") is None


def test_long_device_is_refused():
    found = gl.spice_offenders((CASES / "gate_length_long.sp").read_text())
    print("long device:", found)
    assert [(line, reason) for line, _, reason in found] == [(4, "gate length 60n")]


def test_missing_length_is_refused_at_its_first_line():
    found = gl.spice_offenders((CASES / "gate_length_missing.sp").read_text())
    print("missing length:", found)
    assert [(line, reason) for line, _, reason in found] == [(4, "no gate length")]


def test_good_deck_passes():
    found = gl.spice_offenders((CASES / "gate_length_good.sp").read_text())
    print("good deck:", found)
    assert found == []


def test_other_lengths_and_forms():
    assert gl.length_fault("Na d g s b nmos_lvt nfin=1 l=21n") == "gate length 21n"
    assert gl.length_fault("Na d g s b nmos_lvt nfin=1 l=10n") == "gate length 10n"
    assert gl.length_fault("Na d g s b nmos_lvt nfin=1 L=0.04u") == "gate length 0.04u"
    assert gl.length_fault("Ma d g s b nmos_lvt l={lg}") == "gate length {lg} is not a number"
    assert gl.length_fault("Na d g s b nmos_lvt l=20n l=40n") == "gate length given twice"
    assert gl.length_fault("Na d g s b nmos_lvt nfin=1 $ l=20n") == "no gate length"
    assert gl.length_fault("Na d g s b nmos_lvt nfin=1 L=20N") is None


def test_python_deck_lines():
    found = gl.python_offenders((CASES / "gate_length_bench.py").read_text())
    print("python bench:", found)
    assert sorted((line, reason) for line, _, reason in found) == [
        (6, "gate length 40n"), (6, "gate length {} is not a number")]


def test_garbled_python_fails():
    with pytest.raises(SyntaxError):
        gl.python_offenders("LINE = 'Nn y a vss vss nmos_lvt l=20n\n")


def test_tree_without_decks_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    with pytest.raises(FileNotFoundError):
        gl.check_tree(tmp_path)


def test_checker_catches_a_planted_deck(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "good.sp").write_text((CASES / "gate_length_good.sp").read_text())
    (tmp_path / "benches" / "long.sp").write_text((CASES / "gate_length_long.sp").read_text())
    found, decks, scripts = gl.check_tree(tmp_path)
    assert decks == 2 and scripts == 0
    assert [(str(path), line) for path, line, _, _ in found] == [("benches/long.sp", 4)]


def test_project_is_at_20nm():
    found, decks, scripts = gl.check_tree(ROOT)
    print(f"checked {decks} SPICE files and {scripts} Python benches")
    for path, line, text, reason in found:
        print(f"{path}:{line}: {reason}: {text}")
    assert decks > 10
    assert not found, f"{len(found)} transistors not at 20 nm"
