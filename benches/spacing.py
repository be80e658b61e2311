#!/usr/bin/python3
# Phase spacing bench
import argparse
import os
import pathlib
import re
import sys
import zlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
import pll_bench as pb  # noqa: E402
import ring_figures as rf  # noqa: E402
from measure import MeasureError, crossings, load_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
LOADS = ROOT / "benches" / "loads"
CELLS = ["bias", "ring", "track", "div2", "phase_buffer", "sampler"]
LOAD_FILES = ["ring_pll_loads.sp", "sampler_loads.sp", "sampler_clock_load.sp"]
TOP = "ring_pll_loads"

RATES = {14: 3.5e9, 16: 4.0e9, 18: 4.5e9}
SEEDS = list(range(1, 11))
CENTRE = 0.325

# Steps of 2 ps, about 140 a cycle at 3.5 GHz. At 2.5 ps the first seed's two windows
# differed by 0.13 ps, over the settling bound.
MAX_STEP = 2.0e-12

# Nominal run from unequal pairs: start-up, then the state is saved at its end
NOMINAL_STOP = 3.5e-9
NOMINAL_START = 2.0e-9

# Seed runs from the nominal running state: settling, then the measured cycles
SETTLE = 0.5e-9
CYCLES = 4
# The first seed of a rate runs twice the cycles, and its two windows must agree within
# 0.1 ps, or the bench fails as unsettled
CHECK_CYCLES = 2 * CYCLES
SETTLED_PS = 0.1

# Band search probes from unequal pairs, at the ring table's step
PROBE_STOP = 2.0e-9
PROBE_START = 1.0e-9
# A band too slow for two periods after PROBE_START is probed again over a longer run.
# Band 0 runs 2.46 GHz at the window centre at ss_cold and gave two rising edges.
PROBE_LONG_STOP = 3.0e-9
PROBE_STEP = 3.3e-12

# Start-up from equal pairs, timed as in the ring bench
ENABLE = 0.5e-9
STARTUP_STOP = 3.0e-9
STARTUP_RETRY_STOP = 12e-9
STARTUP_TAIL = 1.0e-9

PAIRS = [(k, (k + 1) % 8) for k in range(8)]


class SpacingError(RuntimeError):
    pass


# Netlist expansion

def logical_lines(text, source):
    """(line number, lower-case text) of each statement, continuations joined, comments dropped."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SpacingError(f"{source}:{number}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line.lower()))
    return out


def parse_subckts(text, source="netlist"):
    """Subcircuits of a netlist: name -> (ports, [(line number, tokens)])."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise SpacingError(f"{source}:{number}: .subckt inside {current}")
            if len(tokens) < 2:
                raise SpacingError(f"{source}:{number}: .subckt with no name")
            current = tokens[1]
            if current in subckts:
                raise SpacingError(f"{source}:{number}: subcircuit {current} is defined twice")
            if any("=" in t for t in tokens[2:]):
                raise SpacingError(f"{source}:{number}: subcircuit parameters are not supported")
            subckts[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise SpacingError(f"{source}:{number}: .ends outside a subcircuit")
            current = None
        elif tokens[0] == ".end":
            break
        elif current is None:
            raise SpacingError(f"{source}:{number}: '{line}' outside a subcircuit")
        elif tokens[0].startswith("."):
            raise SpacingError(f"{source}:{number}: {tokens[0]} inside subcircuit {current}")
        else:
            subckts[current][1].append((number, tokens))
    if current is not None:
        raise SpacingError(f"{source}: subcircuit {current} has no .ends")
    return subckts


def transistor_fields(tokens, where):
    """Nodes, model and parameters of a transistor line; nfin must be a positive integer."""
    nodes, model, params = tokens[1:5], None, {}
    if len(tokens) < 6 or any("=" in t for t in tokens[1:6]):
        raise SpacingError(f"{where}: a transistor needs four nodes and a model")
    model = tokens[5]
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise SpacingError(f"{where}: garbled parameter '{token}'")
        params[key] = value
    if "delvtrand" in params or "m" in params:
        raise SpacingError(f"{where}: the line already sets {'delvtrand' if 'delvtrand' in params else 'm'}")
    if not re.fullmatch(r"[1-9][0-9]*", params.get("nfin", "")):
        raise SpacingError(f"{where}: nfin must be a positive integer")
    return nodes, model, params


def flatten(subckts, top, connections=None):
    """Devices of subcircuit `top` with hierarchical names, as ngspice names the expanded circuit.

    Each device is a dict with kind, name, nodes and text (the rest of its line);
    transistors also carry model, params and nfin. A port of `top` becomes the net
    that `connections` names, or the port's own name.
    """
    if top not in subckts:
        raise SpacingError(f"subcircuit {top} is missing")
    ports = subckts[top][0]
    mapping = {p: p for p in ports}
    mapping.update(connections or {})
    devices = []
    names = set()
    _expand(subckts, top, "", mapping, devices, names, [top])
    return devices


def _expand(subckts, name, prefix, mapping, devices, names, stack):
    ports, body = subckts[name]

    def net(node):
        if node in mapping:
            return mapping[node]
        return node if node in ("0", "gnd") else prefix + node

    for number, tokens in body:
        where = f"{name} line {number}"
        element = tokens[0]
        kind = element[0]
        flat = element if not prefix else kind + prefix + element
        if kind == "x":
            if len(tokens) < 3 or any("=" in t for t in tokens):
                raise SpacingError(f"{where}: garbled instance '{' '.join(tokens)}'")
            child = tokens[-1]
            if child not in subckts:
                raise SpacingError(f"{where}: subcircuit {child} is missing")
            if child in stack:
                raise SpacingError(f"{where}: subcircuit {child} instantiates itself")
            child_ports = subckts[child][0]
            nodes = tokens[1:-1]
            if len(nodes) != len(child_ports):
                raise SpacingError(f"{where}: {element} connects {len(nodes)} nodes to {child}'s "
                                   f"{len(child_ports)} ports")
            child_map = {p: net(n) for p, n in zip(child_ports, nodes)}
            _expand(subckts, child, prefix + element + ".", child_map, devices, names, stack + [child])
            continue
        if flat in names:
            raise SpacingError(f"{where}: device {flat} appears twice")
        names.add(flat)
        if kind == "n":
            nodes, model, params = transistor_fields(tokens, where)
            devices.append({"kind": "n", "name": flat, "nodes": [net(n) for n in nodes], "model": model,
                            "params": params, "nfin": int(params["nfin"]),
                            "text": " ".join(tokens[5:])})
        elif kind in ("r", "c"):
            if len(tokens) < 4 or any("=" in t for t in tokens[1:3]):
                raise SpacingError(f"{where}: garbled element '{' '.join(tokens)}'")
            devices.append({"kind": kind, "name": flat, "nodes": [net(n) for n in tokens[1:3]],
                            "text": " ".join(tokens[3:])})
        else:
            raise SpacingError(f"{where}: element {element} is of a kind that the expansion does not take")


def nets(devices):
    """Every net of the flat circuit but ground, in a fixed order."""
    found = dict.fromkeys(n for d in devices for n in d["nodes"] if n not in ("0", "gnd"))
    return list(found)


# Mismatch draw

def standard_normals(names, seed):
    """One standard normal for each device, from the seed and the device's own name.

    A device keeps its draw when others are added or reordered, and the draws do
    not depend on the corner, so a seed is the same die at every corner and rate.
    """
    return {name: float(np.random.default_rng([seed, zlib.crc32(name.encode())]).standard_normal())
            for name in names}


def vt_offsets(devices, seed, sigma_fin):
    """delvtrand of every transistor, sigma_fin over the square root of its fin count.

    In the kit's BSIM-CMG a positive delvtrand lowers |Vt| of N and P devices alike.
    The draw is symmetric, so the sign convention does not bias the result.
    """
    if not sigma_fin > 0:
        raise SpacingError(f"vt_sigma_fin must be positive, not {sigma_fin}")
    transistors = [d for d in devices if d["kind"] == "n"]
    if not transistors:
        raise SpacingError("the circuit has no transistor")
    normals = standard_normals([d["name"] for d in transistors], seed)
    return {d["name"]: sigma_fin / np.sqrt(d["nfin"]) * normals[d["name"]] for d in transistors}


def flat_netlist(devices, offsets=None):
    """Flat device lines, with delvtrand on each transistor that `offsets` names."""
    lines = []
    for d in devices:
        line = f"{d['name']} {' '.join(d['nodes'])} {d['text']}"
        if offsets is not None and d["kind"] == "n":
            line += f" delvtrand={offsets[d['name']]:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def chain_subckts():
    """Subcircuits of the chain: the cells from signoff's netlist or spice/, and the bench loads."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if not os.path.isfile(netlist):
            raise SpacingError(f"SIGNOFF_NETLIST {netlist} is missing")
        sources = [pathlib.Path(netlist)]
    else:
        sources = [ROOT / "spice" / f"{cell}.sp" for cell in CELLS]
    sources += [LOADS / name for name in LOAD_FILES]
    subckts = {}
    for path in sources:
        for name, body in parse_subckts(path.read_text(), path.name).items():
            if name in subckts:
                raise SpacingError(f"subcircuit {name} is defined twice ({path.name})")
            subckts[name] = body
    return subckts


# Spacing measurement

def cycle_edges(clocks, start, stop):
    """Rising-edge times of one cycle of the eight phases, one row a cycle.

    Each row starts at a rising edge of ck0 inside [start, stop] and ends with the
    next one, which must also lie inside. Every phase must rise once, in order,
    between the two.
    """
    if len(clocks) != 8:
        raise MeasureError("eight phases are needed")
    edges = [np.asarray(c, float) for c in clocks]
    first = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    rows = []
    for t0, t8 in zip(first[:-1], first[1:]):
        row = [t0]
        for k in range(1, 8):
            inside = edges[k][(edges[k] > row[-1]) & (edges[k] < t8)]
            if len(inside) != 1:
                raise MeasureError(f"ck{k} rises {len(inside)} times between ck{k - 1} and the next ck0 "
                                   f"edge at {t0:.4g} s, so the phases are out of order")
            row.append(inside[0])
        row.append(t8)
        rows.append(row)
    if not rows:
        raise MeasureError(f"no whole cycle of ck0 between {start:g} and {stop:g} s")
    return np.array(rows)


def spacing_deviations(rows):
    """Mean period and mean spacing less T/8 of each adjacent pair, ck7 to the next ck0 last."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 9 or len(rows) < 1:
        raise MeasureError("edge rows must hold nine times each")
    spacings = np.diff(rows, axis=1).mean(axis=0)
    period = float(spacings.sum())
    if not period > 0:
        raise MeasureError("the period is not positive")
    return period, spacings - period / 8


def spacing_errors(rows):
    """Mean period and |mean spacing - T/8| of each adjacent pair."""
    period, deviations = spacing_deviations(rows)
    return period, np.abs(deviations)


def measure_spacing(time, clocks, level, start, stop):
    """Period and the eight pair errors from ck0..ck7 waveforms inside [start, stop]."""
    edges = [crossings(time, c, level, "rise") for c in clocks]
    return spacing_errors(cycle_edges(edges, start, stop))


def worst(results):
    """Largest pair error over a dict of key -> pair errors: (value, key, pair)."""
    if not results:
        raise MeasureError("no results to choose from")
    best = None
    for key, errors in results.items():
        errors = np.asarray(errors, float)
        if len(errors) != 8 or not np.all(np.isfinite(errors)):
            raise MeasureError(f"{key} has no eight finite pair errors")
        pair = int(np.argmax(errors))
        if best is None or errors[pair] > best[0]:
            best = (float(errors[pair]), key, pair)
    return best


# Band search

def nearest_band(frequency, target, bands=16):
    """Band whose frequency is nearest the target, for a frequency that rises with the band.

    `frequency(band)` runs or recalls a probe. Probes of bands 0 and 15 bracket the
    target, and interpolation between the nearest bracketing bands narrows it.
    """
    low, high = 0, bands - 1
    f_low, f_high = frequency(low), frequency(high)
    if not f_high > f_low:
        raise SpacingError(f"band {high} ({f_high / 1e9:.4f} GHz) is not faster than band {low} "
                           f"({f_low / 1e9:.4f} GHz)")
    if target <= f_low:
        return low
    if target >= f_high:
        return high
    while high - low > 1:
        guess = low + (target - f_low) / (f_high - f_low) * (high - low)
        middle = min(max(int(round(guess)), low + 1), high - 1)
        f_middle = frequency(middle)
        if not f_low < f_middle < f_high:
            raise SpacingError(f"band {middle} ({f_middle / 1e9:.4f} GHz) does not lie between bands "
                               f"{low} and {high}")
        if f_middle <= target:
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    return low if target - f_low <= f_high - target else high


# Runs

def bits(band):
    return {f"band{k}": (band >> k) & 1 for k in range(4)}


class Chain:
    """The flat chain and the runs of one corner."""

    def __init__(self, bench):
        self.bench = bench
        self.folder = bench.folder
        self.devices = flatten(chain_subckts(), TOP, {"vss": "0"})
        self.nets = nets(self.devices)
        self.sigma = ng.param("vt_sigma_fin")
        self.vdd = ng.param("vdd")
        self.lane = ng.param("vdd_lane")
        count = sum(d["kind"] == "n" for d in self.devices)
        print(f"flat chain: {count} transistors, {len(self.devices) - count} resistors and capacitors, "
              f"{len(self.nets)} nets; vt_sigma_fin {self.sigma * 1e3:.1f} mV for one fin", flush=True)

    def write_chain(self, name, seed):
        offsets = None if seed is None else vt_offsets(self.devices, seed, self.sigma)
        label = "no mismatch" if seed is None else f"mismatch seed {seed}"
        path = self.folder / f"{name}_chain.sp"
        path.write_text(f"* Flat ring chain, {label} (generated by benches/spacing.py)\n"
                        + flat_netlist(self.devices, offsets))
        return path

    def run(self, template, name, seed, values, initial, columns, state=False):
        """One deck of benches/decks around the flat chain; returns the log and the waveforms."""
        chain = self.write_chain(name, seed)
        text = pb.set_params((DECKS / template).read_text(), values)
        title, body = text.split("\n", 1)
        (self.folder / f"{name}_initial.inc").write_text("\n".join(initial) + "\n")
        body = body.replace("spacing_initial.inc", f"{name}_initial.inc").replace("spacing.txt", f"{name}.txt")
        if state:
            marker = "* The script puts the state prints here.\n"
            if marker not in body:
                raise SpacingError(f"{template} has no place for the state prints")
            prints = [f"print {' '.join(f'v({n})[last]' for n in self.nets[k:k + 20])}"
                      for k in range(0, len(self.nets), 20)]
            body = body.replace(marker, "let last = length(time) - 1\n" + "\n".join(prints) + "\n")
        deck = "\n".join([title, *ng.header_lines(), f".include {chain}", body])
        log = self.bench.run(name, deck, expect=[f"{name}.txt"])
        time, waves = load_wrdata(self.folder / f"{name}.txt", columns, single_scale=True)
        return log, time, waves


def saved_state(log, names):
    """Last voltage of every net, from the nominal run's prints; a missing net fails."""
    found = {}
    for name, value in re.findall(r"^v\(([^)]+)\)\[last\]\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[name.lower()] = float(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise SpacingError(f"the nominal run printed no last voltage for {len(missing)} nets "
                           f"({', '.join(missing[:5])})")
    return {n: found[n] for n in names}


def ic_lines(state):
    return [f".ic v({name})={value:.6f}" for name, value in state.items()]


def clock_frequency(time, clock, level, start):
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges of ck0 after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def probe(chain, bias, band, cache):
    """Frequency of one band at the window centre, from a short run at the search step."""
    if band not in cache:
        for stop, suffix in ((PROBE_STOP, ""), (PROBE_LONG_STOP, "_long")):
            name = f"probe_b{band:02d}{suffix}"
            values = {"vtune": CENTRE, "tstop": stop, "tmax": PROBE_STEP, **bits(band)}
            _, time, waves = chain.run("spacing_nominal.sp", name, None, values, start_lines(bias, chain.vdd), 10)
            try:
                cache[band] = clock_frequency(time, waves[0], chain.lane / 2, PROBE_START)
                break
            except MeasureError as exc:
                if stop == PROBE_LONG_STOP:
                    raise
                print(f"band {band:2d}: {exc}, again up to {PROBE_LONG_STOP * 1e9:g} ns", flush=True)
        print(f"band {band:2d} at {CENTRE} V: {cache[band] / 1e9:.4f} GHz", flush=True)
    return cache[band]


def start_lines(bias, vdd):
    return pb.initial_lines(bias, "") + [f".ic v(vctrl)={CENTRE} v(p0)=0 v(p4)={vdd}"]


def nominal(chain, bias, divide, band):
    """Nominal chain to its running state: spacing, stage delay and ring edge, and the saved state."""
    name = f"nominal_n{divide}"
    values = {"vtune": CENTRE, "tstop": NOMINAL_STOP, "tmax": MAX_STEP, **bits(band)}
    log, time, waves = chain.run("spacing_nominal.sp", name, None, values, start_lines(bias, chain.vdd), 10,
                                 state=True)
    period, errors = measure_spacing(time, waves[:8], chain.lane / 2, NOMINAL_START, NOMINAL_STOP)
    window = time >= NOMINAL_START
    edges = []
    for node in waves[8:]:
        low, high = rf.swing(node[window])
        rise, fall = rf.edge_times(time, node, low, high, NOMINAL_START, NOMINAL_STOP)
        edges += [rise.mean(), fall.mean()]
    return {"band": band, "period": period, "errors": errors, "edge": float(np.mean(edges)),
            "state": saved_state(log, chain.nets)}


def seed_run(chain, divide, run, seed, cycles):
    """One mismatch seed from the nominal running state; pair errors over each window of CYCLES cycles."""
    name = f"seed_n{divide}_s{seed:02d}"
    stop = SETTLE + (cycles + 1.5) * run["period"]
    values = {"vtune": CENTRE, "tstop": stop, "tmax": MAX_STEP, **bits(run["band"])}
    _, time, waves = chain.run("spacing_seed.sp", name, seed, values, ic_lines(run["state"]), 10)
    edges = [crossings(time, c, chain.lane / 2, "rise") for c in waves[:8]]
    rows = cycle_edges(edges, SETTLE, stop)
    if len(rows) < cycles:
        raise MeasureError(f"{name} holds {len(rows)} whole cycles after {SETTLE * 1e9:.1f} ns, not {cycles}")
    return [spacing_deviations(rows[k:k + CYCLES]) for k in range(0, cycles - CYCLES + 1, CYCLES)]


def startup(chain, bias, divide, band, seed):
    """Start-up time of one seed from equal node pairs, as the ring bench times it."""
    for stop in (STARTUP_STOP, STARTUP_RETRY_STOP):
        name = f"startup_n{divide}_s{seed:02d}" + ("" if stop == STARTUP_STOP else "_long")
        values = {"vtune": CENTRE, "tstop": stop, "tmax": MAX_STEP, "enable": ENABLE, **bits(band)}
        _, time, (p0, p4) = chain.run("spacing_startup.sp", name, seed, values, pb.initial_lines(bias, ""), 2)
        try:
            low, high = rf.swing(p0[time >= stop - STARTUP_TAIL])
            if high - low < 0.2:
                raise MeasureError(f"p0 swings {high - low:.3f} V at the end")
            margin = 0.1 * (high - low)
            return rf.startup_time(time, p0, ENABLE, low + margin, high - margin)
        except MeasureError as exc:
            print(f"seed {seed} at {RATES[divide] / 1e9:.1f} GHz has not started within {stop * 1e9:.1f} ns ({exc})", flush=True)
    raise SpacingError(f"seed {seed} at {RATES[divide] / 1e9:.1f} GHz did not start within {STARTUP_RETRY_STOP * 1e9:.0f} ns")


# Figures

def rate_label(divide):
    return f"{RATES[divide] / 1e9:.1f} GHz"


def seed_rates(runs, every):
    """Rates that take the seeds: every rate, or the nominal runs' longest stage delay and slowest ring edge."""
    if every:
        return sorted(runs)
    longest = max(runs, key=lambda d: runs[d]["period"])
    slowest = max(runs, key=lambda d: runs[d]["edge"])
    if longest != slowest:
        print(f"the longest stage delay is at {rate_label(longest)} but the slowest ring edge at "
              f"{rate_label(slowest)}, so both take the seeds", flush=True)
    return sorted({longest, slowest})


def main():
    parser = argparse.ArgumentParser(description="Phase spacing and start-up with mismatch")
    parser.add_argument("--all-rates", action="store_true",
                        help="run the seeds at every rate, not only where the nominal runs are slowest")
    args = parser.parse_args()

    folder = ng.run_folder()
    corner = ng.corner_name()
    print(f"spacing bench at {corner} in {folder}", flush=True)
    bench = pb.Bench(folder, pb.block_files())
    chain = Chain(bench)

    # band nearest each rate at the window centre
    probes = {}
    bias = pb.operating_point(bench, CENTRE, 8)
    bands = {}
    for divide, target in RATES.items():
        bands[divide] = nearest_band(lambda band: probe(chain, bias, band, probes), target)
        print(f"band {bands[divide]} is nearest {rate_label(divide)} at {CENTRE} V "
              f"({probes[bands[divide]] / 1e9:.4f} GHz)", flush=True)

    # nominal chain at each rate, its running state kept for the seeds
    runs = {}
    for divide, band in bands.items():
        runs[divide] = nominal(chain, pb.operating_point(bench, CENTRE, band), divide, band)
        run = runs[divide]
        print(f"nominal at {rate_label(divide)}: band {band}, {1 / run['period'] / 1e9:.4f} GHz, stage delay "
              f"{run['period'] / 8 * 1e12:.2f} ps, ring edge {run['edge'] * 1e12:.2f} ps (20-80 %), "
              f"largest spacing error {run['errors'].max() * 1e12:.3f} ps", flush=True)
    rates = seed_rates(runs, args.all_rates)
    print(f"the seeds run at {', '.join(rate_label(d) for d in rates)}", flush=True)

    # mismatch seeds from the running state, the first one checked for settling
    results, settling = {}, 0.0
    for divide in rates:
        for seed in SEEDS:
            check = seed == SEEDS[0]
            windows = seed_run(chain, divide, runs[divide], seed, CHECK_CYCLES if check else CYCLES)
            period, deviations = windows[0]
            results[(divide, seed)] = np.abs(deviations)
            line = (f"seed {seed} at {rate_label(divide)}: {1 / period / 1e9:.4f} GHz, pair errors "
                    + " ".join(f"{e * 1e12:.3f}" for e in np.abs(deviations)) + " ps")
            if check:
                change = float(np.max(np.abs(windows[1][1] - deviations)))
                settling = max(settling, change)
                line += f"; the next {CYCLES} cycles move them by {change * 1e12:.3f} ps at most"
                if change > SETTLED_PS * 1e-12:
                    raise SpacingError(f"seed {seed} at {rate_label(divide)} has not settled: its spacing moves "
                                       f"{change * 1e12:.3f} ps between two windows of {CYCLES} cycles")
            print(line, flush=True)

    # start-up from equal pairs with the same seeds
    startups = {}
    for divide in rates:
        op = pb.operating_point(bench, CENTRE, bands[divide])
        for seed in SEEDS:
            startups[(divide, seed)] = startup(chain, op, divide, bands[divide], seed)
            print(f"seed {seed} at {rate_label(divide)} starts in {startups[(divide, seed)] * 1e9:.3f} ns",
                  flush=True)

    value, (divide, seed), pair = worst(results)
    nominal_worst = worst({d: r["errors"] for d, r in runs.items()})
    figures = {
        "spacing_error_ps": value * 1e12,
        "worst_seed": seed,
        "worst_rate_ghz": RATES[divide] / 1e9,
        "worst_pair_first_phase": PAIRS[pair][0],
        "nominal_error_ps": nominal_worst[0] * 1e12,
        "settling_change_ps": settling * 1e12,
        "startup_ns": max(startups.values()) * 1e9,
    }
    for divide, run in runs.items():
        figures[f"band_n{divide}"] = run["band"]
        figures[f"frequency_ghz_n{divide}"] = 1 / run["period"] / 1e9
        figures[f"stage_delay_ps_n{divide}"] = run["period"] / 8 * 1e12
        figures[f"ring_edge_ps_n{divide}"] = run["edge"] * 1e12
        figures[f"nominal_error_ps_n{divide}"] = run["errors"].max() * 1e12
        if divide in rates:
            figures[f"spacing_error_ps_n{divide}"] = worst(
                {key: errors for key, errors in results.items() if key[0] == divide})[0] * 1e12
            figures[f"startup_ns_n{divide}"] = max(t for key, t in startups.items() if key[0] == divide) * 1e9
    figures["cpu_s"] = bench.cpu_total()

    print(f"the figures below come from the schematic bias, ring, div2, eight phase buffers and 32 sampler "
          f"clock loads at {corner}, {len(SEEDS)} mismatch seeds at {', '.join(rate_label(d) for d in rates)}, "
          f"no trim")
    for name, number in figures.items():
        if not np.isfinite(number):
            raise SpacingError(f"{name} is not finite")
        print(f"{name} = {number:.4g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimError, MeasureError, SpacingError, pb.BenchError) as exc:
        print(f"spacing bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
