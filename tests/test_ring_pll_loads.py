# Tests of the ring with its PLL loads and the decks that hold it
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist_stats  # noqa: E402
import pll_bench as pb  # noqa: E402
import pll_blocks  # noqa: E402
import ring  # noqa: E402
import step_probe  # noqa: E402

DECKS = ROOT / "benches" / "decks"
LOADS = ROOT / "benches" / "loads"
# Decks that hold the ring with its PLL loads, and the name of their ground
CHAIN_DECKS = {"loop_osc.sp": "0", "psij_ring.sp": "0", "model_ring.sp": "vss"}
# Decks that hold the 32 sampler loads around other blocks
SAMPLER_DECKS = {"loop_closed.sp": "0", "model_divider.sp": "vss"}


def joined_lines(text):
    """Deck lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def ports(name):
    """Port list of a subcircuit in benches/loads."""
    for line in joined_lines((LOADS / f"{name}.sp").read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"benches/loads/{name}.sp has no .subckt {name}")


def instances(lines, subckt):
    return [line.split() for line in lines if line[:1].lower() == "x" and line.split()[-1] == subckt]


def loads_subckts():
    text = "\n".join((LOADS / f).read_text() for f in ("sampler_clock_load.sp", "sampler_loads.sp",
                                                        "ring_pll_loads.sp"))
    return netlist_stats.parse_subckts(text)


# Decks

@pytest.mark.parametrize("deck", sorted(CHAIN_DECKS))
def test_oscillator_decks_hold_the_chain_once(deck):
    print(f"{deck}: one ring_pll_loads on its ports, and no block of the chain written out")
    lines = joined_lines((DECKS / deck).read_text())
    found = instances(lines, "ring_pll_loads")
    assert len(found) == 1
    ground = CHAIN_DECKS[deck]
    assert found[0][0] == "xosc"
    assert found[0][1:-1] == [ground if p == "vss" else p for p in ports("ring_pll_loads")]
    written = [line for line in lines if line.split()[-1] in ("bias", "ring", "div2", "phase_buffer",
                                                             "sampler_clock_load", "sampler_loads")]
    assert written == []


@pytest.mark.parametrize("deck", sorted(SAMPLER_DECKS))
def test_sampler_decks_hold_the_loads_once(deck):
    print(f"{deck}: one sampler_loads on vddl and the eight clocks, no single clock load")
    lines = joined_lines((DECKS / deck).read_text())
    found = instances(lines, "sampler_loads")
    assert len(found) == 1
    assert found[0][1:-1] == ["vddl", SAMPLER_DECKS[deck], *[f"ck{k}" for k in range(8)]]
    assert instances(lines, "sampler_clock_load") == []


def test_ring_bench_clock_loads_are_sampler_loads():
    print("ring bench: the clock-load deck holds sampler_loads on vdds, the sampler deck 32 samplers")
    clock = joined_lines(ring.deck("centre_clock", 4, "0.325", "clock", 1e-9, ["v(p0)"], {"nbias": 0.3}))
    found = instances(clock, "sampler_loads")
    assert [words[1:-1] for words in found] == [["vdds", "vss", *[f"ck{k}" for k in range(8)]]]
    assert instances(clock, "sampler_clock_load") == []
    assert f".include {LOADS / 'sampler_loads.sp'}" in clock
    full = joined_lines(ring.deck("centre_sampler", 4, "0.325", "sampler", 1e-9, ["v(p0)"], {"nbias": 0.3}))
    assert instances(full, "sampler_loads") == []
    assert len(instances(full, "sampler")) == 32


# Subcircuits

def test_chain_holds_the_pll_loads():
    print("ring_pll_loads: bias, ring and its tracking, div2 on the tap, a buffer from each pk to ckk, 32 clock loads")
    subckts = loads_subckts()
    chain = subckts["ring_pll_loads"]
    targets = [words[-1] for words in chain if words[0][0].lower() == "x"]
    assert sorted(targets) == sorted(["bias", "ring", "track", "div2", "sampler_loads"] + ["phase_buffer"] * 8)
    ring_line = next(words for words in chain if words[-1] == "ring")
    track_line = next(words for words in chain if words[-1] == "track")
    assert ring_line[10] == track_line[7] == "vtrk"
    assert track_line[1:7] == ["vddq", "vss", "vctrl", "vpre", "hold", "nbias"]
    buffers = {words[4]: words[5] for words in chain if words[-1] == "phase_buffer"}
    assert buffers == {f"p{k}": f"ck{k}" for k in range(8)}
    assert {tuple(words[1:4]) for words in chain if words[-1] == "phase_buffer"} == {("vddq", "vddl", "vss")}
    divider = next(words for words in chain if words[-1] == "div2")
    assert divider[3:6] == ["tap", "ckdiv2", "ckdiv2b"]
    wires = sorted(words[1] for words in chain if words[0][0].lower() == "c")
    assert wires == ["ckdiv2", "ckdiv2b"]


def test_sampler_loads_put_four_on_each_clock():
    print("sampler_loads: 32 clock loads, four on each of ck0 to ck7, all on vddl")
    loads = loads_subckts()["sampler_loads"]
    assert len(loads) == 32
    assert all(words[-1] == "sampler_clock_load" and words[1] == "vddl" for words in loads)
    for k in range(8):
        assert sum(words[3] == f"ck{k}" for words in loads) == 4


def test_chain_device_count():
    print("the chain's transistors are those of its blocks, with 32 clock loads of five devices")
    text = "\n".join((ROOT / f"spice/{b}.sp").read_text() for b in ("bias", "ring", "track", "div2", "phase_buffer"))
    text += "\n" + "\n".join((LOADS / f).read_text() for f in ("sampler_clock_load.sp", "sampler_loads.sp",
                                                                "ring_pll_loads.sp"))
    subckts = netlist_stats.parse_subckts(text)
    blocks = {b: netlist_stats.count_devices(subckts, b) for b in ("bias", "ring", "track", "div2", "phase_buffer")}
    assert netlist_stats.count_devices(subckts, "sampler_loads") == 32 * 5
    expected = (blocks["bias"] + blocks["ring"] + blocks["track"] + blocks["div2"] + 8 * blocks["phase_buffer"]
                + 160)
    assert netlist_stats.count_devices(subckts, "ring_pll_loads") == expected


# Include lines

def test_block_decks_include_the_loads(tmp_path, monkeypatch):
    print("the block benches and the loop benches include every load file")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = pll_blocks.netlist(tmp_path, ["ring"])
    bench = pb.Bench(tmp_path, pb.block_files())
    for path in (LOADS / "sampler_clock_load.sp", LOADS / "sampler_loads.sp", LOADS / "ring_pll_loads.sp"):
        assert f".include {path}" in lines
        assert str(path) in bench.includes()


# Initial conditions

def test_oscillator_initial_lines_place_nodes_under_the_instance():
    print("bias outputs keep their names, bias and leg nodes go under xosc")
    state = {"xring.xlegs.nf": 0.27, "nbias": 0.3, "xbias.n1": 0.41, "pbias": 0.35, "vpre": 0.325}
    assert pb.oscillator_initial_lines(state) == [
        ".ic v(nbias)=0.300000", ".ic v(pbias)=0.350000", ".ic v(vpre)=0.325000",
        ".ic v(xosc.xbias.n1)=0.410000", ".ic v(xosc.xring.xlegs.nf)=0.270000"]


def test_oscillator_initial_lines_refuse_other_nodes():
    print("a node outside the chain fails and is named")
    with pytest.raises(pb.BenchError, match="xcp.n1"):
        pb.oscillator_initial_lines({"nbias": 0.3, "xcp.n1": 0.2})


# Largest-step probe

def test_undivided_chain_drops_the_divider(tmp_path):
    print("the probe's ring case is ring_pll_loads less div2 and its two wires, on the same ports")
    path = step_probe.undivided_chain(LOADS / "ring_pll_loads.sp", tmp_path)
    subckts = netlist_stats.parse_subckts(path.read_text())
    assert list(subckts) == ["ring_pll_loads_undivided"]
    body = subckts["ring_pll_loads_undivided"]
    assert not any(words[-1] == "div2" or words[0].startswith("cw_ckdiv2") for words in body)
    assert len(body) == len(loads_subckts()["ring_pll_loads"]) - 3
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ports("ring_pll_loads")


def test_undivided_chain_needs_the_divider(tmp_path):
    print("a chain without its divider or under another name fails")
    text = (LOADS / "ring_pll_loads.sp").read_text()
    bare = tmp_path / "bare.sp"
    bare.write_text(re.sub(r"^xdiv2 .*\n", "", text, flags=re.M))
    with pytest.raises(step_probe.ProbeError, match="first divider"):
        step_probe.undivided_chain(bare, tmp_path)
    other = tmp_path / "other.sp"
    other.write_text(text.replace("ring_pll_loads", "ring_loads"))
    with pytest.raises(step_probe.ProbeError, match="ring_pll_loads"):
        step_probe.undivided_chain(other, tmp_path)
    with pytest.raises(OSError):
        step_probe.undivided_chain(tmp_path / "missing.sp", tmp_path)
