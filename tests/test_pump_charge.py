# Pump charge measurement
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pump_charge as pc  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
DELAY = 12e-12
EDGE = 10e-12
RESET = 100e-12
I_UP = 64e-6


def ramp(time, rise_at, fall_at):
    """0 to VDD around rise_at and back around fall_at, each edge EDGE long."""
    up = np.clip((time - rise_at) / EDGE + 0.5, 0, 1)
    down = np.clip((time - fall_at) / EDGE + 0.5, 0, 1)
    return VDD * np.clip(up - down, 0, 1)


def synthetic(skews, i_down=I_UP, idle=0.0, lag=0.0, fb_error=0.0):
    """Waveforms of a detector and pump with known pulses, one cycle a skew after one settling cycle."""
    ref, _ = pc.source_edges(skews)
    stop = ref[-1] + pc.SPACING
    time = np.arange(0.0, stop, STEP)
    waves = {k: np.zeros_like(time) for k in ("refs", "ref", "fb", "up", "dn")}
    waves["upb"] = np.full_like(time, VDD)
    waves["dnb"] = np.full_like(time, VDD)
    current = np.full_like(time, idle)
    for k, t0 in enumerate(ref):
        skew = ([0.0] + list(skews))[k] + (fb_error if k else 0.0)
        ref_in, fb_in = t0 + DELAY, t0 + DELAY + skew
        waves["refs"] += ramp(time, t0 + EDGE / 2, t0 + pc.SPACING / 2)
        waves["ref"] += ramp(time, ref_in, ref_in + pc.SPACING / 2)
        waves["fb"] += ramp(time, fb_in, fb_in + pc.SPACING / 2)
        reset = max(ref_in, fb_in) + RESET
        for name, begin in (("up", ref_in), ("dn", fb_in)):
            waves[name] += ramp(time, begin + 20e-12, reset + 20e-12)
            waves[name + "b"] -= ramp(time, begin + 20e-12 + lag, reset + 20e-12 + lag)
        current += I_UP * ((time >= ref_in + 20e-12) & (time < reset + 20e-12))
        current -= i_down * ((time >= fb_in + 20e-12) & (time < reset + 20e-12))
    waves["i"] = current
    return time, waves, ref


def test_aligned_edges_with_equal_currents_give_no_charge():
    print("aligned edges, matched pump")
    time, waves, ref = synthetic([0.0])
    cycle = pc.cycles(time, waves, VDD, ref, [0.0])[0]
    assert abs(cycle["charge"]) < 1e-18
    assert cycle["up_s"] == pytest.approx(RESET, abs=0.2e-12)
    assert cycle["driver_delay"] == pytest.approx(DELAY - EDGE / 2, abs=0.2e-12)


def test_known_charge_and_sign_for_each_skew():
    print("skews of +20 and -30 ps and a 2 % weak down current")
    skews = [20e-12, -30e-12]
    time, waves, ref = synthetic(skews, i_down=0.98 * I_UP)
    got = [c["charge"] for c in pc.cycles(time, waves, VDD, ref, skews)]
    lead = I_UP * (20e-12 + RESET) - 0.98 * I_UP * RESET
    lag = I_UP * RESET - 0.98 * I_UP * (30e-12 + RESET)
    assert got[0] == pytest.approx(lead, rel=0.01)
    assert got[1] == pytest.approx(lag, rel=0.01)
    assert got[0] > 0 > got[1]


def test_idle_current_counts_over_the_whole_reference_cycle():
    print("idle leakage of -5 nA")
    time, waves, ref = synthetic([0.0], idle=-5e-9)
    cycle = pc.cycles(time, waves, VDD, ref, [0.0])[0]
    assert cycle["charge"] == pytest.approx(-5e-9 * pc.PERIOD, rel=1e-3)
    assert cycle["idle_current"] == pytest.approx(-5e-9, rel=1e-3)


def test_complement_lag_is_reported():
    print("complements 4 ps late")
    time, waves, ref = synthetic([0.0], lag=4e-12)
    cycle = pc.cycles(time, waves, VDD, ref, [0.0])[0]
    assert cycle["up_lag_s"] == pytest.approx(4e-12, abs=0.2e-12)
    assert cycle["dn_lag_s"] == pytest.approx(4e-12, abs=0.2e-12)


def test_skew_that_misses_the_detector_fails():
    print("feedback driver 2 ps off")
    time, waves, ref = synthetic([0.0], fb_error=2e-12)
    with pytest.raises(measure.MeasureError, match="skew at the detector"):
        pc.cycles(time, waves, VDD, ref, [0.0])


def test_missing_pulse_fails():
    print("no up pulse")
    time, waves, ref = synthetic([0.0])
    waves["up"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="up"):
        pc.cycles(time, waves, VDD, ref, [0.0])


def test_window_outside_the_run_fails():
    print("run cut short")
    time, waves, ref = synthetic([0.0])
    keep = time < ref[-1] + 0.5e-9
    short = {k: v[keep] for k, v in waves.items()}
    with pytest.raises(measure.MeasureError):
        pc.cycles(time[keep], short, VDD, ref, [0.0])


def test_skews_out_of_range_are_refused():
    print("skew limits")
    with pytest.raises(ng.SimError):
        pc.source_edges([pc.MAX_SKEW * 1.5])
    with pytest.raises(ng.SimError):
        pc.source_edges([float("nan")])


def test_garbled_or_missing_data_file_fails(tmp_path):
    print("data file checks")
    with pytest.raises(measure.MeasureError):
        pc.load(tmp_path / "missing.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(measure.MeasureError):
        pc.load(bad)
    text = tmp_path / "text.dat"
    text.write_text(" time i(vprobe)\n")
    with pytest.raises(measure.MeasureError):
        pc.load(text)


def test_data_file_round_trip(tmp_path):
    print("data file in the order of COLUMNS")
    time, waves, ref = synthetic([0.0])
    order = ["i", "refs", "ref", "fb", "up", "upb", "dn", "dnb"]
    path = tmp_path / pc.DATA_FILE
    np.savetxt(path, np.column_stack([time] + [waves[k] for k in order]))
    again, loaded = pc.load(path)
    assert np.allclose(loaded["up"], waves["up"])
    assert pc.cycles(again, loaded, VDD, ref, [0.0])[0]["charge"] == pytest.approx(0.0, abs=1e-18)
