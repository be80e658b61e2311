# Pump bench worst point
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pump  # noqa: E402


def test_largest_magnitude_in_both_orders():
    print("worst point by magnitude")
    small, large = {"charge": 0.1e-15, "run": "a"}, {"charge": -0.3e-15, "run": "b"}
    assert pump.largest([small, large])["run"] == "b"
    assert pump.largest([large, small])["run"] == "b"


def test_positive_worst_is_kept():
    print("positive worst")
    points = [{"charge": -0.05e-15}, {"charge": 0.25e-15}, {"charge": 0.2e-15}]
    assert pump.largest(points)["charge"] == pytest.approx(0.25e-15)


def test_no_points_fail():
    print("empty bench")
    with pytest.raises(measure.MeasureError):
        pump.largest([])
