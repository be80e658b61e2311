# Tests of the supply-induced jitter bench's measurements
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import psij  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


def clock_pair(delays, period=PERIOD, step=0.25e-12, edge=10e-12):
    """Ring node and pin square waves, the pin's rising edge `delays[k]` after the node's."""
    count = len(delays)
    t = np.arange(0, (count + 1) * period, step)
    node = np.zeros_like(t)
    pin = np.zeros_like(t)
    for k, d in enumerate(delays):
        start = (k + 0.5) * period
        node += np.clip((t - start) / edge, 0, 1) - np.clip((t - start - period / 2) / edge, 0, 1)
        pin += np.clip((t - start - d) / edge, 0, 1) - np.clip((t - start - d - period / 2) / edge, 0, 1)
    return t, node, pin


def test_delay_series_known_pp():
    print("a delay series of 15 ps with 0.8 ps of peak-to-peak sine gives 0.8 ps pp")
    delays = 15e-12 + 0.4e-12 * np.sin(2 * np.pi * np.arange(40) / 40)
    t, node, pin = clock_pair(delays)
    edges, measured = psij.edge_delays(t, node, pin, 0.5, 0.5)
    assert len(edges) == 40
    assert measured == pytest.approx(delays, abs=1e-15)
    assert psij.spread(edges, measured, 0, t[-1]) == pytest.approx(0.8e-12, rel=1e-3)


def test_delay_is_against_the_node_edge_before_the_pin():
    print("a pin that leads its node by 10 ps is refused, not taken as 240 ps late")
    delays = np.full(8, 15e-12)
    t, node, pin = clock_pair(delays)
    _, measured = psij.edge_delays(t, node, pin, 0.5, 0.5)
    assert measured == pytest.approx(delays, abs=1e-15)
    t, node, pin = clock_pair(np.full(8, -10e-12))
    with pytest.raises(measure.MeasureError):
        psij.edge_delays(t, node, pin, 0.5, 0.5)


def test_swapped_pin_edge_fails():
    print("an inverted pin, whose rising edge comes half a period late, fails")
    t, node, pin = clock_pair(np.full(8, 15e-12))
    with pytest.raises(measure.MeasureError):
        psij.edge_delays(t, node, 1 - pin, 0.5, 0.5)


def test_spread_judges_each_segment_apart():
    print("two segments of 1 ps and 3 ps pp are judged apart")
    edges = np.arange(20) * 1e-9
    values = np.where(edges < 10e-9, 1e-12, 3e-12) * (np.arange(20) % 2)
    assert psij.spread(edges, values, 0, 10e-9) == pytest.approx(1e-12)
    assert psij.spread(edges, values, 10e-9, 20e-9) == pytest.approx(3e-12)
    with pytest.raises(measure.MeasureError):
        psij.spread(edges, values, 30e-9, 40e-9)


def test_prediction_of_a_known_impulse_response():
    print("a box response of 0.05 ps/mV total gives 1 ps pp for 10 mV peak at a slow tone")
    taus = np.arange(0, 50) * 5e-12
    response = np.where(taus < 20e-12, 0.05e-12 / 1e-3 / 20e-12, 0.0)
    tone = 10e6
    ripple = lambda t: 10e-3 * np.sin(2 * np.pi * tone * t)  # noqa: E731
    edges = np.arange(0, 100e-9, 250e-12)
    shifts = psij.predicted_shifts(edges, taus, response, 5e-12, ripple)
    assert np.ptp(shifts) == pytest.approx(1.0e-12, rel=0.01)
    doubled = psij.predicted_shifts(edges, taus, response, 10e-12, ripple)
    assert np.ptp(doubled) == pytest.approx(2.0e-12, rel=0.01)


def test_prediction_sign_and_delay():
    print("a negative response gives shifts against the ripple, and a late response lags it")
    taus = np.arange(0, 40) * 5e-12
    response = np.zeros_like(taus)
    response[20] = -1.0 / 5e-12
    ripple = lambda t: np.where(t >= 1e-9, 1e-3, 0.0)  # noqa: E731
    edges = np.array([1.0e-9 + 50e-12, 1.0e-9 + 150e-12])
    shifts = psij.predicted_shifts(edges, taus, response, 5e-12, ripple)
    assert shifts[0] == pytest.approx(0.0)
    assert shifts[1] == pytest.approx(-1e-3)


def test_ripple_is_continuous_and_reaches_its_peaks():
    print("the tones join at their extremes and each spans its length")
    segments = psij.ripple_segments([10e6, 100e6, 1e9], start=3e-9)
    assert [s["stop"] - s["start"] for s in segments] == pytest.approx([50e-9, 5e-9, 3e-9])
    assert [s["sign"] for s in segments] == [-1.0, 1.0, -1.0]
    times, offsets = psij.ripple_points(segments, 10e-3)
    assert offsets[0] == pytest.approx(-10e-3)
    assert offsets.max() == pytest.approx(10e-3)
    assert offsets.min() == pytest.approx(-10e-3)
    assert np.max(np.abs(np.diff(offsets))) < 2e-3
    assert np.all(np.diff(times) > 0)
    assert np.interp(segments[1]["start"], times, offsets) == pytest.approx(10e-3)
    assert np.interp(segments[2]["start"], times, offsets) == pytest.approx(-10e-3)
    assert offsets[-1] == pytest.approx(-10e-3)


def test_each_tone_swings_through_its_peak_to_peak():
    print("every judged stretch holds both extremes of its own tone, with two or three tones")
    for tones in ([10e6, 100e6, 1e9], [100e6, 1e9]):
        segments = psij.ripple_segments(tones, start=3e-9)
        times, offsets = psij.ripple_points(segments, 10e-3)
        for s in segments:
            inside = (times >= s["start"]) & (times <= s["stop"])
            assert offsets[inside].max() - offsets[inside].min() == pytest.approx(20e-3, rel=1e-6)
        assert segments[0]["stop"] - segments[0]["start"] == pytest.approx(0.5 / tones[0])


def test_agreement_known_figure_and_sign():
    print("0.9 against 1.0 and 1.1 against 1.0 are both 10 %")
    assert psij.agreement_pct(0.9, 1.0) == pytest.approx(10.0)
    assert psij.agreement_pct(1.1, 1.0) == pytest.approx(10.0)
    assert psij.agreement_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError):
        psij.agreement_pct(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        psij.agreement_pct(math.nan, 1.0)


def test_worst_in_both_orders():
    print("the worst rate wins wherever it stands")
    assert psij.worst({14: 0.7, 16: 1.3, 18: 0.9}) == (16, 1.3)
    assert psij.worst({18: 0.9, 16: 1.3, 14: 0.7}) == (16, 1.3)
    assert psij.worst({14: 2.0, 18: 1.0}) == (14, 2.0)
    assert psij.worst({18: 1.0, 14: 2.0}) == (14, 2.0)
    with pytest.raises(measure.MeasureError):
        psij.worst({14: 1.0, 16: math.nan})
    with pytest.raises(measure.MeasureError):
        psij.worst({})


def test_impulse_file_reads_and_sorts():
    print("the tool's impulse response file is read in order of tau")
    taus, h, width = psij.read_impulse(CASES / "supply_impulse_good.csv")
    assert list(taus) == sorted(taus)
    assert h[0] == pytest.approx(-0.8)
    assert width == pytest.approx(10e-12)


def test_missing_or_garbled_impulse_file_fails(tmp_path):
    print("a missing, headerless or garbled impulse response file fails")
    with pytest.raises(measure.MeasureError):
        psij.read_impulse(tmp_path / "missing.csv")
    with pytest.raises(measure.MeasureError):
        psij.read_impulse(CASES / "supply_impulse_garbled.csv")
    with pytest.raises(measure.MeasureError):
        psij.read_impulse(CASES / "supply_impulse_no_header.csv")


def test_tool_figures_must_all_be_printed():
    print("a figure missing from the tool's output fails")
    text = "pp_10mhz_ps = 0.8\nworst_pp_ps = 0.9\n"
    assert psij.read_tool_figures(text, ["pp_10mhz_ps", "worst_pp_ps"]) == {"pp_10mhz_ps": 0.8, "worst_pp_ps": 0.9}
    with pytest.raises(measure.MeasureError):
        psij.read_tool_figures(text, ["cpu_s"])
    with pytest.raises(measure.MeasureError):
        psij.read_tool_figures("worst_pp_ps = nan\n", ["worst_pp_ps"])
