# Tests of the pump and bias figures
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import cp_figures as fig  # noqa: E402


def test_mismatch_sign_and_scale():
    mm = fig.mismatch_pct([101.0, 100.0], [99.0, 102.0])
    assert mm[0] == pytest.approx(2.0)
    assert mm[1] == pytest.approx(-100 * 2 / 101)


def test_mismatch_rejects_bad_input():
    with pytest.raises(fig.FigureError):
        fig.mismatch_pct([1.0, 2.0], [1.0])
    with pytest.raises(fig.FigureError):
        fig.mismatch_pct([1.0, np.nan], [1.0, 1.0])
    with pytest.raises(fig.FigureError):
        fig.mismatch_pct([-1.0, -1.0], [-1.0, -1.0])


def test_worst_keeps_sign_in_both_orders():
    assert fig.worst([0.5, -3.0, 2.0]) == -3.0
    assert fig.worst([2.0, -3.0, 0.5]) == -3.0
    assert fig.worst([3.0, -2.0]) == 3.0
    assert fig.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(fig.FigureError):
        fig.worst([])


def test_within_range():
    x = np.linspace(0.1, 0.5, 9)
    values = np.array([5, 3, 1, 0, 0, 0, 1, 2.5, 4])
    assert fig.within_range(x, values, 2.0) == pytest.approx((0.2, 0.4))
    with pytest.raises(fig.FigureError):
        fig.within_range(x, values + 10, 2.0)


def test_linearity_known_line_and_bow():
    codes = np.arange(1, 32)
    lsb, error = fig.linearity(codes, 4.5e-6 * codes)
    assert lsb == pytest.approx(4.5e-6)
    assert error == pytest.approx(0.0, abs=1e-9)
    bowed = 4.5e-6 * codes
    bowed[0] *= 1.05
    lsb, error = fig.linearity(codes, bowed)
    assert error == pytest.approx(5.0, rel=0.01)
    lsb, error = fig.linearity(codes, 2 * 4.5e-6 * codes)
    assert lsb == pytest.approx(9e-6)
    with pytest.raises(fig.FigureError):
        fig.linearity(codes, -4.5e-6 * codes)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.325 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 10e-9))
    expected = 10e-9 * np.log(0.325 / 5e-3)
    assert fig.settle_time(t, v, 10e-9, 0.325, 5e-3) == pytest.approx(expected, rel=0.01)
    falling = 0.325 - v
    assert fig.settle_time(t, falling, 10e-9, 0.0, 5e-3) == pytest.approx(expected, rel=0.01)
    with pytest.raises(fig.FigureError):
        fig.settle_time(t, v, 10e-9, 0.5, 5e-3)


def test_phase_margin_of_two_poles():
    f = np.logspace(3, 10, 2000)
    s = 2j * np.pi * f
    p1, p2, a0 = 2 * np.pi * 1e5, 2 * np.pi * 100e6, 1000.0
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    f_unity, pm = fig.phase_margin(f, t.real, t.imag)
    w = 2 * np.pi * f_unity
    assert abs(a0 / ((1 + 1j * w / p1) * (1 + 1j * w / p2))) == pytest.approx(1.0, rel=0.01)
    expected = 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))
    assert pm == pytest.approx(expected, abs=0.5)
    assert 45 < pm < 60
    with pytest.raises(fig.FigureError):
        fig.phase_margin(f, -t.real, -t.imag)
    with pytest.raises(fig.FigureError):
        fig.phase_margin(f, 10 * np.ones_like(f), np.zeros_like(f))
