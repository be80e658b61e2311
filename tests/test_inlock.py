# Tests of the in-lock bench's measurements
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import inlock  # noqa: E402

REF_HZ = 250e6
PERIOD = 1 / REF_HZ
KVCO = 1.6e9


def ripple(amplitude, frequency=REF_HZ, offset=0.35, phase=0.7, cycles=3, step=1.5e-12):
    """vctrl about its lock voltage with a sine ripple, on a slightly uneven time grid."""
    time = np.arange(0, cycles * PERIOD, step)
    time = time + 0.3 * step * np.sin(np.arange(len(time)))
    time[0] = 0.0
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_record(path, columns):
    np.savetxt(path, np.column_stack(columns))


def test_known_sine_gives_known_sideband():
    print("a 1 mV sine at 250 MHz with Kvco 1.6 GHz/V gives 20 log10(1.6e6 / 5e8) dBc")
    time, vctrl = ripple(1e-3)
    amplitude = inlock.fourier_amplitude(time, vctrl, 0.9 * PERIOD, REF_HZ)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    expected = 20 * math.log10(KVCO * 1e-3 / (2 * REF_HZ))
    assert inlock.spur_dbc(amplitude, KVCO) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-49.90, abs=0.01)


def test_sideband_from_record_file(tmp_path):
    print("the spur read through a wrdata record matches the known sideband")
    time, vctrl = ripple(4e-3)
    path = tmp_path / "loop.txt"
    write_record(path, [time, vctrl, vctrl])
    t, (v, _) = inlock.load_record(path, 2)
    spur = inlock.spur_dbc(inlock.fourier_amplitude(t, v, PERIOD, REF_HZ), KVCO)
    assert spur == pytest.approx(20 * math.log10(KVCO * 4e-3 / (2 * REF_HZ)), abs=0.1)


def test_double_kvco_raises_spur_by_six_db():
    print("twice the Kvco moves the sideband up 6.02 dB, half moves it down")
    time, vctrl = ripple(2e-3)
    amplitude = inlock.fourier_amplitude(time, vctrl, PERIOD, REF_HZ)
    base = inlock.spur_dbc(amplitude, KVCO)
    assert inlock.spur_dbc(amplitude, 2 * KVCO) - base == pytest.approx(6.02, abs=0.01)
    assert inlock.spur_dbc(amplitude, KVCO / 2) - base == pytest.approx(-6.02, abs=0.01)


def test_other_harmonics_and_mean_drop_out():
    print("the mean and a 500 MHz ripple add nothing to the 250 MHz component")
    time, vctrl = ripple(1e-3)
    _, second = ripple(5e-3, frequency=2 * REF_HZ, offset=0.0)
    amplitude = inlock.fourier_amplitude(time, vctrl + second, PERIOD, REF_HZ)
    assert amplitude == pytest.approx(1e-3, rel=2e-3)


def test_record_shorter_than_a_period_fails():
    print("a record that ends before one whole period from the start fails")
    time, vctrl = ripple(1e-3, cycles=0.9)
    with pytest.raises(inlock.InlockError):
        inlock.fourier_amplitude(time, vctrl, 0.0, REF_HZ)
    time, vctrl = ripple(1e-3, cycles=2)
    with pytest.raises(inlock.InlockError):
        inlock.fourier_amplitude(time, vctrl, 1.5 * PERIOD, REF_HZ)


def test_record_with_missing_column_fails(tmp_path):
    print("a record with a column too few fails")
    time, vctrl = ripple(1e-3)
    path = tmp_path / "loop.txt"
    write_record(path, [time, vctrl])
    with pytest.raises(inlock.InlockError):
        inlock.load_record(path, 2)
    with pytest.raises(inlock.InlockError):
        inlock.load_record(tmp_path / "absent.txt", 2)


def test_zero_ripple_fails():
    print("no ripple at all gives no spur figure")
    with pytest.raises(inlock.InlockError):
        inlock.spur_dbc(0.0, KVCO)
    with pytest.raises(inlock.InlockError):
        inlock.spur_dbc(1e-3, -KVCO)


def test_known_supply_current_gives_known_power():
    print("2 mA from 0.7 V and 0.5 mA from 0.665 V give 1.7325 mW")
    time = np.linspace(0, 5 * PERIOD, 2001)
    quiet = np.full_like(time, -2e-3)
    lane = np.full_like(time, -0.5e-3)
    power = inlock.mean_power(time, [(0.7, quiet), (0.665, lane)], PERIOD, 5 * PERIOD)
    assert power == pytest.approx(0.7 * 2e-3 + 0.665 * 0.5e-3, rel=1e-9)


def test_power_averages_whole_cycles_of_pulsed_current():
    print("a 1 mA pulse of a quarter period each cycle from 0.7 V gives 0.175 mW")
    time = np.linspace(0, 4 * PERIOD, 4001)
    cycle = np.round(time / PERIOD * 1000).astype(int) % 1000
    current = np.where(cycle < 250, -1e-3, 0.0)
    power = inlock.mean_power(time, [(0.7, current)], 0.0, 4 * PERIOD)
    assert power == pytest.approx(0.7e-3 / 4, rel=1e-6)
    assert inlock.mean_power(time, [(0.7, current)], 0.0, 2 * PERIOD) == pytest.approx(0.7e-3 / 4, rel=1e-6)


def test_power_sign_follows_the_source_current():
    print("a source that takes current in gives negative power")
    time = np.linspace(0, PERIOD, 101)
    assert inlock.mean_power(time, [(0.7, np.full_like(time, 1e-3))], 0, PERIOD) == pytest.approx(-0.7e-3)


def test_power_window_outside_record_fails():
    print("a power window past the record, or empty, fails")
    time = np.linspace(0, PERIOD, 101)
    current = np.full_like(time, -1e-3)
    with pytest.raises(inlock.InlockError):
        inlock.mean_power(time, [(0.7, current)], 0, 2 * PERIOD)
    with pytest.raises(inlock.InlockError):
        inlock.mean_power(time, [(0.7, current)], PERIOD / 2, PERIOD / 2)
    with pytest.raises(inlock.InlockError):
        inlock.mean_power(time, [(0.7, current[:-1])], 0, PERIOD)


def test_divide_selects_follow_the_counter():
    print("div79 selects: 7 with both low, 8 with s0, 9 with s1")
    assert inlock.SELECTS[14] == {"sel0": 0, "sel1": 0}
    assert inlock.SELECTS[16] == {"sel0": 1, "sel1": 0}
    assert inlock.SELECTS[18] == {"sel0": 0, "sel1": 1}


def test_divide_from_environment(monkeypatch):
    print("SIGNOFF_DIVIDE of 18 is read, and 17 or text fails")
    monkeypatch.setenv("SIGNOFF_DIVIDE", "18")
    assert inlock.divide_from_environment() == 18
    for bad in ("17", "sixteen", "16.5"):
        monkeypatch.setenv("SIGNOFF_DIVIDE", bad)
        with pytest.raises(inlock.InlockError):
            inlock.divide_from_environment()
