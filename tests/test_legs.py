# Legs bench tests
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import legs  # noqa: E402
import ngspice_run as ng  # noqa: E402
import ring  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """v(nbias) = 3.3294000000e-01
v(xlegs.nloc) = 3.3303770309e-01
i(vm) = 9.9896124584e-04
onoise_spectrum = 3.0667e-11
onoise_spectrum = 2.7129e-11
"""


def point(bias_1mhz, quiet_1mhz):
    return {"nbias": 0.333, "input": 0.333, "bias_1mhz": bias_1mhz, "bias_100mhz": 7.4e-22,
            "quiet_1mhz": quiet_1mhz, "quiet_100mhz": 7.3e-22}


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


# Figures

def test_ratio_is_the_largest_over_the_bands():
    print("band 0 at 1.05 and band 15 at 1.5: the ratio is 1.5")
    out = legs.figures({0: point(9.45e-22, 9.0e-22), 15: point(7.5e-21, 5.0e-21)})
    assert out["leg_bias_noise_ratio_band0"] == pytest.approx(1.05)
    assert out["leg_bias_noise_ratio_band15"] == pytest.approx(1.5)
    assert out["leg_bias_noise_ratio"] == pytest.approx(1.5)
    assert out["leg_noise_quiet_100mhz_a2hz_band15"] == pytest.approx(7.3e-22)


def test_ratio_reads_one_megahertz_alone():
    print("a bias ten times louder at 100 MHz alone leaves the ratio at 1")
    quiet = point(9.0e-22, 9.0e-22)
    quiet["bias_100mhz"] = 7.3e-21
    assert legs.figures({0: quiet})["leg_bias_noise_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-21])
def test_unusable_noise_fails(value):
    print(f"quiet noise of {value} at 1 MHz")
    with pytest.raises(MeasureError, match="band 0"):
        legs.figures({0: point(9.0e-22, value)})


def test_no_band_fails():
    with pytest.raises(MeasureError):
        legs.figures({})


# Runs

def test_quiet_run_holds_the_filter_input_at_its_own_level(tmp_path, monkeypatch):
    print("the quiet run takes the filter input's level from the run with the bias block")
    calls = []

    def fake_noise(folder, band, vground, quiet_level=None, input_level=None):
        calls.append((folder.name, band, vground, quiet_level, input_level))
        return {"nbias": 0.3329, "input": 0.33304, "1mhz": 2e-21 if input_level is None else 1e-21,
                "100mhz": 7e-22}

    monkeypatch.setattr(ring, "noise", fake_noise)
    result = legs.band_noise(tmp_path, 15)
    assert calls == [("band15", 15, legs.VGROUND, None, None), ("band15", 15, legs.VGROUND, None, 0.33304)]
    assert result["bias_1mhz"] / result["quiet_1mhz"] == pytest.approx(2.0)


def test_noise_deck_holds_the_filter_input(tmp_path, monkeypatch, corner):
    print("noise deck with the filter input held at 0.3330377 V, band 15")
    decks = []

    def fake_run(folder, name, deck, expect=()):
        decks.append((name, deck))
        return LOG

    monkeypatch.setattr(ng, "run", fake_run)
    result = ring.noise(tmp_path, 15, 0.3, input_level=0.33303770309)
    name, deck = decks[0]
    assert name == "noise_input"
    assert deck.startswith("* Ring leg current noise\n")
    assert ("band0=1 band1=1 band2=1 band3=1 level=0.325 vground=0.3000 quiet=0 quiet_level=0.330000 "
            "quiet_input=1 input_level=0.3330377") in deck
    assert "rinput input_source xlegs.nloc" in deck
    assert result["input"] == pytest.approx(0.33303770309)
    assert result["1mhz"] == pytest.approx(3.0667e-11 ** 2)
    assert result["100mhz"] == pytest.approx(2.7129e-11 ** 2)


@pytest.mark.parametrize("line", ["v(xlegs.nloc) = 3.3303770309e-01\n", "onoise_spectrum = 2.7129e-11\n"])
def test_noise_log_without_a_value_fails(tmp_path, monkeypatch, corner, line):
    print(f"log without: {line.strip()}")
    monkeypatch.setattr(ng, "run", lambda folder, name, deck, expect=(): LOG.replace(line, ""))
    with pytest.raises(MeasureError, match="noise_bias"):
        ring.noise(tmp_path, 0, 0.3)


def test_failed_simulation_fails_the_bench(tmp_path):
    print("an ngspice that exits 1: the bench exits 1 and prints no ratio")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such device'\nexit 1\n")
    fake.chmod(0o755)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(PATH=f"{bin_folder}:{env['PATH']}", SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path / "run"))
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "legs.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    print(proc.stderr.strip().splitlines()[0])
    assert proc.returncode == 1
    assert "legs bench failed" in proc.stderr
    assert "leg_bias_noise_ratio =" not in proc.stdout
    assert "cpu_s =" not in proc.stdout
