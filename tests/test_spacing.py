# Tests of the phase spacing bench
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import spacing as sp  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 280e-12


def tiny():
    return sp.parse_subckts((CASES / "spacing_tiny.sp").read_text(), "spacing_tiny.sp")


def by_name(devices):
    return {d["name"]: d for d in devices}


# Expansion

def test_tiny_netlist_flattens_to_its_devices_and_nodes():
    print("two inverters in a pair under a top cell expand to five transistors, two capacitors and a resistor")
    devices = by_name(sp.flatten(tiny(), "top", {"vss": "0"}))
    assert sorted(devices) == sorted([
        "nxp.x1.np", "nxp.x1.nn", "cxp.x1.cw", "nxp.x2.np", "nxp.x2.nn", "cxp.x2.cw", "rxp.rload", "nkeep"])
    assert devices["nxp.x1.np"]["nodes"] == ["xp.mid", "in", "vdd", "vdd"]
    assert devices["nxp.x2.nn"]["nodes"] == ["out", "xp.mid", "0", "0"]
    assert devices["cxp.x2.cw"]["nodes"] == ["out", "0"]
    assert devices["rxp.rload"]["nodes"] == ["out", "0"]
    assert devices["nkeep"]["nodes"] == ["out", "in", "0", "0"]
    assert devices["nxp.x1.nn"]["nfin"] == 2
    assert devices["nxp.x1.np"]["model"] == "pmos_lvt"
    assert sp.nets(list(devices.values())) == ["xp.mid", "in", "vdd", "out"]


def test_flat_lines_carry_one_offset_on_each_transistor():
    devices = sp.flatten(tiny(), "top")
    offsets = {d["name"]: 0.001 * k for k, d in enumerate(devices) if d["kind"] == "n"}
    lines = sp.flat_netlist(devices, offsets).splitlines()
    print("\n".join(lines))
    assert lines[0] == "nxp.x1.np xp.mid in vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0.000000e+00"
    assert sum("delvtrand=" in line for line in lines) == 5
    assert all("delvtrand" not in line for line in lines if line[0] in "rc")
    assert "cxp.x1.cw xp.mid vss {cwire*cscale}" in lines
    assert "delvtrand" not in sp.flat_netlist(devices)


def test_missing_subcircuit_fails():
    subckts = sp.parse_subckts((CASES / "spacing_missing.sp").read_text(), "spacing_missing.sp")
    with pytest.raises(sp.SpacingError, match="pair is missing"):
        sp.flatten(subckts, "top")
    with pytest.raises(sp.SpacingError, match="nothing is missing"):
        sp.flatten(tiny(), "nothing")


def test_garbled_device_line_fails():
    subckts = sp.parse_subckts((CASES / "spacing_garbled.sp").read_text(), "spacing_garbled.sp")
    with pytest.raises(sp.SpacingError, match="four nodes and a model"):
        sp.flatten(subckts, "top")


@pytest.mark.parametrize("line, message", [
    ("Nn out in vss vss nmos_lvt l=20n", "nfin"),
    ("Nn out in vss vss nmos_lvt l=20n nfin=2.5", "nfin"),
    ("Nn out in vss vss nmos_lvt l=20n nfin=0", "nfin"),
    ("Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01", "delvtrand"),
    ("Nn out in vss vss nmos_lvt l=20n nfin=2 m=2", "sets m"),
    ("Nn out in vss vss nmos_lvt l=20n nfin", "garbled parameter"),
    ("Cw out", "garbled element"),
    ("Lw out vss 1n", "does not take"),
    ("xa out in inv", "connects 2 nodes"),
])
def test_each_garbled_line_fails(line, message):
    text = f".subckt top vdd vss in out\n{line}\n.ends top\n"
    text += ".subckt inv vdd vss in out\nNn out in vss vss nmos_lvt l=20n nfin=2\n.ends inv\n"
    with pytest.raises(sp.SpacingError, match=message):
        sp.flatten(sp.parse_subckts(text), "top")


def test_netlist_structure_errors_fail():
    with pytest.raises(sp.SpacingError, match="no .ends"):
        sp.parse_subckts(".subckt a x\nRa x 0 1k\n")
    with pytest.raises(sp.SpacingError, match="defined twice"):
        sp.parse_subckts(".subckt a x\n.ends\n.subckt a x\n.ends\n")
    with pytest.raises(sp.SpacingError, match="outside a subcircuit"):
        sp.parse_subckts("Ra x 0 1k\n")
    with pytest.raises(sp.SpacingError, match="inside subcircuit"):
        sp.parse_subckts(".subckt a x\n.param k=1\n.ends\n")


def test_project_chain_expands():
    devices = sp.flatten(sp.chain_subckts(), sp.TOP, {"vss": "0"})
    names = by_name(devices)
    transistors = [d for d in devices if d["kind"] == "n"]
    print(f"{len(transistors)} transistors, {len(sp.nets(devices))} nets")
    assert "nxring.nmpp1a" in names and names["nxring.nmpp1a"]["nfin"] == 318
    assert "nxring.xlegs.nbasea" in names
    assert names["nxloads.xload7_3.ntail"]["nodes"] == ["xloads.xload7_3.x", "ck7", "0", "0"]
    assert {"ck0", "ck7", "p0", "xring.vgnd", "xring.xlegs.nf", "xbias.ng", "vtrk", "xtrack.ct"} <= set(sp.nets(devices))
    # 174 in the ring and legs, 40 in the tracking block, 50 in the bias, 17 in div2, 40 in the buffers, 160 in the loads
    assert len(transistors) == 481


# Mismatch draw

def devices_with_fins(fins, prefix="n"):
    return [{"kind": "n", "name": f"{prefix}{k}", "nfin": nfin} for k, nfin in enumerate(fins)]


def test_sigma_follows_one_over_root_fins():
    print("the same device name at 1 and 4 fins gets half the offset at 4 fins")
    one = sp.vt_offsets([{"kind": "n", "name": "nx", "nfin": 1}], 3, 0.02)["nx"]
    four = sp.vt_offsets([{"kind": "n", "name": "nx", "nfin": 4}], 3, 0.02)["nx"]
    assert four == pytest.approx(one / 2, rel=1e-12)
    many = np.array(list(sp.vt_offsets(devices_with_fins([4] * 4000), 1, 0.02).values()))
    print(f"4000 devices of 4 fins: sigma {many.std() * 1e3:.3f} mV against 10 mV")
    assert many.std() == pytest.approx(0.010, rel=0.05)
    assert abs(many.mean()) < 0.001
    wide = np.array(list(sp.vt_offsets(devices_with_fins([100] * 4000), 1, 0.02).values()))
    assert wide.std() == pytest.approx(0.002, rel=0.05)


def test_fixed_seed_repeats_and_seeds_differ():
    devices = devices_with_fins([1, 2, 4, 8] * 10)
    first = sp.vt_offsets(devices, 5, 0.02)
    again = sp.vt_offsets(devices, 5, 0.02)
    other = sp.vt_offsets(devices, 6, 0.02)
    assert first == again
    assert all(first[name] != other[name] for name in first)


def test_same_normals_at_every_corner(monkeypatch):
    print("a seed gives each device the same normal whatever the corner, sigma or device order")
    devices = devices_with_fins([1, 3, 16, 318])
    draws = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        draws[corner] = sp.vt_offsets(devices, 7, 0.02)
    assert draws["tt"] == draws["ss_cold"] == draws["ff_hot"]
    reordered = sp.vt_offsets(list(reversed(devices)) + devices_with_fins([2], "extra"), 7, 0.02)
    assert all(reordered[name] == draws["tt"][name] for name in draws["tt"])
    doubled = sp.vt_offsets(devices, 7, 0.04)
    assert all(doubled[name] == pytest.approx(2 * draws["tt"][name]) for name in doubled)


def test_draw_refuses_bad_input():
    with pytest.raises(sp.SpacingError):
        sp.vt_offsets(devices_with_fins([1]), 1, 0.0)
    with pytest.raises(sp.SpacingError):
        sp.vt_offsets([{"kind": "c", "name": "cx"}], 1, 0.02)


# Spacing measurement

def phases(offsets, period=PERIOD, cycles=6, step=0.25e-12, edge=8e-12, fall_offsets=None):
    """Eight clocks with linear edges; phase k rises at k T/8 + offsets[k] and falls half a period later."""
    time = np.arange(0, cycles * period, step)
    fall_offsets = offsets if fall_offsets is None else fall_offsets
    clocks = []
    for k in range(8):
        value = np.zeros_like(time)
        for cycle in range(-1, cycles + 1):
            rise = (cycle + k / 8) * period + offsets[k]
            fall = (cycle + k / 8 + 0.5) * period + fall_offsets[k]
            value += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
        clocks.append(value)
    return time, clocks


def test_known_spacing_errors():
    print("ck3 1 ps late: the ck2-ck3 spacing is 1 ps long and ck3-ck4 1 ps short")
    offsets = [0, 0, 0, 1e-12, 0, 0, 0, 0]
    time, clocks = phases(offsets)
    period, errors = sp.measure_spacing(time, clocks, 0.5, 0.5 * PERIOD, 5.5 * PERIOD)
    print(np.round(errors * 1e12, 4))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert errors == pytest.approx([0, 0, 1e-12, 1e-12, 0, 0, 0, 0], abs=2e-15)
    _, deviations = sp.spacing_deviations(sp.cycle_edges(
        [sp.crossings(time, c, 0.5, "rise") for c in clocks], 0.5 * PERIOD, 5.5 * PERIOD))
    assert deviations[2] == pytest.approx(1e-12, abs=2e-15)
    assert deviations[3] == pytest.approx(-1e-12, abs=2e-15)


def test_last_pair_wraps_to_the_next_cycle():
    print("ck0 2 ps early moves the ck7 to next ck0 spacing and the ck0-ck1 spacing by 2 ps each")
    time, clocks = phases([-2e-12, 0, 0, 0, 0, 0, 0, 0])
    _, errors = sp.measure_spacing(time, clocks, 0.5, 0.5 * PERIOD, 5.5 * PERIOD)
    assert errors == pytest.approx([2e-12, 0, 0, 0, 0, 0, 0, 2e-12], abs=2e-15)


def test_spacing_uses_rising_edges():
    print("falling edges 3 ps off do not count; rising edges 0.5 ps off do")
    rise = [0, 0.5e-12, 0, 0, 0, 0, 0, 0]
    fall = [0, 3e-12, 0, 0, 0, 0, 0, 0]
    time, clocks = phases(rise, fall_offsets=fall)
    _, errors = sp.measure_spacing(time, clocks, 0.5, 0.5 * PERIOD, 5.5 * PERIOD)
    assert errors == pytest.approx([0.5e-12, 0.5e-12, 0, 0, 0, 0, 0, 0], abs=2e-15)


def test_spacing_is_against_the_own_period():
    print("at twice the period the same offset gives the same error, and T/8 follows the period")
    offsets = [0, 0, 0, 0, 0, 1e-12, 0, 0]
    time, clocks = phases(offsets, period=2 * PERIOD)
    period, errors = sp.measure_spacing(time, clocks, 0.5, PERIOD, 11 * PERIOD)
    assert period == pytest.approx(2 * PERIOD, rel=1e-6)
    assert errors.max() == pytest.approx(1e-12, abs=2e-15)


def test_phases_out_of_order_fail():
    time, clocks = phases([0] * 8)
    swapped = [clocks[0], clocks[2], clocks[1], *clocks[3:]]
    with pytest.raises(MeasureError, match="out of order"):
        sp.measure_spacing(time, swapped, 0.5, 0.5 * PERIOD, 5.5 * PERIOD)
    reversed_order = [clocks[0], *clocks[:0:-1]]
    with pytest.raises(MeasureError, match="out of order"):
        sp.measure_spacing(time, reversed_order, 0.5, 0.5 * PERIOD, 5.5 * PERIOD)


def test_missing_or_short_waveforms_fail():
    time, clocks = phases([0] * 8)
    with pytest.raises(MeasureError, match="eight phases"):
        sp.measure_spacing(time, clocks[:7], 0.5, 0, time[-1])
    with pytest.raises(MeasureError, match="no whole cycle"):
        sp.measure_spacing(time, clocks, 0.5, 0.5 * PERIOD, 1.2 * PERIOD)
    flat = [np.zeros_like(time)] + clocks[1:]
    with pytest.raises(MeasureError):
        sp.measure_spacing(time, flat, 0.5, 0, time[-1])
    with pytest.raises(MeasureError):
        sp.spacing_errors(np.zeros((2, 8)))


def test_worst_in_both_orders():
    small = np.array([0.1, 0.2, 0.3, 0.1, 0.1, 0.1, 0.1, 0.1])
    large = np.array([0.1, 0.1, 0.1, 0.1, 0.1, 0.9, 0.1, 0.1])
    assert sp.worst({"a": small, "b": large}) == (0.9, "b", 5)
    assert sp.worst({"b": large, "a": small}) == (0.9, "b", 5)
    with pytest.raises(MeasureError):
        sp.worst({})
    with pytest.raises(MeasureError):
        sp.worst({"a": small[:7]})
    with pytest.raises(MeasureError):
        sp.worst({"a": np.full(8, np.nan)})


# Band search and saved state

def counting(table):
    calls = []

    def frequency(band):
        calls.append(band)
        return table[band]
    return frequency, calls


TABLE = [3.15, 3.34, 3.53, 3.72, 3.92, 4.08, 4.22, 4.37, 4.55, 4.68, 4.80, 4.92, 5.04, 5.16, 5.28, 5.40]


@pytest.mark.parametrize("target, band", [(3.5, 2), (4.0, 4), (4.5, 8), (3.0, 0), (5.6, 15), (4.01, 5)])
def test_nearest_band(target, band):
    frequency, calls = counting(TABLE)
    assert sp.nearest_band(frequency, target) == band
    print(f"{target} GHz: band {band} after probes {calls}")
    assert len(calls) <= 7


def test_nearest_band_needs_a_rising_table():
    frequency, _ = counting(TABLE[::-1])
    with pytest.raises(sp.SpacingError, match="not faster"):
        sp.nearest_band(frequency, 4.0)
    bumpy = list(TABLE)
    bumpy[7] = 5.5
    frequency, _ = counting(bumpy)
    with pytest.raises(sp.SpacingError, match="does not lie between"):
        sp.nearest_band(frequency, 4.4)


def test_saved_state_reads_every_net():
    log = "v(p0)[last] = 7.0e-01\nv(xring.xlegs.nf)[last] = 3.1e-01\n"
    assert sp.saved_state(log, ["p0", "xring.xlegs.nf"]) == {"p0": 0.7, "xring.xlegs.nf": 0.31}
    with pytest.raises(sp.SpacingError, match="1 nets"):
        sp.saved_state(log, ["p0", "p4"])
    with pytest.raises(sp.SpacingError):
        sp.saved_state("v(p0)[last] = garbled\n", ["p0"])


class ProbeChain:
    """A chain whose ck0 runs at a fixed frequency up to the run's stop."""

    def __init__(self, frequency):
        self.frequency, self.lane, self.vdd, self.stops = frequency, 0.7, 0.7, []

    def run(self, template, name, seed, values, initial, columns, state=False):
        self.stops.append((name, values["tstop"]))
        time = np.arange(0.0, values["tstop"], 0.5e-12)
        clock = 0.35 + 0.35 * np.sin(2 * np.pi * self.frequency * time - 2.0)
        return "", time, [clock] + [0 * time] * (columns - 1)


def test_a_slow_band_is_probed_again_over_a_longer_run(monkeypatch):
    print("ss_cold: band 0 at 2.46 GHz gives two rising edges in the short probe")
    monkeypatch.setattr(sp, "start_lines", lambda bias, vdd: [])
    chain = ProbeChain(2.46e9)
    assert sp.probe(chain, None, 0, {}) == pytest.approx(2.46e9, rel=1e-3)
    assert chain.stops == [("probe_b00", sp.PROBE_STOP), ("probe_b00_long", sp.PROBE_LONG_STOP)]
    chain = ProbeChain(4.0e9)
    assert sp.probe(chain, None, 8, {}) == pytest.approx(4.0e9, rel=1e-3)
    assert chain.stops == [("probe_b08", sp.PROBE_STOP)]
    with pytest.raises(MeasureError, match="rising edges"):
        sp.probe(ProbeChain(0.9e9), None, 0, {})
