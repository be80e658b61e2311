# Ring staircase step tests
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice_run as ng  # noqa: E402
import pll_blocks as pb  # noqa: E402


def fake_points(aborts, calls):
    """A ring_points that aborts for the (band, step) pairs given and records every call."""
    def points(folder, band, levels=pb.RING_LEVELS, max_step=None):
        calls.append((band, max_step))
        if (band, max_step) in aborts:
            raise pb.StepAbort(f"ring_b{band:02d}_0 aborted at {max_step * 1e12:.2f} ps")
        return [3e9 + 1e8 * band + 1e9 * v + max_step * 1e18 for v in levels]
    return points


# Step choice

def test_steps_run_from_the_largest_down_to_the_smallest():
    print("steps tried in turn")
    steps = pb.ring_steps()
    assert list(steps) == sorted(steps, reverse=True)
    assert steps[0] == 3.3e-12 and steps[-1] == pb.RING_MAX_STEP == 1.65e-12


def test_step_gives_the_fastest_band_fifty_steps_a_cycle():
    print("step for a frequency")
    steps = (3.3e-12, 2.5e-12, 2.0e-12, 1.65e-12)
    assert pb.step_for(4.80e9, steps) == 3.3e-12
    assert pb.step_for(5.74e9, steps) == 3.3e-12
    assert pb.step_for(6.31e9, steps) == 2.5e-12
    assert pb.step_for(8.5e9, steps) == 2.0e-12
    assert pb.step_for(12e9, steps) == 1.65e-12
    assert pb.step_for(4.80e9, (2.5e-12, 1.65e-12)) == 2.5e-12


def test_abort_is_read_from_the_log(tmp_path):
    print("abort in a log")
    log = tmp_path / "ring.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 2.4e-10, timestep = 4e-24: "
                   "trouble with node \"en\"\nrun simulation(s) aborted\n")
    assert pb.aborted(log)
    log.write_text("period0 = 6.9e-10\nTotal analysis time (seconds) = 40\n")
    assert not pb.aborted(log)
    log.write_text("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
                   "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"en\"\n"
                   "run simulation(s) aborted\n")
    assert not pb.aborted(log)
    assert not pb.aborted(tmp_path / "missing.log")


# Table fall-back

def test_an_abort_reruns_every_band_at_the_next_step(tmp_path, monkeypatch, capsys):
    print("fall-back of the whole table")
    calls = []
    monkeypatch.setattr(pb, "ring_points", fake_points({(3, 3.3e-12)}, calls))
    table = pb.ring_table(tmp_path, bands=range(6), steps=(3.3e-12, 1.65e-12))
    assert calls == [(b, 3.3e-12) for b in (5, 4, 3)] + [(b, 1.65e-12) for b in range(5, -1, -1)]
    assert list(table) == list(range(6))
    for band, row in table.items():
        assert row[0] == pytest.approx(3e9 + 1e8 * band + 1e9 * pb.RING_LEVELS[0] + 1.65e6)
    out = capsys.readouterr().out
    assert "every band again at 1.65 ps" in out
    assert "ring table: every band at 1.65 ps" in out
    assert out.count("GHz at 1.65 ps") == 6


def test_no_abort_keeps_the_first_step(tmp_path, monkeypatch, capsys):
    print("no fall-back without an abort")
    calls = []
    monkeypatch.setattr(pb, "ring_points", fake_points(set(), calls))
    pb.ring_table(tmp_path, bands=range(4), steps=(2.5e-12, 1.65e-12))
    assert calls == [(b, 2.5e-12) for b in (3, 2, 1, 0)]
    assert "every band at 2.50 ps" in capsys.readouterr().out


def test_a_fast_top_band_takes_the_step_that_fits(tmp_path, monkeypatch, capsys):
    print("step from the fastest band")
    calls = []

    def points(folder, band, levels=pb.RING_LEVELS, max_step=None):
        calls.append((band, max_step))
        return [4e9 + 0.6e9 * band + 1e9 * v for v in levels]

    monkeypatch.setattr(pb, "ring_points", points)
    pb.ring_table(tmp_path, bands=range(4), steps=(3.3e-12, 2.5e-12, 2.0e-12, 1.65e-12))
    # band 3 tops out at 6.25 GHz, which takes 2.5 ps for 50 steps a cycle
    assert calls == [(3, 3.3e-12)] + [(b, 2.5e-12) for b in (3, 2, 1, 0)]
    out = capsys.readouterr().out
    assert "band 3 at 6.250 GHz takes 2.50 ps steps" in out
    assert "ring table: every band at 2.50 ps" in out


def test_an_abort_at_the_smallest_step_fails(tmp_path, monkeypatch):
    print("abort at the last step")
    calls = []
    monkeypatch.setattr(pb, "ring_points", fake_points({(2, 3.3e-12), (1, 1.65e-12)}, calls))
    with pytest.raises(ng.SimError, match="smallest step"):
        pb.ring_table(tmp_path, bands=range(4), steps=(3.3e-12, 1.65e-12))
    assert calls == [(3, 3.3e-12), (2, 3.3e-12), (3, 1.65e-12), (2, 1.65e-12), (1, 1.65e-12)]


def test_another_failure_does_not_change_the_step(tmp_path, monkeypatch):
    print("a failed measure is no abort")
    calls = []

    def points(folder, band, levels=pb.RING_LEVELS, max_step=None):
        calls.append((band, max_step))
        if band == 1:
            raise ng.SimError("transient op failed")
        return [3e9] * len(levels)

    monkeypatch.setattr(pb, "ring_points", points)
    with pytest.raises(ng.SimError, match="band 1: transient op failed"):
        pb.ring_table(tmp_path, bands=range(3), steps=(3.3e-12, 1.65e-12))
    assert calls == [(2, 3.3e-12), (1, 3.3e-12), (0, 3.3e-12)]


# One band

def write_tap(path, level, base):
    """A tap record whose frequency starts at base and rises by 0.1 GHz a level."""
    time = np.linspace(0.0, pb.RING_START + pb.LEVELS_A_RUN * level, 40001)
    frequency = base + 1e8 * np.clip((time - pb.RING_START) // level, 0, None)
    phase = np.cumsum(np.concatenate([[0.0], np.diff(time) * frequency[1:]]))
    np.savetxt(path, np.column_stack([time, 0.35 + 0.35 * np.sin(2 * np.pi * phase)]))


def test_one_band_falls_back_through_the_steps(tmp_path, monkeypatch):
    print("fall-back of one band")
    calls = []

    def measure(self, name, template, values, blocks, names, expect=()):
        calls.append(values["maxstep"])
        if values["maxstep"] > 2.2e-12:
            (self.folder / f"{name}.log").write_text("Timestep too small; time = 1e-10\n")
            raise ng.SimError(f"{name}: ngspice reported 'Timestep too small'")
        write_tap(self.folder / expect[0], values["step"], 4e9)
        return {"supply": 0.7}

    monkeypatch.setattr(pb.Runs, "measure", measure)
    freqs = pb.ring_points(tmp_path, 15)
    assert calls == [3.3e-12, 2.5e-12, 2.0e-12]
    assert freqs[0] == pytest.approx(4e9, rel=2e-4) and freqs[6] == pytest.approx(4.6e9, rel=2e-4)
    calls.clear()
    with pytest.raises(pb.StepAbort):
        pb.ring_points(tmp_path, 15, max_step=3.3e-12)
    assert calls == [3.3e-12]


def test_a_slow_band_runs_again_with_longer_levels(tmp_path, monkeypatch, capsys):
    print("longer levels for a slow band")
    levels = []

    def measure(self, name, template, values, blocks, names, expect=()):
        levels.append(values["step"])
        write_tap(self.folder / expect[0], values["step"], 2.1e9)
        return {"supply": 0.7}

    monkeypatch.setattr(pb.Runs, "measure", measure)
    freqs = pb.ring_points(tmp_path, 0, max_step=3.3e-12)
    assert levels == [pb.RING_STEP, pb.RING_LONG_STEP]
    assert freqs[0] == pytest.approx(2.1e9, rel=2e-4) and freqs[6] == pytest.approx(2.7e9, rel=2e-4)
    assert "again with 2.6 ns levels" in capsys.readouterr().out

    # a slower band of the same table starts with the longer levels
    levels.clear()
    runs = pb.Runs(tmp_path)
    pb.ring_points(runs, 3, max_step=3.3e-12)
    assert levels == [pb.RING_STEP, pb.RING_LONG_STEP]
    pb.ring_points(runs, 2, max_step=3.3e-12)
    assert levels == [pb.RING_STEP, pb.RING_LONG_STEP, pb.RING_LONG_STEP]


def test_a_dead_ring_fails_with_longer_levels_too(tmp_path, monkeypatch):
    print("no period at all")

    def measure(self, name, template, values, blocks, names, expect=()):
        time = np.linspace(0.0, pb.RING_START + pb.LEVELS_A_RUN * values["step"], 1001)
        np.savetxt(self.folder / expect[0], np.column_stack([time, 0.1 + 0 * time]))
        return {"supply": 0.7}

    monkeypatch.setattr(pb.Runs, "measure", measure)
    with pytest.raises(ng.SimError, match="no period measured on level 0"):
        pb.ring_points(tmp_path, 0, max_step=3.3e-12)
