# Tests of the in-lock bench's preset search on a synthetic ring
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import inlock  # noqa: E402
import pll_bench as pb  # noqa: E402

# Centre frequencies at 2 ps of the CI run of 9bed51a for the bands it measured, with band 13
# at ss and band 5 at ff from the preset searches of this release, the rest interpolated
TT_BANDS = {1: 3.3442e9, 2: 3.5264e9, 4: 3.9233e9, 5: 4.0774e9, 8: 4.5512e9, 12: 5.0800e9}
SS_BANDS = {4: 3.5003e9, 8: 4.0202e9, 12: 4.4494e9, 13: 4.5367e9}
FF_BANDS = {0: 3.5404e9, 1: 3.7601e9, 2: 3.9676e9, 4: 4.4185e9, 5: 4.5937e9, 12: 5.7306e9}
# Centre frequencies of the model bench's ring table at ss_cold (3.3 ps steps)
SS_COLD_BANDS = {0: 2.4601e9, 1: 2.6258e9, 2: 2.7843e9, 3: 2.9352e9, 4: 3.1307e9, 5: 3.2668e9, 6: 3.3980e9,
                 7: 3.5243e9, 8: 3.6893e9, 9: 3.8048e9, 10: 3.9175e9, 11: 4.0258e9, 12: 4.1689e9,
                 13: 4.2700e9, 14: 4.3685e9, 15: 4.4638e9}


def band_table(known):
    bands = sorted(known)
    return np.interp(np.arange(16), bands, [known[b] for b in bands])


class Ring:
    """Linear ring in each band at the coarse step; the loop's step reads `low` less below."""

    def __init__(self, centres, kvco=1.8e9, low=1.5e-4):
        self.centres, self.kvco, self.low = centres, kvco, low
        self.runs = []

    def __call__(self, bench, band, vctrl, initial, max_step=pb.MAX_STEP, stop=None, settle=None, periods=None):
        self.runs.append((band, round(vctrl, 5), max_step))
        freq = self.centres[band] + self.kvco * (vctrl - pb.CENTRE)
        # loop_osc's span needs nine tap periods after its 2 ns of start-up
        if stop is None or stop < 2e-9 + 9 / freq:
            raise pb.BenchError(f"band {band} at {freq / 1e9:.3f} GHz: no tap period measured by {stop}")
        return freq / (1 - self.low) if max_step == pb.MAX_STEP else freq


def search(monkeypatch, ring, divide):
    monkeypatch.setattr(pb, "ring_frequency", ring)
    return inlock.find_rate_preset(None, divide, [])


def test_bands_of_the_ci_run_at_tt(monkeypatch):
    print("tt: band 2 for 3.5 GHz, band 4 for 4 GHz (0.7 MHz nearer than band 5), band 8 for 4.5 GHz")
    centres = band_table(TT_BANDS)
    for divide, expected in [(14, 2), (16, 4), (18, 8)]:
        ring = Ring(centres)
        band, vctrl, freq, kvco, points, ratio = search(monkeypatch, ring, divide)
        assert band == expected
        assert abs(freq / (250e6 * divide) - 1) < pb.PRESET_TOLERANCE
        assert ratio == 1.0
        assert kvco == pytest.approx(1.8e9 / (1 - 1.5e-4), rel=1e-5)


def test_coarser_step_is_scaled_to_the_loops(monkeypatch):
    print("with a coarse step above the loop's, Kvco and the points are scaled to the loop's step")
    monkeypatch.setattr(inlock, "COARSE_STEP", 2 * pb.MAX_STEP)
    for divide, expected in [(14, 2), (16, 4), (18, 8)]:
        band, vctrl, freq, kvco, points, ratio = search(monkeypatch, Ring(band_table(TT_BANDS)), divide)
        assert band == expected
        assert ratio == pytest.approx(1 / (1 - 1.5e-4), rel=1e-5)
        assert kvco == pytest.approx(1.8e9 / (1 - 1.5e-4), rel=1e-5)


def test_bands_of_the_ci_run_at_ss_and_ff(monkeypatch):
    print("ss: bands 4, 8 and 12, where band 13 is nearer 4.5 GHz but within half a step of band 12")
    print("ff: bands 0, 2 and 4")
    for table, expected in [(SS_BANDS, {14: 4, 16: 8, 18: 12}), (FF_BANDS, {14: 0, 16: 2, 18: 4})]:
        for divide, band in expected.items():
            assert search(monkeypatch, Ring(band_table(table), kvco=1.2e9), divide)[0] == band


def test_a_slow_anchor_band_is_run_long_enough(monkeypatch):
    print("ss_cold: band 4 runs 3.13 GHz against targets up to 4.5 GHz; bands 7, 11 and 15")
    for divide, band in {14: 7, 16: 11, 18: 15}.items():
        assert search(monkeypatch, Ring(band_table(SS_COLD_BANDS), kvco=1.0e9), divide)[0] == band


def test_band_is_nearest_or_within_half_a_step(monkeypatch):
    print("from 3.4 to 4.6 GHz the band kept is the nearest at the centre or within half a step of it")
    centres = band_table(TT_BANDS)
    for target in np.linspace(3.4e9, 4.6e9, 49):
        monkeypatch.setattr(inlock, "REF_HZ", target / 16)
        band = search(monkeypatch, Ring(centres), 16)[0]
        nearest = int(np.argmin(np.abs(centres - target)))
        assert band == nearest or abs(centres[band] - target) <= 0.5 * inlock.BAND_STEP * centres[inlock.ANCHOR_BAND]


def test_a_band_that_is_left_is_measured_at_the_centre_alone(monkeypatch):
    print("at 3.5 GHz the band step points at band 1, the search moves to band 2 with no Kvco run in band 1")
    ring = Ring(band_table(TT_BANDS))
    search(monkeypatch, ring, 14)
    assert [(b, v) for b, v, step in ring.runs[:4]] == [(4, 0.325), (1, 0.325), (2, 0.325), (2, 0.3)]
    assert all(b == 2 for b, v, step in ring.runs[4:])


def test_first_fine_run_is_aimed_at_the_expected_offset(monkeypatch):
    print("with the loop's step 0.0155 % above a coarser step, one run at the loop's step is enough")
    monkeypatch.setattr(inlock, "COARSE_STEP", 2 * pb.MAX_STEP)
    ring = Ring(band_table(TT_BANDS), low=1 - 1 / (1 + inlock.COARSER_STEP_OFFSET))
    search(monkeypatch, ring, 16)
    assert sum(1 for run in ring.runs if run[2] == pb.MAX_STEP) == 1
    print("with the loop's step 0.03 % above, a second run corrects it")
    ring = Ring(band_table(TT_BANDS), low=3e-4)
    band, vctrl, freq, kvco, points, ratio = search(monkeypatch, ring, 16)
    assert sum(1 for run in ring.runs if run[2] == pb.MAX_STEP) == 2
    assert abs(freq / 4e9 - 1) < pb.PRESET_TOLERANCE
    assert 100 * (1 / ratio - 1) == pytest.approx(-3e-2, abs=1e-3)
    assert points[0][1] == pytest.approx(4e9 + 1.8e9 * (points[0][0] - 0.3674), rel=2e-3)


def test_falling_kvco_fails(monkeypatch):
    print("a ring that slows as vctrl rises fails the search")
    with pytest.raises(inlock.InlockError, match="does not rise with vctrl"):
        search(monkeypatch, Ring(band_table(TT_BANDS), kvco=-1.8e9), 16)


def test_target_out_of_reach_fails(monkeypatch):
    print("a ring whose bands all sit 15 % below the target fails the search")
    with pytest.raises(inlock.InlockError, match="no band reaches"):
        search(monkeypatch, Ring(0.6 * band_table(TT_BANDS)), 18)

