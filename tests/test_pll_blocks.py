# Loop model parameter tests
import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice_run as ng  # noqa: E402
import pll_blocks as pb  # noqa: E402


def sample_values():
    return {
        "corner": "tt", "ref_hz": 250e6, "r_ohm": 7000.0, "c1_f": 30e-12, "c2_f": 0.75e-12,
        "vpre_v": 0.325, "hold_ohm": 60.0, "preset_tau_s": 30e-9, "bias_start_s": 80e-9,
        "ring_vctrl": list(pb.RING_LEVELS),
        "ring_band": {b: [3.3e9 + 0.08e9 * b + 1.6e9 * (v - 0.2) for v in pb.RING_LEVELS]
                      for b in range(16)},
        "pump_vctrl": list(pb.PUMP_LEVELS),
        "pump_up": {c: [4.5e-6 * c * (1.02 - 0.1 * (v - 0.2)) for v in pb.PUMP_LEVELS] for c in (1, 3, 14, 31)},
        "pump_dn": {c: [4.5e-6 * c * (1.01 - 0.1 * (v - 0.2)) for v in pb.PUMP_LEVELS] for c in (1, 3, 14, 31)},
        "pfd_reset_s": 100e-12, "divider_delay_s": 150e-12, "loop_delay_s": 250e-12,
        "pfd_charge_skew_s": [-10e-12, -5e-12, 0.0, 5e-12, 10e-12],
        "pfd_charge_c_n14": [-5.2e-16, -2.4e-16, 0.4e-16, 3.2e-16, 6.0e-16],
        "pfd_charge_c_n16": [-5.9e-16, -2.7e-16, 0.5e-16, 3.7e-16, 6.9e-16],
        "pfd_charge_c_n18": [-6.6e-16, -3.0e-16, 0.6e-16, 4.2e-16, 7.8e-16],
    }


# Deck parameters

def test_set_params_changes_only_the_named_value():
    text = "* title\n.param step=2n maxstep=1.5p\n.param level0=0.2\nv1 a 0 {step}\n"
    out = pb.set_params(text, {"step": 3e-9, "level0": 0.325})
    assert ".param step=3e-09 maxstep=1.5p" in out
    assert ".param level0=0.325" in out
    assert "v1 a 0 {step}" in out


def test_set_params_refuses_a_missing_or_repeated_name():
    with pytest.raises(ng.SimError):
        pb.set_params("* t\n.param a=1\n", {"b": 2})
    with pytest.raises(ng.SimError):
        pb.set_params("* t\n.param a=1\n.param a=2\n", {"a": 3})


def test_every_deck_names_the_parameters_that_the_script_sets():
    for deck in ("model_ring.sp", "model_pump.sp", "model_hold.sp", "model_bias.sp", "model_pfd.sp",
                 "model_divider.sp", "model_preset.sp"):
        text = (pb.DECKS / deck).read_text()
        assert text.startswith("* ")
        assert "\nquit\n" in text, f"{deck} must quit, or batch mode runs its analysis twice"
    ring = (pb.DECKS / "model_ring.sp").read_text()
    names = {f"bit{k}": 0 for k in range(4)} | {f"level{k}": 0.3 for k in range(pb.LEVELS_A_RUN)}
    pb.set_params(ring, names | {"start": 1e-9, "step": 1e-9, "maxstep": 1e-12})


# Measured values to parameters

def square_tap(period, stop, sample, offset=0.0):
    """A tap crossing 0.35 V every half period from offset, with 10 ps linear edges, sampled evenly."""
    time = np.linspace(0.0, stop, int(round(stop / sample)) + 1)
    centres = np.arange(offset, stop + period, period / 2)
    corners, levels = [0.0], [0.0]
    for n, centre in enumerate(centres):
        low, high = (0.0, 0.7) if n % 2 == 0 else (0.7, 0.0)
        corners += [centre - 5e-12, centre + 5e-12]
        levels += [low, high]
    return time, np.interp(time, corners, levels)


def test_crossings_known_answer_in_both_directions():
    print("tap crossings of a triangle")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.7, 0.0, 0.7, 0.7])
    assert pb.crossings(time, value, 0.35) == pytest.approx([0.5, 1.5, 2.5])
    assert pb.crossings(time, value, 0.175) == pytest.approx([0.25, 1.75, 2.25])


def test_staircase_frequencies_known_answer():
    print("staircase of two levels")
    edges = np.concatenate([np.arange(2.0e-9, 3.0e-9, 0.125e-9), np.arange(3.05e-9, 5e-9, 0.1e-9)])
    freqs = pb.staircase_frequencies(edges, 2, 0.0, 2.5e-9, 2e-9, 2)
    assert freqs == pytest.approx([4e9, 5e9])


def test_a_crossing_just_after_the_settling_time_keeps_its_time():
    print("crossing between the first two samples of a level")
    # Samples fall at 999.9, 1003.2 and 1006.5 ps, so a crossing at 1004 ps lies between
    # the first two samples after the settling time, where ngspice's trig times it early
    period, sample = 232e-12, 3.3e-12
    time, value = square_tap(period, 3e-9, sample, offset=1004e-12 - 2 * period)
    edges = pb.crossings(time, value, 0.35)
    assert edges[edges >= 1e-9][0] == pytest.approx(1004e-12, abs=0.01e-12)
    freqs = pb.staircase_frequencies(edges, 1, 0.0, 2e-9, 1e-9, 2)
    assert freqs[0] == pytest.approx(1 / period, rel=1e-4)


def test_staircase_count_past_its_level_or_short_fails():
    print("count past the level, and too few crossings")
    edges = np.arange(2.0e-9, 3.2e-9, 0.15e-9)
    with pytest.raises(ng.SimError, match="past the level"):
        pb.staircase_frequencies(edges, 1, 0.0, 2.5e-9, 2e-9, 2)
    with pytest.raises(ng.SimError, match="no period"):
        pb.staircase_frequencies(edges[:4], 1, 0.0, 2.5e-9, 2e-9, 2)


def test_tap_record_read_and_faults(tmp_path):
    print("tap records")
    time, value = square_tap(250e-12, 2e-9, 1.65e-12)
    good = tmp_path / "tap.txt"
    np.savetxt(good, np.column_stack([time, value]))
    edges = pb.tap_edges(good, 0.35, 2e-9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 125e-12), abs=0.01e-12)
    with pytest.raises(ng.SimError, match="before the staircase ends"):
        pb.tap_edges(good, 0.35, 3e-9)
    with pytest.raises(ng.SimError):
        pb.tap_edges(tmp_path / "missing.txt", 0.35, 2e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 zero\n")
    with pytest.raises(ng.SimError):
        pb.tap_edges(garbled, 0.35, 1e-12)
    wide = tmp_path / "wide.txt"
    np.savetxt(wide, np.column_stack([time, value, value]))
    with pytest.raises(ng.SimError):
        pb.tap_edges(wide, 0.35, 2e-9)


def test_feedback_delays_less_whole_periods():
    period = 250e-12
    edges = [7 * period + 90e-12, 23 * period + 90e-12]
    delays, got_period = pb.feedback_delays(32 * period, edges)
    assert got_period == pytest.approx(period)
    assert delays == pytest.approx([90e-12, 90e-12])


def test_feedback_delays_near_a_whole_period_stay_together():
    period = 250e-12
    edges = [7 * period + 249e-12, 24 * period + 1e-12]
    delays, _ = pb.feedback_delays(32 * period, edges)
    assert delays == pytest.approx([249e-12, 251e-12])


def test_feedback_edges_at_the_wrong_ratio_fail():
    period = 250e-12
    with pytest.raises(ng.SimError):
        pb.feedback_delays(32 * period, [90e-12, 8 * period + 90e-12])
    with pytest.raises(ng.SimError):
        pb.feedback_delays(32 * period, [])
    with pytest.raises(ng.SimError):
        pb.feedback_delays(0.0, [90e-12])


def test_one_feedback_edge_gives_its_delay():
    period = 250e-12
    delays, got_period = pb.feedback_delays(16 * period, [9 * period + 120e-12])
    assert got_period == pytest.approx(period)
    assert delays == pytest.approx([120e-12])


def test_preset_time_constant_known_answer():
    tau = 20e-9
    settle = tau * math.log(0.325 / 5e-3)
    assert pb.preset_time_constant(settle, 0.325) == pytest.approx(tau)
    with pytest.raises(ng.SimError):
        pb.preset_time_constant(settle, 4e-3)
    with pytest.raises(ng.SimError):
        pb.preset_time_constant(-1e-9, 0.325)


def test_interpolate_known_answer_and_range():
    assert pb.interpolate([0.2, 0.3, 0.4], [1.0, 3.0, 4.0], 0.25) == pytest.approx(2.0)
    with pytest.raises(ng.SimError):
        pb.interpolate([0.2, 0.3], [1.0, 3.0], 0.35)
    with pytest.raises(ng.SimError):
        pb.interpolate([0.3, 0.2], [1.0, 3.0], 0.25)


def test_preset_point_picks_the_nearest_band_in_either_order():
    levels = [0.225, 0.325, 0.425]
    table = {3: [3.7e9, 3.9e9, 4.1e9], 4: [3.85e9, 4.05e9, 4.25e9], 5: [4.0e9, 4.2e9, 4.4e9]}
    assert pb.preset_point(table, levels) == (4, pytest.approx(0.325 - 0.025))
    reordered = {k: table[k] for k in (5, 4, 3)}
    assert pb.preset_point(reordered, levels) == (4, pytest.approx(0.3))
    with pytest.raises(ng.SimError):
        pb.preset_point({4: [4.1e9, 4.05e9, 4.2e9]}, levels)


def test_preset_point_beyond_reach_takes_the_window_end(capsys):
    print("ff_hot: band 0 runs 3.81 to 4.21 GHz, above 3.5 GHz; a slow ring below 4.5 GHz")
    levels = [0.200, 0.225, 0.325, 0.425, 0.450]
    fast = {0: [3.81e9, 3.84e9, 4.0e9, 4.15e9, 4.21e9], 1: [4.0e9, 4.05e9, 4.2e9, 4.35e9, 4.4e9]}
    assert pb.preset_point(fast, levels, 3.5e9) == (0, pytest.approx(0.225))
    assert "does not reach 3.5000 GHz; its point is taken at 0.200 V" in capsys.readouterr().out
    assert pb.preset_point(fast, levels, 4.5e9) == (1, pytest.approx(0.425))
    assert pb.rate_lock_point(fast, levels, 14)[:2] == (0, pytest.approx(0.225))


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    values = sample_values()
    path = pb.write_params(tmp_path / "params.txt", values)
    text = path.read_text()
    assert text.startswith("# Generated by benches/pll_blocks.py from the schematic block benches at corner tt")
    back = pb.read_params(path)
    assert back["corner"] == "tt"
    assert back["r_ohm"] == pytest.approx(7000.0)
    assert back["ring_band"][15] == pytest.approx(values["ring_band"][15], rel=1e-6)
    assert back["pump_dn"][14] == pytest.approx(values["pump_dn"][14], rel=1e-6)
    assert back["pump_up"][14][0] != pytest.approx(back["pump_dn"][14][0], rel=1e-4)
    assert back["pfd_charge_skew_s"] == pytest.approx(values["pfd_charge_skew_s"], rel=1e-6)
    for key in pb.CHARGE_TABLES:
        assert back[key] == pytest.approx(values[key], rel=1e-6)
    assert back["pfd_charge_c_n16"][2] == pytest.approx(0.5e-16, rel=1e-6)
    assert back["pfd_charge_c_n14"][0] < 0 < back["pfd_charge_c_n18"][-1]


def write_text(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def good_text():
    return pb.format_params(sample_values(), "test")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("hold_ohm 60\n", ""), "hold_ohm is missing"),
    (lambda t: t + "vpre_v 0.3\n", "given twice"),
    (lambda t: t + "ring_band 4 " + " ".join(["3e9"] * len(pb.RING_LEVELS)) + "\n", "given twice"),
    (lambda t: t + "kvco 1.6e9\n", "unknown key"),
    (lambda t: t.replace("c1_f 3e-11", "c1_f 30p"), "not a number"),
    (lambda t: t.replace("c2_f 7.5e-13", "c2_f nan"), "not finite"),
    (lambda t: t.replace("c2_f 7.5e-13", "c2_f inf"), "not finite"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("ring_band 7 ")), "bands [7]"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("pump_dn 3 ")), "codes [3]"),
    (lambda t: t.replace("ring_band 2 ", "ring_band 2 3e9 "), f"values for {len(pb.RING_LEVELS)} levels"),
    (lambda t: t.replace("ring_vctrl 0.2 0.225", "ring_vctrl 0.225 0.2"), "must increase"),
    (lambda t: t.replace("ring_band 15 ", "ring_band 16 "), "integer from 0 to 15"),
    (lambda t: t.replace("corner tt", "corner tt ss"), "corner needs one name"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("pfd_charge_c_n16 ")),
     "pfd_charge_c_n16 is missing"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("pfd_charge_skew_s ")),
     "pfd_charge_skew_s is missing"),
    (lambda t: t.replace("pfd_charge_c_n14 -5.2e-16 ", "pfd_charge_c_n14 "), "pfd_charge_c_n14 has 4 values for 5"),
    (lambda t: t.replace("pfd_charge_c_n18 -6.6e-16 ", "pfd_charge_c_n18 0 -6.6e-16 "), "has 6 values for 5"),
    (lambda t: t.replace("pfd_charge_c_n16 -5.9e-16 ", "pfd_charge_c_n16 nan "), "not finite"),
    (lambda t: t.replace("pfd_charge_c_n16 -5.9e-16 ", "pfd_charge_c_n16 -0.59f "), "not a number"),
    (lambda t: t.replace("pfd_charge_skew_s -1e-11 -5e-12", "pfd_charge_skew_s -5e-12 -1e-11"), "must increase"),
    (lambda t: t.replace("pfd_charge_skew_s -1e-11 -5e-12 0 ", "pfd_charge_skew_s 1e-12 2e-12 3e-12 "),
     "must span zero skew"),
    (lambda t: t + "pfd_charge_c_n16 0 0 0 0 0\n", "given twice"),
    (lambda t: t + "pfd_charge_c_n15 0 0 0 0 0\n", "unknown key"),
])
def test_parameter_file_faults_fail_naming_the_line(tmp_path, edit, message):
    text = edit(good_text())
    assert text != good_text()
    with pytest.raises(pb.ParamError, match=re.escape(message)) as error:
        pb.read_params(write_text(tmp_path, text))
    assert "params.txt" in str(error.value)


def test_garbled_or_missing_parameter_file_fails(tmp_path):
    with pytest.raises(pb.ParamError):
        pb.read_params(tmp_path / "absent.txt")
    with pytest.raises(pb.ParamError):
        pb.read_params(write_text(tmp_path, "\x00\x01 garbage\n"))
    with pytest.raises(pb.ParamError):
        pb.read_params(write_text(tmp_path, ""))


def test_write_refuses_a_bad_table_and_leaves_no_file(tmp_path):
    values = sample_values()
    values["ring_band"][3] = values["ring_band"][3][:-1]
    with pytest.raises(pb.ParamError):
        pb.write_params(tmp_path / "params.txt", values)
    assert not any(tmp_path.iterdir())


def test_a_fault_names_its_line(tmp_path):
    text = good_text() + "vpre_v 0.3\n"
    last = len(text.splitlines())
    with pytest.raises(pb.ParamError, match=rf"params\.txt:{last}: vpre_v is given twice"):
        pb.read_params(write_text(tmp_path, text))


def test_failed_measures_are_named(tmp_path):
    log = tmp_path / "ring_b00_0.log"
    log.write_text("Error: measure  period0  trig(TRIG) : out of interval\n"
                   " .meas tran period0 trig v(tap) failed!\n"
                   "Error: measure  last0  when(WHEN) : out of interval\n")
    assert pb.failed_measures(log) == "ring_b00_0: measures failed: period0, last0"
    log.write_text("Total analysis time (seconds) = 1.0\n")
    assert pb.failed_measures(log) is None
    assert pb.failed_measures(tmp_path / "absent.log") is None


def test_a_step_file_leaves_out_the_start_up_keys_and_a_full_read_refuses_it(tmp_path):
    values = {k: v for k, v in sample_values().items() if k not in pb.START_UP_KEYS}
    path = pb.write_params(tmp_path / "params.txt", values, "step test", step=True)
    text = path.read_text()
    assert not any(line.split()[0] in pb.START_UP_KEYS for line in text.splitlines()[1:])
    assert pb.read_params(path, step=True)["r_ohm"] == pytest.approx(7000.0)
    assert pb.read_params(path, step=True)["pfd_charge_c_n18"][-1] == pytest.approx(7.8e-16)
    with pytest.raises(pb.ParamError, match="vpre_v is missing"):
        pb.read_params(path)
    with pytest.raises(pb.ParamError, match="loop_delay_s is missing"):
        pb.read_params(write_text(tmp_path, text.replace("loop_delay_s", "# loop_delay_s")), step=True)
    with pytest.raises(pb.ParamError, match="pfd_charge_c_n18 is missing"):
        pb.read_params(write_text(tmp_path, text.replace("pfd_charge_c_n18", "# pfd_charge_c_n18")), step=True)


def test_write_refuses_values_without_the_net_charge_tables(tmp_path):
    values = sample_values()
    del values["pfd_charge_c_n14"]
    with pytest.raises(pb.ParamError, match="no values for pfd_charge_c_n14"):
        pb.write_params(tmp_path / "params.txt", values)
    values = {k: v for k, v in sample_values().items() if k not in pb.START_UP_KEYS}
    values["pfd_charge_c_n16"] = values["pfd_charge_c_n16"][:-1]
    with pytest.raises(pb.ParamError, match="pfd_charge_c_n16 has 4 values"):
        pb.write_params(tmp_path / "params.txt", values, "step test", step=True)
    assert not any(tmp_path.iterdir())
