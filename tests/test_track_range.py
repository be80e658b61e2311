# Tracking range bench parsing
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import track_range as tr  # noqa: E402

LOG = """Circuit: * Tracking preset and the tracking gate's reach
v(vpre) = 3.257982e-01
v(xlegs.pcopy) = 3.386471e-01
v(vtrk) = 3.386472e-01
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
v(vtrk) = 1.496697e-02
v(vtrk) = 6.825248e-01
"""


def test_printed_values_in_order():
    print("reading three prints of vtrk")
    assert tr.printed_values(LOG, "v(vtrk)") == pytest.approx([0.3386472, 0.01496697, 0.6825248])


def test_printed_values_match_the_whole_name():
    print("reading vpre apart from the longer names")
    assert tr.printed_values(LOG, "v(vpre)") == [pytest.approx(0.3257982)]
    assert tr.printed_values(LOG, "v(pcopy)") == []
    assert tr.printed_values(LOG, "v(trk)") == []


def test_percent_from_preset():
    print("change from the preset")
    assert tr.percent(5.0e9, 4.0e9) == pytest.approx(25.0)
    assert tr.percent(3.0e9, 4.0e9) == pytest.approx(-25.0)
