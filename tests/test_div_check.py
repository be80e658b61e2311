# Tests of the divider check's measurements
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import div_check as dc  # noqa: E402

VDD = 0.7


def square(edges, stop, step=1e-12, first=0):
    """A rail-to-rail wave that toggles at each edge time, starting at `first`."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.shape, float(first))
    for t in edges:
        level[time >= t] = 1 - level[time >= t]
    return time, VDD * level


def test_cycle_lengths_follow_the_select_pins():
    lengths = {setting: len(dc.cycle_of(*setting)) for setting in dc.SETTINGS}
    print("cycle lengths:", lengths)
    assert lengths == dc.SETTINGS


def test_every_state_enters_within_six_clocks():
    for s1, s0 in dc.SETTINGS:
        cycle = dc.cycle_of(s1, s0)
        worst = 0
        for code in range(32):
            state = tuple((code >> (4 - k)) & 1 for k in range(5))
            for clocks in range(33):
                if state in cycle:
                    break
                state = dc.next_state(state, s1, s0)
            worst = max(worst, clocks)
        print(f"s1 s0 = {s1}{s0}: worst entry {worst} clocks")
        assert worst <= dc.ENTRY_CLOCKS
    # the forced start states include one that needs the full six clocks
    assert (1, 0, 0, 1, 1) in dc.STATES


def test_entry_clock_known_answer():
    states = [(1, 0, 0, 1, 1)]
    for _ in range(27):
        states.append(dc.next_state(states[-1], 1, 0))
    assert dc.entry_clock(states, 1, 0) == 6
    # the same walk read against the divide-by-7 setting leaves its cycle
    with pytest.raises(dc.CheckError):
        dc.entry_clock(states, 0, 0)


def test_entry_clock_needs_two_cycles():
    states = [(0, 0, 0, 0, 0)]
    for _ in range(10):
        states.append(dc.next_state(states[-1], 0, 1))
    with pytest.raises(dc.CheckError, match="on the cycle"):
        dc.entry_clock(states, 0, 1)


def test_a_wrong_state_after_entry_fails():
    states = [(0, 0, 0, 0, 0)]
    for _ in range(27):
        states.append(dc.next_state(states[-1], 0, 0))
    states[-3] = (1, 1, 1, 1, 1)
    with pytest.raises(dc.CheckError):
        dc.entry_clock(states, 0, 0)


def test_stage_levels_invert_stages_two_and_four():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, VDD), np.zeros(2)
    # every net high reads as y = 1 0 1 0 1
    assert dc.stage_levels(time, [high] * 5, [0.5], VDD) == [(1, 0, 1, 0, 1)]
    assert dc.stage_levels(time, [low] * 5, [0.5], VDD) == [(0, 1, 0, 1, 0)]
    with pytest.raises(dc.CheckError, match="stage 3"):
        dc.stage_levels(time, [high, high, np.full(2, VDD / 2), high, high], [0.5], VDD)


def test_ic_lines_match_stage_levels():
    lines = dc.ic_lines((1, 0, 0, 1, 1), VDD)
    assert len(lines) == 5
    assert "v(fb)=0.7" in lines[1] and "v(xdiv79.qb2)=0" in lines[1]
    assert "v(xdiv79.qn4)=0 " in lines[3]
    assert "v(xdiv79.qn5)=0.7" in lines[4]


def test_divider_starts_with_q_low_under_a_high_tap():
    print("div2 start: q low, qb high, tap high, s low")
    text = " ".join(dc.divider_start_lines(VDD))
    assert "v(q)=0 " in text and "v(qb)=0.7 " in text and "v(tap)=0.7 " in text
    assert "v(xdiv2.s)=0 " in text and "v(xdiv2.sb)=0.7 " in text and "v(xdiv2.b)=0.7 " in text


def test_ratio_edges_known_answer():
    fast = np.arange(1, 40) * 1.0
    slow = np.array([0.5, 9.5, 17.5, 26.5])
    assert dc.ratio_edges(fast, slow) == [9, 8, 9]


def test_hold_dips_tell_high_from_low():
    edges = [1e-9, 3e-9, 5e-9, 7e-9]
    time, value = square(edges, 8e-9)
    # a 50 mV dip in the high hold from 1 to 3 ns
    value[(time > 2e-9) & (time < 2.1e-9)] -= 0.05
    high, low = dc.hold_dips(time, value, VDD, 0.5e-9)
    print(f"dips: high {high * 1e3:.1f} mV, low {low * 1e3:.1f} mV")
    assert high == pytest.approx(0.05)
    assert low == pytest.approx(0.0, abs=1e-9)
    # the same dip as a bump in a low hold
    time, value = square(edges, 8e-9, first=1)
    value[(time > 2e-9) & (time < 2.1e-9)] += 0.05
    high, low = dc.hold_dips(time, value, VDD, 0.5e-9)
    assert low == pytest.approx(0.05)
    assert high == pytest.approx(0.0, abs=1e-9)


def test_hold_dips_need_edges():
    time, value = square([1e-9], 4e-9)
    with pytest.raises(dc.CheckError, match="edges"):
        dc.hold_dips(time, value, VDD, 0.0)


def test_low_clock_drift_known_answer():
    edges = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    time, ck = square(edges, 6e-9)
    stored = np.zeros_like(time)
    # 30 mV of drift while ck is low from 2 to 3 ns, none while it is high
    low = (time > 2e-9) & (time < 3e-9)
    stored[low] = 0.03 * (time[low] - 2e-9) / 1e-9
    stored[(time > 3e-9) & (time < 4e-9)] = 0.2
    drift = dc.low_clock_drift(time, ck, stored, VDD, 0.5e-9)
    assert drift == pytest.approx(0.03, rel=0.05)


def test_preceding_edge():
    edges = np.array([1.0, 2.0, 3.0])
    assert dc.preceding(edges, 2.5) == 2.0
    with pytest.raises(dc.measure.MeasureError):
        dc.preceding(edges, 0.5)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "div.dat"
    path.write_text("0 0.1 0 0.2\n1e-12 nan 1e-12 0.3\n")
    with pytest.raises(dc.measure.MeasureError):
        dc.measure.load_wrdata(path, 2)


def test_taps_cover_the_div2_range_of_every_corner():
    assert min(dc.TAPS.values()) <= 3.0e9
    assert max(dc.TAPS.values()) >= 5.5e9
