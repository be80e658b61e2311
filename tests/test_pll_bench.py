# Tests of the model and loop bench measurements
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pll_bench as pb  # noqa: E402

PERIOD = pb.REF_PERIOD


def decaying(peak, cycles=24, ratio=0.7):
    return peak * ratio ** np.arange(cycles)


# Model error figure

def test_model_error_known_figure():
    print("model error of a trajectory 7 ps off in one cycle")
    transistor = decaying(-100.0)
    model = transistor.copy()
    model[5] += 7.0
    assert pb.model_error_pct(model, transistor) == pytest.approx(7.0)


def test_model_error_scales_with_step():
    print("model error against a 50 ps step is twice that against 100 ps")
    transistor = decaying(-100.0)
    model = transistor * 0.9
    assert pb.model_error_pct(model, transistor) == pytest.approx(10.0)
    assert pb.model_error_pct(model, transistor, step_ps=50.0) == pytest.approx(20.0)


def test_model_error_takes_worst_cycle_in_both_orders():
    print("worst cycle wins wherever it falls, and swapped arguments give the same figure")
    transistor = np.zeros(24)
    early = transistor.copy()
    early[1], early[20] = 12.0, -3.0
    late = transistor.copy()
    late[1], late[20] = 3.0, -12.0
    for model in (early, late):
        assert pb.model_error_pct(model, transistor) == pytest.approx(12.0)
        assert pb.model_error_pct(transistor, model) == pytest.approx(12.0)


def test_model_error_sign_of_difference_counts():
    print("a model with the wrong sign of correction is off by twice the error")
    transistor = decaying(-100.0)
    assert pb.model_error_pct(-transistor, transistor) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistor", [
    (np.zeros(24), np.zeros(23)),
    (np.zeros(0), np.zeros(0)),
    (np.full(24, np.nan), np.zeros(24)),
    (np.zeros(24), np.append(np.zeros(23), np.inf)),
    (np.zeros((2, 12)), np.zeros((2, 12))),
])
def test_model_error_rejects_bad_trajectories(model, transistor):
    print("unequal, empty, non-finite or two-dimensional trajectories fail")
    with pytest.raises(pb.BenchError):
        pb.model_error_pct(model, transistor)


# Model output

def write_csv(path, text):
    path.write_text(text)
    return path


def step_csv(cycles, first=2e-9, error=-100.0):
    lines = ["cycle,ref_edge_s,phase_error_ps"]
    lines += [f"{k},{first + k * PERIOD:.6e},{error * 0.7 ** k:.3f}" for k in range(cycles)]
    return "\n".join(lines) + "\n"


def test_step_csv_reads_back(tmp_path):
    print("model step output reads back edge times and errors")
    edges, errors = pb.read_step_csv(write_csv(tmp_path / "s.csv", step_csv(24)), 24)
    assert edges[3] == pytest.approx(2e-9 + 3 * PERIOD)
    assert errors[0] == pytest.approx(-100.0)
    assert errors[1] == pytest.approx(-70.0)


@pytest.mark.parametrize("text", [
    "",
    "cycle,phase_error_ps,ref_edge_s\n0,-100,2e-9\n",
    step_csv(23),
    step_csv(24).replace("\n5,", "\n6,", 1),
    step_csv(24).replace("-70.000", "x70"),
    step_csv(24).replace("-70.000", "nan"),
    step_csv(24).replace(",-70.000", ""),
])
def test_step_csv_rejects_garbled(tmp_path, text):
    print("a short, reordered, garbled or non-finite model output fails")
    with pytest.raises(pb.BenchError):
        pb.read_step_csv(write_csv(tmp_path / "s.csv", text), 24)


def test_step_csv_missing_file(tmp_path):
    print("a missing model output fails")
    with pytest.raises(pb.BenchError):
        pb.read_step_csv(tmp_path / "none.csv", 24)


# Closed-loop figures from a synthetic run

def synthetic_run(errors_ps, charge_steps, extra_fb=()):
    """Reference edges with a 100 ps step after four cycles, feedback edges at the given errors."""
    total = len(errors_ps)
    ref = np.array([1e-9 + k * PERIOD + (pb.STEP if k >= pb.BEFORE_CYCLES else 0.0) for k in range(total)])
    error = np.asarray(errors_ps) * 1e-12
    fb = np.sort(np.concatenate([ref + error, np.asarray(extra_fb, float)]))
    charge = 0.325 + np.concatenate([[0.0], np.cumsum(charge_steps)])
    quiet = np.append(ref - PERIOD / 2, ref[-1] + PERIOD / 2)
    return {"ref_edges": ref, "src_edges": ref - 10e-12, "fb_edges": fb, "error": error,
            "quiet": quiet, "charge": charge, "vctrl_quiet": charge + 1e-3, "vc1_quiet": charge}


def step_errors():
    return np.concatenate([[1.0, -2.0, 1.5, -1.0], decaying(-100.0, pb.AFTER_CYCLES, 0.8)])


def test_loop_figures_on_a_good_run():
    print("a run that corrects its step gives the end error, count 0 and correction 1")
    errors = step_errors()
    figures = pb.loop_figures(synthetic_run(errors, np.sign(errors) * 1e-3))
    assert figures["phase_error_end_ps"] == pytest.approx(100.0 * 0.8 ** 16)
    assert figures["phase_error_before_step_ps"] == pytest.approx(2.0)
    assert figures["step_at_detector_ps"] == pytest.approx(100.0)
    assert figures["driver_delay_ps"] == pytest.approx(10.0)
    assert figures["count_error"] == 0
    assert figures["correction_ok"] == 1


def test_loop_figures_wrong_correction():
    print("filter charge moving with the phase error gives correction 0")
    errors = step_errors()
    steps = np.sign(errors) * 1e-3
    steps[pb.BEFORE_CYCLES + 2] *= -1
    assert pb.loop_figures(synthetic_run(errors, steps))["correction_ok"] == 0


def test_loop_figures_counts_an_extra_edge():
    print("an extra feedback edge gives a count error of 1")
    errors = step_errors()
    run = synthetic_run(errors, np.sign(errors) * 1e-3, extra_fb=[1e-9 + 10.5 * PERIOD])
    assert pb.loop_figures(run)["count_error"] == 1


def test_loop_figures_reject_a_wrong_step():
    print("a step that reaches the detector as 80 ps fails")
    errors = step_errors()
    run = synthetic_run(errors, np.sign(errors) * 1e-3)
    run["ref_edges"][pb.BEFORE_CYCLES:] -= 20e-12
    with pytest.raises(pb.BenchError):
        pb.loop_figures(run)


def test_step_state_times_from_quiet_instant():
    print("the model starts half a period before the first stepped reference edge")
    errors = step_errors()
    run = synthetic_run(errors, np.sign(errors) * 1e-3)
    state = pb.step_state(run)
    assert state["ref_first_s"] == pytest.approx(PERIOD / 2)
    assert state["fb_first_s"] == pytest.approx(PERIOD / 2 - 100e-12)
    assert state["vc1"] == pytest.approx(run["charge"][pb.BEFORE_CYCLES])


def test_compare_with_model_matches_edges():
    print("the comparison takes the cycles after the step and refuses misaligned edges")
    errors = step_errors()
    run = synthetic_run(errors, np.sign(errors) * 1e-3)
    state = pb.step_state(run)
    edges = run["ref_edges"][pb.BEFORE_CYCLES:] - state["t0"]
    model = errors[pb.BEFORE_CYCLES:].copy()
    model[3] += 15.0
    assert pb.compare_with_model(run, state, edges, model) == pytest.approx(15.0)
    with pytest.raises(pb.BenchError):
        pb.compare_with_model(run, state, edges + 5e-12, model)


# Decks

def test_set_params_sets_named_values():
    print("deck parameters take their values, and an unknown name fails")
    text = "* t\n.param tstop=1n tmax=2p\n.param band0=0\nr1 a b {tstop}\n"
    out = pb.set_params(text, {"tmax": 1.5e-12, "band0": 1})
    assert ".param tstop=1n tmax=1.5e-12" in out
    assert ".param band0=1" in out
    with pytest.raises(pb.BenchError):
        pb.set_params(text, {"band9": 1})


def test_reference_source_edges():
    print("the reference source rises at each given edge with a 20 ps ramp")
    text = pb.reference_source([1e-9, 5.1e-9], 10e-9)
    assert "1.000000e-09 0.0000" in text
    assert "1.020000e-09" in text
    assert "5.100000e-09 0.0000" in text
    assert "3.000000e-09" in text


def test_step_edges_place_the_step_at_the_detector():
    print("source ramps start a driver delay and half an edge early, with the step from the fifth edge")
    edges = pb.step_edges(1e-9, 10e-12)
    assert len(edges) == pb.BEFORE_CYCLES + pb.AFTER_CYCLES
    assert edges[0] == pytest.approx(1e-9 - 10e-12 - pb.REF_EDGE / 2)
    assert edges[3] - edges[2] == pytest.approx(PERIOD)
    assert edges[4] - edges[3] == pytest.approx(PERIOD + 100e-12)
    assert edges[5] - edges[4] == pytest.approx(PERIOD)



def test_every_figure_names_its_run(capsys):
    print("figures print under the run that gave them, and a figure without a run fails")
    pb.print_figures({"phase_error_end_ps": 1.5, "count_error": 0},
                     {"phase_error_end_ps": "loop_step", "count_error": "loop_step"})
    out = capsys.readouterr().out
    assert "from loop_step: phase_error_end_ps, count_error" in out
    assert "phase_error_end_ps = 1.5000" in out
    assert "count_error = 0" in out
    with pytest.raises(pb.BenchError):
        pb.print_figures({"model_error_pct": 5.0}, {})


# Random-jitter inputs

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_ring_phase_noise_case_reads():
    print("the ISF tool's ring file of the test case reads")
    f0, sources = pb.read_ring_phase_noise(CASES / "ring_phase_noise_case.txt")
    assert f0 == pytest.approx(4.0e9)
    assert sources == [("ring_devices", 2e-10, 5e-11), ("legs_bias", 5e-11, 2.5e-11)]


@pytest.mark.parametrize("text", [
    "source ring_devices 2e-10 5e-11\n",
    "f0_hz = 4e9\n",
    "f0_hz = 4e9\nsource ring_devices 2e-10\n",
    "f0_hz = 4e9\nsource ring_devices 2e-10 nan\n",
    "f0_hz = 4e9\nsource ring_devices -2e-10 5e-11\n",
    "f0_hz = 4e9\nsource a 1e-10 1e-11\nsource a 1e-10 1e-11\n",
    "f0_hz: 4e9\nsource a 1e-10 1e-11\n",
])
def test_ring_phase_noise_rejects_garbled(tmp_path, text):
    print("a garbled ring file fails")
    path = tmp_path / "ring_phase_noise.txt"
    path.write_text(text)
    with pytest.raises(pb.BenchError):
        pb.read_ring_phase_noise(path)


def test_ring_phase_noise_missing_file(tmp_path):
    print("a missing ring file fails")
    with pytest.raises(pb.BenchError):
        pb.read_ring_phase_noise(tmp_path / "ring_phase_noise.txt")


def test_edge_jitter_of_white_noise():
    print("white input noise over a known slope and edge bandwidth")
    freqs = np.logspace(5, 12, 701)
    density = np.full_like(freqs, 2e-9)
    edge = 6e-12
    expected = 2e-9 * np.sqrt(1 / (2 * edge) - 1e5) / 1e10
    assert pb.edge_jitter_s(freqs, density, 1e10, edge) == pytest.approx(expected, rel=2e-3)
    assert pb.edge_jitter_s(freqs, density, 2e10, edge) == pytest.approx(expected / 2, rel=2e-3)


def test_edge_jitter_needs_the_edge_bandwidth():
    print("a noise sweep that stops below the edge's bandwidth fails")
    freqs = np.logspace(5, 10, 51)
    with pytest.raises(pb.BenchError):
        pb.edge_jitter_s(freqs, np.full_like(freqs, 2e-9), 1e10, 6e-12)


def test_noise_file_reaches_the_model(tmp_path):
    print("the bench's noise file reads in the model at the nominal set's lock points")
    assert pb.MODEL.exists(), "the model is not built; make test builds it first"
    ring = [("ring_devices", 2e-10, 5e-11), ("legs_bias", 5e-11, 2.5e-11)]
    pump = (np.array([1e4, 1e6, 1e9]), np.array([2e-22, 2e-23, 4e-23]))
    lock = {14: (2, 12, 0.3125), 16: (8, 14, 0.325), 18: (14, 15, 0.3375)}
    rates = {n: {"band": b, "code": c, "vctrl": v, "f0": n * 250e6, "ring": ring, "pump": pump}
             for n, (b, c, v) in lock.items()}
    path = tmp_path / "noise.txt"
    path.write_text(pb.format_noise("tt", 300.0, 50e-15, 100e-15, rates))
    report = pb.run_report(pb.MODEL, ["--params", str(CASES / "model_nominal.txt"), "--noise", str(path)])
    figures = pb.parse_report(report, pb.NOISE_FIGURES)
    assert 0 < figures["rj_rms_ps"] < 10
    assert figures["rj_rms_ps"] == max(figures[f"rj_rms_ps_n{n}"] for n in pb.RATES)


def test_parse_report_rejects_a_missing_or_bad_figure():
    print("a report without a figure, or with a figure that is not a number, fails")
    with pytest.raises(pb.BenchError):
        pb.parse_report("rj_rms_ps = 1.0\n", ["rj_rms_ps", "rj_worst_divide"])
    with pytest.raises(pb.BenchError):
        pb.parse_report("rj_rms_ps = nan\n", ["rj_rms_ps"])


# Tuning figures of the model bench's ring table

def linear_table(base=3.0e9, band_step=0.1e9, kvco=1.6e9):
    levels = pb.RING_LEVELS
    return {b: [base + band_step * b + kvco * (v - 0.2) for v in levels] for b in range(16)}


def test_tuning_figures_of_a_linear_table(tmp_path):
    figures = pb.tuning_figures(linear_table(), tmp_path)
    assert figures["f_min_ghz"] == pytest.approx(3.0)
    assert figures["f_max_ghz"] == pytest.approx(3.0 + 1.5 + 0.4)
    # band k at 0.45 V against band k+1 at 0.20 V: (0.4 - 0.1) / (3.0 + 0.1 (k+1)), least at band 14
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.3 / 4.5)
    assert figures["reach_low_ghz"] == pytest.approx(3.04)
    assert figures["reach_high_ghz"] == pytest.approx(4.5 + 0.36)
    assert figures["kvco_ghz_per_v"] == pytest.approx(1.6)
    assert figures["kvco_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    rows = (tmp_path / "tuning.csv").read_text().splitlines()
    assert rows[0] == "band,vctrl,ghz" and len(rows) == 1 + 16 * len(pb.RING_LEVELS)


def test_tuning_figures_take_the_least_overlap_in_either_order(tmp_path):
    table = linear_table()
    table[3] = [f - 0.25e9 for f in table[3]]
    low_first = pb.tuning_figures(table, tmp_path)["overlap_min_pct"]
    table = linear_table()
    table[11] = [f - 0.25e9 for f in table[11]]
    high_first = pb.tuning_figures(table, tmp_path)["overlap_min_pct"]
    assert low_first < 100 * 0.3 / 4.5 and high_first < 100 * 0.3 / 4.5
    assert low_first == pytest.approx(100 * (3.0 + 0.3 + 0.4 - 0.25 - 3.4) / 3.4)
    assert high_first == pytest.approx(100 * (3.0 + 1.1 + 0.4 - 0.25 - 4.2) / 4.2)


def test_tuning_figures_refuse_a_missing_band(tmp_path):
    table = linear_table()
    del table[7]
    with pytest.raises(pb.BenchError):
        pb.tuning_figures(table, tmp_path)


# Settling run figures

def settling_run(offset_ps=-3.0, cycles=pb.SETTLE_CYCLES):
    error = np.array([-50e-12 * np.exp(-k / 3.0) + offset_ps * 1e-12 for k in range(cycles)])
    ref = 1.05e-9 + 4e-9 * np.arange(cycles)
    return {"error": error, "ref_edges": ref, "fb_edges": ref + error, "vc1": np.array([0.33, 0.331]),
            "vctrl": np.array([0.33, 0.34])}


def test_settling_figures_judge_the_last_eight_cycles():
    figures = pb.settling_figures(settling_run(-3.0))
    assert figures["phase_error_start_ps"] == pytest.approx(53.0)
    assert figures["phase_error_end_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["phase_error_end_mean_ps"] == pytest.approx(-3.0, abs=0.01)
    late = settling_run(+12.0)
    assert pb.settling_figures(late)["phase_error_end_ps"] == pytest.approx(12.0, abs=0.01)


def test_settling_figures_refuse_a_short_run():
    with pytest.raises(pb.BenchError):
        pb.settling_figures(settling_run(cycles=pb.SETTLE_CYCLES - 1))


def test_settling_state_starts_at_the_preset():
    state = pb.settling_state(settling_run())
    assert state["vc1"] == 0.33 and state["vctrl"] == 0.33
    assert state["ref_first_s"] == pytest.approx(1.05e-9)
    assert state["fb_first_s"] == pytest.approx(1.05e-9 - 53e-12)


# Counter start state for the whole-loop runs

@pytest.mark.parametrize("select, divide", [({"sel0": 0, "sel1": 0}, 7), ({"sel0": 1, "sel1": 0}, 8),
                                             ({"sel0": 0, "sel1": 1}, 9), ({"sel0": 1, "sel1": 1}, 9)])
def test_counter_start_is_in_the_cycle_with_fb_rising_on_the_third_clock(select, divide):
    state = pb.counter_start(select)
    run = [state]
    for _ in range(3 * divide):
        run.append(pb.counter_next(run[-1], select))
    fb = [s[1] for s in run]
    assert fb[:4] == [0, 0, 0, 1]
    rises = [k for k in range(1, len(fb)) if fb[k] and not fb[k - 1]]
    assert all(b - a == divide for a, b in zip(rises, rises[1:])) and len(rises) >= 2
    assert run[divide] == state


def test_divider_start_lines_set_every_stage():
    lines = pb.divider_start_lines({"sel0": 1, "sel1": 0})
    text = " ".join(lines)
    for k in range(1, 6):
        assert f"xstage{k}.s)=" in text and f"xstage{k}.b)=" in text
    assert "v(fb)=0.0000" in text
