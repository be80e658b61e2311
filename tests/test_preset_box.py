# Preset box tests
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import preset_box as box  # noqa: E402

LIMITS_TEXT = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { vdd_lane = 0.70, rscale = 1.0, cscale = 1.0 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = -20
params = { vdd_lane = 0.665, rscale = 1.15, cscale = 1.15 }
"""


def row(name, vpre, settle=60e-9, start=60e-9, power=0.15e-3):
    return {"name": name, "process": "ss", "temp": 105, "vdd": 0.665, "passives": 1.15,
            "vpre_v": vpre, "preset_settle_s": settle, "references_start_s": start, "legs_start_s": 120e-9,
            "bias_power_w": power, "buffer_ohm": 10.0}


def test_box_has_sixteen_distinct_points_at_the_range_ends():
    points = box.box_points()
    assert len(points) == 16
    assert len({p["name"] for p in points}) == 16
    assert {(p["process"], p["temp"], p["vdd"], p["passives"]) for p in points} == {
        (p, t, v, r) for p in ("ss", "ff") for t in (-20, 105) for v in (0.665, 0.735) for r in (0.85, 1.15)}


def test_corners_are_read_from_the_limits_file():
    points = box.corner_points(LIMITS_TEXT)
    assert [p["name"] for p in points] == ["tt", "ss_cold"]
    assert points[1]["temp"] == -20 and points[1]["passives"] == 1.15 and points[1]["vdd"] == 0.665


def test_a_corner_with_split_passives_is_refused():
    text = LIMITS_TEXT.replace("rscale = 1.15, cscale = 1.15", "rscale = 1.15, cscale = 0.85")
    with pytest.raises(box.BoxError):
        box.corner_points(text)


def test_a_limits_file_without_corners_is_refused():
    with pytest.raises(box.BoxError):
        box.corner_points("kind = 'models'\n")


def test_environment_moves_both_supplies_and_both_passives():
    env = box.environment({"name": "x", "process": "ff", "temp": 105, "vdd": 0.735, "passives": 0.85})
    assert env["SIGNOFF_CORNER"] == "ff" and env["SIGNOFF_TEMP"] == "105"
    assert env["SIGNOFF_VDD"] == env["SIGNOFF_VDD_LANE"] == "0.735"
    assert env["SIGNOFF_RSCALE"] == env["SIGNOFF_CSCALE"] == "0.85"


def test_vpre_just_inside_and_just_outside_the_band():
    assert box.failures([row("a", 0.3299), row("b", 0.3201)]) == []
    missed = box.failures([row("a", 0.3301), row("b", 0.3199)])
    assert len(missed) == 2 and missed[0].startswith("a:") and missed[1].startswith("b:")


def test_worst_is_found_in_either_order():
    low, high = row("low", 0.3210), row("high", 0.3270)
    assert box.worst([low, high])["name"] == "low"
    assert box.worst([high, low])["name"] == "low"


def test_settling_start_up_and_power_limits():
    missed = box.failures([row("slow", 0.325, settle=151e-9), row("late", 0.325, start=101e-9),
                           row("hungry", 0.325, power=0.31e-3)])
    assert [m.split(":")[0] for m in missed] == ["slow", "late", "hungry"]
    assert box.failures([row("ok", 0.325, settle=149e-9, start=99e-9, power=0.29e-3)]) == []


def test_missing_or_failed_point_fails():
    missing = row("missing", 0.325)
    del missing["preset_settle_s"]
    garbled = row("garbled", math.nan)
    failed = {"name": "failed", "error": "ngspice reported 'timestep too small'"}
    missed = box.failures([missing, garbled, failed])
    assert len(missed) == 3
    with pytest.raises(box.BoxError):
        box.worst([failed])


def test_table_shows_offset_with_its_sign():
    text = box.table([row("a", 0.3238)])
    assert "| 323.80 | -1.20 |" in text
