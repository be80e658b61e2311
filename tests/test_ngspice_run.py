# Runner tests
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice_run as ng  # noqa: E402

ABORTED = """Note: Starting dynamic gmin stepping
doAnalyses: TRAN:  Timestep too small; time = 9.6e-10, timestep = 6.25e-24: trouble with node "vctrl"
run simulation(s) aborted
"""

CLEAN = """Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 1022
"""


def test_abort_with_exit_zero_is_caught():
    with pytest.raises(ng.SimError, match="Timestep too small"):
        ng.check_log("deck", ABORTED)


def test_dropped_initial_condition_is_caught():
    with pytest.raises(ng.SimError, match="non-existent node"):
        ng.check_log("deck", "Warning : IC on non-existent node - xpll.xdiv79.xstage2.qb, ignored\n")


def test_recovered_operating_point_passes():
    ng.check_log("deck", CLEAN)


def test_failed_operating_point_is_caught():
    with pytest.raises(ng.SimError):
        ng.check_log("deck", "Error: The operating point could not be simulated successfully.\n")


def test_failed_measure_is_caught():
    with pytest.raises(ng.SimError):
        ng.measures("tdelay = 1.2e-11\nfreq failed\n", ["tdelay", "freq"])
    assert ng.measures("tdelay = 1.2e-11\n", ["tdelay"]) == {"tdelay": 1.2e-11}


def test_missing_output_fails(tmp_path):
    deck = "* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 10p\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(ng.SimError, match="was not written"):
        ng.run(tmp_path, "rc", deck, expect=["never.txt"])


def test_design_header_takes_the_environment(monkeypatch):
    print("design-run header at ss with -20 C and passives at 0.85 from the environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_RSCALE", "0.85")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.85")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    lines = ng.header_lines()
    assert "7nm_SS.pm" in lines[1]
    assert ".temp -20" in lines and ".param vdd=0.665" in lines
    assert ".param rscale=0.85" in lines and ".param cscale=0.85" in lines

    # Without the environment the corner's own values stand
    for name in ("SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"):
        monkeypatch.delenv(name)
    lines = ng.header_lines()
    assert ".temp 105" in lines and ".param rscale=1.15" in lines


def test_design_table_holds_the_five_corners():
    print("design table against the locked limits")
    import tomllib
    with open(pathlib.Path(__file__).resolve().parent.parent / "signoff" / "roavel.limits.toml", "rb") as stream:
        limits = tomllib.load(stream)
    for corner in limits["corner"]:
        values = ng.CORNERS[corner["name"]]
        assert values["model"] == corner["process"].upper()
        assert values["temp"] == corner["temp"] and values["vdd"] == corner["vdd"]
        for name, value in corner["params"].items():
            assert values[name] == value, f"{corner['name']} {name}"


def test_garbled_environment_value_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(ValueError):
        ng.header_lines()
