# Ring bench figures
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import ring_figures as rf  # noqa: E402


def trapezoid(time, period, rise, fall, low=0.0, high=1.0, delay=0.0):
    """Periodic clock with linear edges; rise and fall are 0-100 % times."""
    phase = np.mod(time - delay, period)
    half = period / 2
    out = np.full_like(time, low)
    up = phase < rise
    out[up] = low + (high - low) * phase[up] / rise
    flat = (phase >= rise) & (phase < half)
    out[flat] = high
    down = (phase >= half) & (phase < half + fall)
    out[down] = high - (high - low) * (phase[down] - half) / fall
    return out


TIME = np.arange(0, 10e-9, 0.5e-12)


def test_staircase_frequencies_follow_each_step():
    print("staircase of 4 and 5 GHz")
    period = np.where(TIME < 5e-9, 250e-12, 200e-12)
    phase = np.cumsum(np.ones_like(TIME) * 0.5e-12 / period)
    wave = np.sin(2 * np.pi * phase)
    freq = rf.staircase_frequencies(TIME, wave, 0.0, [(0, 5e-9), (5e-9, 10e-9 - 1e-12)], 1e-9)
    assert freq[0] == pytest.approx(4e9, rel=1e-3)
    assert freq[1] == pytest.approx(5e9, rel=1e-3)


def test_staircase_rejects_bad_input():
    print("staircase with missing or garbled input")
    wave = np.sin(2 * np.pi * 4e9 * TIME)
    with pytest.raises(MeasureError):
        rf.staircase_frequencies(TIME, wave, 0.0, [], 1e-9)
    with pytest.raises(MeasureError):
        rf.staircase_frequencies(TIME, wave, 0.0, [(0, 20e-9)], 1e-9)
    with pytest.raises(MeasureError):
        rf.staircase_frequencies(TIME, np.full_like(TIME, 0.3), 0.0, [(0, 5e-9)], 1e-9)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        rf.staircase_frequencies(TIME, garbled, 0.0, [(0, 5e-9)], 1e-9)


def curves_from(rows):
    return {band: dict(zip([0.20, 0.225, 0.325, 0.425, 0.45], row)) for band, row in rows.items()}


def test_overlap_picks_the_least_in_either_order():
    print("overlap of three bands")
    first = curves_from({0: [3.0, 3.05, 3.2, 3.35, 3.4],
                         1: [3.2, 3.25, 3.4, 3.55, 3.6],
                         2: [3.5, 3.55, 3.7, 3.85, 3.9]})
    # band 0 top 3.4 over band 1 bottom 3.2 is 6.25 %, band 1 over band 2 is 2.857 %
    assert rf.overlap_min_pct(first) == pytest.approx(100 * (3.6 - 3.5) / 3.5)
    second = curves_from({0: [3.0, 3.05, 3.2, 3.35, 3.4],
                          1: [3.35, 3.4, 3.55, 3.7, 3.75],
                          2: [3.5, 3.55, 3.7, 3.85, 3.9]})
    assert rf.overlap_min_pct(second) == pytest.approx(100 * (3.4 - 3.35) / 3.35)


def test_overlap_sign_of_a_gap():
    print("gap between bands")
    gap = curves_from({0: [3.0, 3.05, 3.2, 3.35, 3.4], 1: [3.5, 3.55, 3.7, 3.85, 3.9]})
    assert rf.overlap_min_pct(gap) == pytest.approx(-100 * 0.1 / 3.5)


def test_overlap_rejects_missing_bands():
    print("overlap with missing input")
    with pytest.raises(MeasureError):
        rf.overlap_min_pct(curves_from({0: [3.0, 3.05, 3.2, 3.35, 3.4]}))
    with pytest.raises(MeasureError):
        rf.overlap_min_pct(curves_from({0: [3.0] * 5, 2: [3.5] * 5}))
    with pytest.raises(MeasureError):
        rf.overlap_min_pct({0: {0.45: 3.4}, 1: {0.3: 3.5}})


def test_local_kvco_and_spread():
    print("Kvco of a straight and a bent curve")
    volts = [0.225, 0.275, 0.325, 0.375, 0.425]
    straight = [3.8 + 1.6 * (v - 0.225) for v in volts]
    assert rf.local_kvco(volts, straight) == pytest.approx([1.6] * 4)
    bent = [3.8, 3.88, 3.96, 4.04, 4.16]  # slopes 1.6, 1.6, 1.6, 2.4; mean 1.8
    spread_first = rf.kvco_spread_pct({0: dict(zip(volts, straight)), 1: dict(zip(volts, bent))})
    spread_second = rf.kvco_spread_pct({0: dict(zip(volts, bent)), 1: dict(zip(volts, straight))})
    assert spread_first == pytest.approx(100 * 0.6 / 1.8)
    assert spread_second == pytest.approx(100 * 0.6 / 1.8)


def test_kvco_spread_skips_bands_outside_the_range():
    print("Kvco spread over the bands that reach 3.5 to 4.5 GHz")
    volts = [0.225, 0.275, 0.325, 0.375, 0.425]
    inside = [4.0, 4.08, 4.16, 4.24, 4.32]
    outside = [5.0, 5.01, 5.2, 5.21, 5.4]
    assert rf.kvco_spread_pct({0: dict(zip(volts, inside)), 1: dict(zip(volts, outside))}) \
        == pytest.approx(0.0, abs=1e-9)


def test_kvco_rejects_bad_input():
    print("Kvco with missing or garbled input")
    with pytest.raises(MeasureError):
        rf.local_kvco([0.3], [4.0])
    with pytest.raises(MeasureError):
        rf.local_kvco([0.3, 0.2], [4.0, 4.1])
    with pytest.raises(MeasureError):
        rf.kvco_spread_pct({0: {0.225: 4.0, 0.425: 4.3}})
    with pytest.raises(MeasureError):
        rf.kvco_spread_pct({0: {0.225: 4.3, 0.325: 4.2, 0.425: 4.1}})
    with pytest.raises(MeasureError):
        rf.kvco_spread_pct({0: {0.225: 5.0, 0.325: 5.1, 0.425: 5.2}})


def test_nearest_band():
    print("band nearest 4 GHz")
    curves = {0: {0.325: 3.7}, 1: {0.325: 3.95}, 2: {0.325: 4.1}}
    assert rf.nearest_band(curves, 0.325, 4.0) == 1
    curves = {0: {0.325: 3.7}, 1: {0.325: 3.85}, 2: {0.325: 4.1}}
    assert rf.nearest_band(curves, 0.325, 4.0) == 2
    with pytest.raises(MeasureError):
        rf.nearest_band({0: {0.2: 4.0}}, 0.325, 4.0)


def test_edge_times_and_asymmetry():
    print("edges of a clock with 20 ps rise and 10 ps fall")
    wave = trapezoid(TIME, 250e-12, 20e-12, 10e-12, 0.2, 0.7)
    rise, fall = rf.edge_times(TIME, wave, 0.2, 0.7, 1e-9, 9e-9)
    assert rise.mean() == pytest.approx(12e-12, rel=1e-3)
    assert fall.mean() == pytest.approx(6e-12, rel=1e-3)
    assert rf.edge_asymmetry(rise, fall) == pytest.approx(6e-12, rel=1e-3)
    swapped = trapezoid(TIME, 250e-12, 10e-12, 20e-12, 0.2, 0.7)
    rise, fall = rf.edge_times(TIME, swapped, 0.2, 0.7, 1e-9, 9e-9)
    assert rise.mean() == pytest.approx(6e-12, rel=1e-3)
    assert fall.mean() == pytest.approx(12e-12, rel=1e-3)


def test_edge_times_reject_bad_input():
    print("edges with missing or garbled input")
    wave = trapezoid(TIME, 250e-12, 20e-12, 10e-12)
    with pytest.raises(MeasureError):
        rf.edge_times(TIME, wave, 1.0, 0.0, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        rf.edge_times(TIME, np.zeros_like(TIME), 0.0, 1.0, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        rf.edge_times(TIME[:10], wave, 0.0, 1.0, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        rf.edge_asymmetry([], [1e-12])
    with pytest.raises(MeasureError):
        rf.swing(np.full(10, 0.4))


def test_delay_has_its_sign():
    print("delay of a copy shifted by 15 ps")
    source = trapezoid(TIME, 250e-12, 20e-12, 20e-12)
    target = trapezoid(TIME, 250e-12, 10e-12, 10e-12, delay=15e-12)
    # source mid at 10 ps, target mid at 15 + 5 ps
    assert rf.delay(TIME, source, target, 0.5, 0.5, 1e-9, 9e-9) == pytest.approx(10e-12, rel=1e-3)
    early = trapezoid(TIME, 250e-12, 10e-12, 10e-12, delay=-15e-12)
    assert rf.delay(TIME, source, early, 0.5, 0.5, 1e-9, 9e-9) == pytest.approx(230e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        rf.delay(TIME, source, np.zeros_like(TIME), 0.5, 0.5, 1e-9, 9e-9)


def test_startup_counts_full_cycles_only():
    print("start-up after small cycles")
    wave = trapezoid(TIME, 250e-12, 50e-12, 50e-12)
    envelope = np.where(TIME < 3e-9, 0.3, 1.0)
    wave = 0.5 + (wave - 0.5) * envelope
    # full swing begins with the cycle at 3.0 ns; its mid crossing is at 3.025 ns
    t = rf.startup_time(TIME, wave, 1e-9, 0.1, 0.9, cycles=5)
    assert t == pytest.approx(3.025e-9 + 4 * 250e-12 - 1e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        rf.startup_time(TIME, np.full_like(TIME, 0.5), 1e-9, 0.1, 0.9)
    with pytest.raises(MeasureError):
        rf.startup_time(TIME, wave, 1e-9, 0.9, 0.1)


def test_time_constant_of_an_exponential():
    print("time constant of a 300 ps settling")
    tau = 300e-12
    wave = np.where(TIME < 4e-9, 0.2, 0.2 - 0.05 * (1 - np.exp(-(TIME - 4e-9) / tau)))
    edges = np.arange(2e-9, 8e-9, 100e-12)
    centres, means = rf.cycle_means(TIME, wave, edges)
    assert rf.time_constant(centres, means, 4e-9) == pytest.approx(tau, rel=0.1)
    rising = 0.4 - wave
    assert rf.time_constant(*rf.cycle_means(TIME, rising, edges), 4e-9) == pytest.approx(tau, rel=0.1)
    with pytest.raises(MeasureError):
        rf.time_constant(centres, np.full_like(means, 0.2), 4e-9)
    with pytest.raises(MeasureError):
        rf.cycle_means(TIME, wave, [1e-9])


def test_kvco_at_picks_its_neighbours():
    print("Kvco at the window ends and centre")
    volts = [0.20, 0.225, 0.275, 0.325, 0.375, 0.425, 0.45]
    freq = [3.0, 3.1, 3.2, 3.35, 3.45, 3.5, 3.9]  # 0.2 and 0.45 lie outside the span
    kvco = rf.kvco_at(volts, freq, [0.225, 0.325, 0.425])
    assert kvco[0] == pytest.approx(0.1 / 0.05)
    assert kvco[1] == pytest.approx(0.25 / 0.1)
    assert kvco[2] == pytest.approx(0.05 / 0.05)
    reverse = rf.kvco_at(volts, freq[:1] + freq[1:6][::-1] + freq[6:], [0.225, 0.325, 0.425])
    assert reverse[0] == pytest.approx(-0.05 / 0.05)
    assert reverse[2] == pytest.approx(-0.1 / 0.05)


def test_kvco_at_rejects_bad_input():
    print("Kvco at points with missing or garbled input")
    volts = [0.225, 0.275, 0.325, 0.375, 0.425]
    freq = [3.8, 3.88, 3.96, 4.04, 4.16]
    with pytest.raises(MeasureError):
        rf.kvco_at(volts, freq, [0.225, 0.3, 0.425])
    with pytest.raises(MeasureError):
        rf.kvco_at(volts, freq[:4], [0.225, 0.425])
    with pytest.raises(MeasureError):
        rf.kvco_at(volts, [3.8, np.nan, 3.96, 4.04, 4.16], [0.225, 0.425])
    with pytest.raises(MeasureError):
        rf.kvco_at(volts[::-1], freq, [0.225, 0.425])
    with pytest.raises(MeasureError):
        rf.kvco_at(volts, freq, [0.325])
