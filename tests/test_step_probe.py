# Tests of the largest-step probe
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import step_probe as sp  # noqa: E402

HELD = """
span                =  2.000000e-09 targ=  4.100000e-09 trig=  2.100000e-09
fb_first            =  1.250000e-09
fb_span             =  4.000000e-09 targ=  5.250000e-09 trig=  1.250000e-09
Total analysis time (seconds) = 30
"""

ABORTED = """
No. of Data Rows : 43
doAnalyses: TRAN:  Timestep too small; time = 8.506e-11, timestep = 3.125e-24: trouble with node "en"

run simulation(s) aborted
Total analysis time (seconds) = 5.2
"""


def test_held_run():
    result = sp.read_log(HELD, 6e-9)
    print("held:", result)
    assert result["abort_s"] is None
    assert result["cpu_per_ns"] == pytest.approx(5.0)
    assert result["measures"]["span"] == pytest.approx(2e-9)
    sp.check_running("ring_dividers", result)


def test_aborted_run():
    result = sp.read_log(ABORTED, 6e-9)
    print("aborted:", result)
    assert result["abort_s"] == pytest.approx(8.506e-11)
    assert result["cpu_per_ns"] == pytest.approx(5.2 / 0.08506)
    # an aborted run needs no running clocks
    sp.check_running("ring", result)


def test_abort_after_the_stop_fails():
    with pytest.raises(sp.ProbeError, match="reached"):
        sp.read_log(ABORTED, 50e-12)


def test_other_errors_fail():
    with pytest.raises(sp.ProbeError, match="(?i)unknown subckt"):
        sp.read_log("Unknown subckt: xdiv79\nTotal analysis time (seconds) = 1\n", 6e-9)


def test_abort_with_another_error_fails():
    with pytest.raises(sp.ProbeError, match="(?i)unknown subckt"):
        sp.read_log("Unknown subckt: xdiv79\n" + ABORTED, 6e-9)


def test_missing_time_fails():
    with pytest.raises(sp.ng.SimError, match="analysis time"):
        sp.read_log("span = 2e-09\n", 6e-9)


def test_stalled_clocks_fail():
    result = sp.read_log(HELD, 6e-9)
    # a feedback period of 8 tap periods is a wrong ratio
    result["measures"]["fb_span"] = 2e-9
    with pytest.raises(sp.ProbeError, match="16 tap periods"):
        sp.check_running("ring_dividers", result)
    # a ring at twice the window stalled or ran away
    result["measures"]["span"] = 0.5e-9
    with pytest.raises(sp.ProbeError, match="running ring"):
        sp.check_running("ring", result)
    # a failed measure leaves no value
    del result["measures"]["span"]
    with pytest.raises(sp.ProbeError, match="running ring"):
        sp.check_running("ring", result)


def test_detector_pulse_is_checked():
    result = {"abort_s": None, "measures": {"up_width": 100e-12}}
    sp.check_running("detector", result)
    result["measures"]["up_width"] = 1e-9
    with pytest.raises(sp.ProbeError, match="up pulse"):
        sp.check_running("detector", result)


def test_equations_are_read():
    result = sp.read_log("Circuit Equations = 1263\n" + HELD, 6e-9)
    assert result["equations"] == 1263
    assert "1263 equations" in sp.line_of("ring_dividers", "tt", 1.5e-12, result)
    assert sp.read_log(HELD, 6e-9)["equations"] is None


def test_every_locked_corner_has_a_band():
    print("a band for each corner of the locked limits")
    import tomllib
    with open(ROOT / "signoff" / "roavel.limits.toml", "rb") as stream:
        names = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    assert sp.SIGN_OFF_CORNERS == names
    assert all(0 <= sp.BANDS[name] <= 15 for name in names)
