# Waveform measurement tests
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def square(freq, delay=0.0, stop=10e-9, step=1e-12):
    t = np.arange(0, stop, step)
    return t, 0.7 * (np.sin(2 * np.pi * freq * (t - delay)) > 0)


def test_frequency_known_answer():
    t = np.arange(0, 10e-9, 0.5e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    f = measure.frequency(t, v, 0.35, 1e-9, 9e-9)
    assert f == pytest.approx(4e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_phase_error_sign_and_size():
    ref = np.array([0.0, 4e-9, 8e-9])
    late = ref + 30e-12
    early = ref - 70e-12
    assert measure.phase_error(ref, late, 4e-9) == pytest.approx([30e-12] * 3)
    assert measure.phase_error(ref, early, 4e-9) == pytest.approx([-70e-12] * 3)


def test_too_few_edges_fail():
    t, v = square(4e9, stop=0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35, 0, 0.5e-9)


def test_missing_feedback_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_error([0.0, 4e-9], [2.5e-9], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_error([0.0], [], 4e-9)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\nx y\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(bad, 2)
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(tmp_path / "missing.txt", 1)


def test_single_scale_columns(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 0.6\n")
    time, (a, b) = measure.load_wrdata(path, 2, single_scale=True)
    assert list(a) == [0.1, 0.3, 0.5]
    assert list(b) == [0.2, 0.4, 0.6]
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(path, 2)


def test_correction_sign_right_and_wrong():
    error = np.array([30e-12, 20e-12, -15e-12, 1e-12])
    good = np.array([0.300, 0.302, 0.303, 0.302, 0.305])
    assert measure.correction_sign(error, good, 5e-12) == (3, True)
    flipped = 0.6 - good
    assert measure.correction_sign(error, flipped, 5e-12) == (3, False)
    # one wrong cycle among right ones, late or first
    one_wrong = np.array([0.300, 0.302, 0.301, 0.300, 0.300])
    assert measure.correction_sign(error, one_wrong, 5e-12)[1] is False
    one_wrong_first = np.array([0.300, 0.299, 0.300, 0.299, 0.299])
    assert measure.correction_sign(error, one_wrong_first, 5e-12)[1] is False


def test_correction_sign_needs_judged_cycles():
    error = np.array([1e-12, -1e-12, 1e-12])
    assert measure.correction_sign(error, [0.3, 0.31, 0.32, 0.33], 5e-12) == (0, False)


def test_correction_sign_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.correction_sign([1e-12, 2e-12], [0.3, 0.3], 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign([np.nan, 2e-12], [0.3, 0.3, 0.3], 5e-12)


def test_count_in_window():
    edges = [0.0045e-9, 0.93e-9, 4.88e-9, 8.88e-9]
    assert measure.count_in_window(edges, 0.5e-9, 9e-9) == 3
    assert measure.count_in_window(edges, 0.0, 1e-9) == 2
    with pytest.raises(measure.MeasureError):
        measure.count_in_window(edges, 1e-9, 1e-9)
