# Detector check measurements
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import measure  # noqa: E402
import pfd_check  # noqa: E402

VDD = 0.7
EDGE = 10e-12
PULSE = 60e-12
# source edge to detector output
DELAY = 20e-12


def ramp(time, rise_at, fall_at):
    up = np.clip((time - rise_at - DELAY) / EDGE + 0.5, 0, 1)
    down = np.clip((time - fall_at - DELAY) / EDGE + 0.5, 0, 1)
    return VDD * np.clip(up - down, 0, 1)


def missed_waves(up_drop=None, dn_glitch=None, early_clear=False):
    """Ideal detector outputs for the missed-edge run, with an optional fault."""
    ref, fb = pfd_check.missed_edges()
    time = np.arange(0, ref[-1] + 1e-9, 1e-12)
    up = ramp(time, ref[1], (ref[2] + 0.2e-9) if early_clear else fb[1] + PULSE)
    up += ramp(time, ref[-1], ref[-1] + PULSE)
    dn = ramp(time, fb[1], fb[1] + PULSE) + ramp(time, fb[2], ref[-1] + PULSE)
    if up_drop is not None:
        up -= ramp(time, up_drop, up_drop + 30e-12)
    if dn_glitch is not None:
        dn += ramp(time, dn_glitch, dn_glitch + 30e-12)
    return time, {"up": up, "dn": dn}, ref, fb


# Check the missed-edge run
def test_missed_edges_order():
    print("missed edges: order of the two runs", flush=True)
    ref, fb = pfd_check.missed_edges()
    assert len(ref) == pfd_check.MISSED + 2 and len(fb) == pfd_check.MISSED + 2
    assert ref[1] < ref[2] < ref[3] < fb[1] < fb[2] < fb[3] < fb[4] < ref[-1]


def test_tri_state_spans():
    print("missed edges: hold spans of an ideal detector", flush=True)
    time, waves, ref, fb = missed_waves()
    up, dn = pfd_check.tri_state(time, waves, VDD, ref, fb)
    assert up == pytest.approx(fb[1] + PULSE - ref[1], abs=1e-12)
    assert dn == pytest.approx(ref[-1] + PULSE - fb[2], abs=1e-12)


@pytest.mark.parametrize("fault", ["up_drop", "dn_glitch", "early_clear"])
def test_tri_state_faults(fault):
    print(f"missed edges: {fault} must fail", flush=True)
    ref, fb = pfd_check.missed_edges()
    kwargs = {"up_drop": {"up_drop": ref[2] + 0.3e-9}, "dn_glitch": {"dn_glitch": ref[3] + 0.1e-9},
              "early_clear": {"early_clear": True}}[fault]
    time, waves, ref, fb = missed_waves(**kwargs)
    with pytest.raises(measure.MeasureError):
        pfd_check.tri_state(time, waves, VDD, ref, fb)


def test_tri_state_swapped_sides():
    print("missed edges: swapped outputs must fail", flush=True)
    time, waves, ref, fb = missed_waves()
    with pytest.raises(measure.MeasureError):
        pfd_check.tri_state(time, {"up": waves["dn"], "dn": waves["up"]}, VDD, ref, fb)


def test_tri_state_short_record():
    print("missed edges: a run cut short must fail", flush=True)
    time, waves, ref, fb = missed_waves()
    keep = time < fb[2]
    with pytest.raises(measure.MeasureError):
        pfd_check.tri_state(time[keep], {k: v[keep] for k, v in waves.items()}, VDD, ref, fb)


# Check the small-error gain
def widths_for(gain, offset=0.0, sign=1):
    """Pulse widths of a detector of the given gain and up-minus-down offset."""
    widths, skews = {}, {}
    for size in (1, 2):
        for side in (1, -1):
            key = side * size
            widths[key] = {"up": 50 + offset + max(key, 0) * gain, "dn": 50 + max(-key, 0) * gain}
            skews[key] = sign * key * 1e-12
    return widths, skews


def test_small_gains_unity():
    print("small errors: unit gain", flush=True)
    gains = pfd_check.small_gains(*widths_for(1.0))
    assert set(gains) == {1, 2}
    assert all(g == pytest.approx(1.0) for g in gains.values())


def test_small_gains_half_and_offset():
    print("small errors: a halved gain shows, an offset drops out", flush=True)
    assert all(g == pytest.approx(0.5) for g in pfd_check.small_gains(*widths_for(0.5)).values())
    assert all(g == pytest.approx(1.0) for g in pfd_check.small_gains(*widths_for(1.0, offset=0.4)).values())


@pytest.mark.parametrize("case", ["swapped sign", "dead", "offset past the error"])
def test_small_gains_faults(case):
    print(f"small errors: {case} must fail", flush=True)
    widths, skews = {"swapped sign": lambda: widths_for(1.0, sign=-1), "dead": lambda: widths_for(0.0),
                     "offset past the error": lambda: widths_for(1.0, offset=-1.5)}[case]()
    with pytest.raises(measure.MeasureError):
        pfd_check.small_gains(widths, skews)


def test_small_gains_zero_skew():
    print("small errors: a skew lost on the way must fail", flush=True)
    widths, skews = widths_for(1.0)
    skews[2] = 0.0
    with pytest.raises(measure.MeasureError):
        pfd_check.small_gains(widths, skews)


def test_offset_sign():
    print("aligned offset: up less down", flush=True)
    assert pfd_check.offset_ps({0: {"up": 75.1, "dn": 74.8}}) == pytest.approx(0.3)
    assert pfd_check.offset_ps({0: {"up": 74.8, "dn": 75.1}}) == pytest.approx(-0.3)


# Check the worst picks
def test_complement_lag_worst_either_order():
    print("complements: worst of up and dn in both orders", flush=True)
    first = {"up_lag_s": 1e-12, "dn_lag_s": 2.5e-12}
    second = {"up_lag_s": 3.5e-12, "dn_lag_s": 0.5e-12}
    assert pfd_check.complement_lag_ps([first, second]) == pytest.approx(3.5)
    assert pfd_check.complement_lag_ps([second, first]) == pytest.approx(3.5)


def test_aligned_pulses_either_order():
    print("aligned pulses: shortest and longest in both orders", flush=True)
    assert pfd_check.aligned_pulses_ps({0: {"up": 45.0, "dn": 90.0}}) == (45.0, 90.0)
    assert pfd_check.aligned_pulses_ps({0: {"up": 90.0, "dn": 45.0}}) == (45.0, 90.0)
