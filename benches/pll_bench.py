#!/usr/bin/python3
# Model and loop benches
import argparse
import csv
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import kit_cells  # noqa: E402
import netlist_stats  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402
import ring_figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
MODEL = ROOT / "build" / "model" / "roavel_model"

REF_PERIOD = 4e-9
TARGET_HZ = 4.0e9
DIVIDE = 16
SELECT = {"sel0": 1, "sel1": 0}
CENTRE = 0.325
# The preset search stops within 0.005 % of the target, 0.2 ps of drift a reference cycle
PRESET_TOLERANCE = 5e-5

# The ring sets the step of the runs that hold it. With the divider clock replicas
# loaded, 2.5 ps holds the phase figures within 0.31 ps of 2 ps, and 3.3 ps moved the
# settling run's end error by 0.71 ps.
MAX_STEP = 2.5e-12
REF_EDGE = 20e-12

# Instance of the ring with its PLL loads in the oscillator decks, and its ports that the
# operating point sets
OSCILLATOR = "xosc."
OSCILLATOR_PORTS = ("nbias", "pbias", "vpre")

# Closed-loop run: cycles before the step, after it, and judged at the end
BEFORE_CYCLES = 4
AFTER_CYCLES = 24
END_CYCLES = 8
SHORT_AFTER_CYCLES = 6
# Settling run: 48 cycles from the preset with no step, judged over the last 8, where an
# ideal loop's start tail is about 3 ps
SETTLE_CYCLES = 48
SETTLE_END_CYCLES = 8
SETTLE_START_ERROR = 50e-12
SETTLE_FIRST_EDGE = 1e-9
SETTLE_MAX_STEP = 2.5e-12
OSCDIV = ROOT / "benches" / "behavioural" / "oscdiv.sp"
STEP = 100e-12
STEP_TOLERANCE = 1e-12
START_IGNORE = 0.5e-9
START_STOP = 3e-9
# Judge only errors above the static phase offset that pump mismatch leaves
CORRECTION_THRESHOLD = 10e-12

# Loop gain held at the nominal Icp R Kvco of 64 uA x 7 kOhm x 1.6 GHz/V
GAIN_PRODUCT = 64e-6 * 7e3 * 1.6e9
R_NOMINAL = 7e3
PUMP_LSB = 4.5e-6
C1_OVER_C2 = 40.0

BLOCKS = ["bias", "pfd", "cp", "lpf", "ring", "track", "div2", "div79", "phase_buffer"]
KIT_CELL_BLOCKS = ["pfd", "div79"]

REPORT_FIGURES = ["bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db", "lock_time_us",
                  "locked_after_settle"]
RATE_FIGURES = ["band", "code", "kvco_ghz_per_v", "gain_error_pct", "bandwidth_mhz", "peaking_db",
                "lock_time_us"]
RATES = [14, 16, 18]

# Random jitter inputs, at the typical corner only
RJ_CORNER = "tt"
ISF = ROOT / "build" / "isf" / "roavel_isf"
ISF_DIVIDE = 16
REFERENCE_FLOOR_DBC_HZ = -150
# Edge stimuli of the edge-jitter estimate: a ring node from its low level in 25 ps,
# slower than the ring's own edges, and a detector clock edge in 10 ps
RING_LOW_V = 0.3
RING_EDGE_S = 25e-12
DETECTOR_EDGE_S = 10e-12
# Four stages on the reference path (driver and flip-flop clock) and four on the feedback path
DETECTOR_STAGES = 8
NOISE_FIGURES = ["rj_rms_ps", "rj_worst_divide"] + [f"rj_rms_ps_n{n}" for n in RATES]
NOISE_START = "rj_rms_ps is an estimate"


class BenchError(RuntimeError):
    pass


# Deck templates

def set_params(text, values):
    """Give the named `.param` entries of a deck their values; every name must be in the deck."""
    remaining = dict(values)

    def replace(match):
        name = match.group(1)
        if name in remaining:
            return f"{name}={format_value(remaining.pop(name))}"
        return match.group(0)

    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            line = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)", replace, line)
        lines.append(line)
    if remaining:
        raise BenchError(f"deck has no .param {', '.join(sorted(remaining))}")
    return "\n".join(lines) + "\n"


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise BenchError(f"non-finite deck parameter {value}")
    return f"{value:.9g}"


def bits(prefix, value, count):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(count)}


def block_files():
    return [f"spice/{b}.sp" for b in BLOCKS]


class Bench:
    """One corner's runs, with the CPU time of each."""

    def __init__(self, folder, files):
        self.folder = folder
        self.files = files
        self.cpu = []
        self._includes = None

    def includes(self):
        if self._includes is None:
            lines = ng.netlist_lines(self.files)
            paths = [line.split(None, 1)[1] for line in lines]
            if not os.environ.get("SIGNOFF_NETLIST"):
                kit_users = [str(ROOT / f"spice/{b}.sp") for b in KIT_CELL_BLOCKS]
                out = self.folder / "kit_cells.sp"
                kit_cells.kit_cells_netlist(kit_cells.cells_in_spice(kit_users), str(out))
                paths.append(str(out))
            paths += [str(path) for path in pll_blocks.CHAIN_FILES]
            paths.append(str(pll_blocks.REFERENCE_DRIVER))
            paths.append(str(ROOT / "spice" / "pll.sp"))
            self._includes = list(dict.fromkeys(paths))
        return self._includes

    def deck(self, template, values):
        """A deck from benches/decks: its title, the corner header and blocks, then its body."""
        text = set_params((DECKS / template).read_text(), values)
        title, body = text.split("\n", 1)
        lines = [title, *ng.header_lines(), *[f".include {p}" for p in self.includes()], body]
        return "\n".join(lines)

    def run(self, name, deck, expect=()):
        """Run a deck and record its CPU time, ngspice's own and that of the whole process."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = ng.run(self.folder, name, deck, expect=expect)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        process = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu.append((name, process))
        print(f"{name}: {process:.1f} s of CPU ({ng.cpu_seconds(log):.1f} s analysis)", flush=True)
        return log

    def cpu_total(self):
        return sum(c for _, c in self.cpu)


# Preset

def operating_point(bench, vctrl, band):
    """Bias and ring-leg node voltages with vctrl at the preset.

    The ring's leg bias runs through a filter of a few kilohertz while hold is
    low, so every run that starts the ring must start that filter here, or the
    ring current drifts for microseconds. The tracking gate and its capacitor
    start at their preset for the same reason.
    """
    values = {"vstart": vctrl, **bits("band", band, 4)}
    log = bench.run("loop_op", bench.deck("loop_op.sp", values))
    state = {}
    for name, value in re.findall(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        name = name.lower()
        if name in ("nbias", "pbias", "vpre", "vtrk") or name.startswith(("xbias.", "xtrack.")) \
                or re.match(r"xring\.x[^.]+\.", name):
            state[name] = float(value)
    for needed in ("nbias", "pbias", "vpre", "vtrk", "xtrack.ct"):
        if needed not in state:
            raise BenchError(f"operating point gave no {needed}")
    if not any(name.startswith("xring.") for name in state):
        raise BenchError("operating point gave no node of the ring's leg bias")
    return state


def pump_state(bench, code, vctrl):
    """Bias and pump node voltages with vctrl at the preset and the pump idle."""
    log = bench.run("loop_pump", bench.deck("loop_pump.sp", {"vstart": vctrl, **bits("code", code, 5)}))
    state = {}
    for name, value in re.findall(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        name = name.lower()
        if name in ("nbias", "pbias", "vpre") or name.startswith(("xbias.", "xcp.")):
            state[name] = float(value)
    if not any(name.startswith("xcp.") for name in state):
        raise BenchError("operating point gave no node of the pump")
    return state


def initial_lines(state, prefix):
    return [f".ic v({prefix}{name})={state[name]:.6f}" for name in sorted(state)]


def oscillator_initial_lines(state):
    """The operating point as .ic lines of a deck that holds the ring with its PLL loads as xosc.

    The bias outputs are ports of ring_pll_loads and keep their top-level names, while the
    nodes inside the bias block, the ring's legs and the tracking block, and vtrk between
    the last two, sit under the instance.
    """
    lines = []
    for name in sorted(state):
        if name in OSCILLATOR_PORTS:
            node = name
        elif name == "vtrk" or name.startswith(("xbias.", "xring.", "xtrack.")):
            node = OSCILLATOR + name
        else:
            raise BenchError(f"operating point node {name} is neither a port nor inside the ring with its loads")
        lines.append(f".ic v({node})={state[name]:.6f}")
    return lines


def counter_next(state, select):
    """Next output levels (qn1, fb, qn3, qn4, qn5) of div79's five inverting stages."""
    q1, q2, q3, q4, q5 = state
    s0, s1 = select["sel0"], select["sel1"]
    n1 = (s0 & q1 & q4) | (s1 & q1 & (1 - q5)) | ((1 - q3) & q4)
    return (n1, 1 - q1, 1 - q2, 1 - q3, 1 - q4)


def counter_start(select, lead=3):
    """A state of div79's cycle from which fb stays low for `lead` clocks and then rises."""
    state = (0, 0, 0, 0, 0)
    for _ in range(32):
        state = counter_next(state, select)
    for _ in range(16):
        run = [state]
        for _ in range(lead):
            run.append(counter_next(run[-1], select))
        if all(s[1] == 0 for s in run[:lead]) and run[lead][1] == 1:
            return state
        state = counter_next(state, select)
    raise BenchError(f"no state of the counter's cycle with fb low for {lead} clocks")


def divider_start_lines(select, prefix="xpll.", lead=3):
    """Initial conditions that start div79 inside its cycle, fb rising on the `lead`-th ckdiv2 edge.

    Started from 0 V, each stage's precharged node pulls its output high at once,
    and the counter then enters its cycle only after a few clocks, so the first
    rising edges of fb are no count. Each stage starts with ck low: its input node
    at not d, its precharged node high and its held node at the stage's level.
    """
    vdd = ng.param("vdd")
    state = counter_start(select, lead)
    inputs = [1 - counter_next(state, select)[0], *state[:4]]
    outputs = [f"{prefix}xdiv79.qn1", "fb", f"{prefix}xdiv79.qn3", f"{prefix}xdiv79.qn4", f"{prefix}xdiv79.qn5"]
    complements = [f"{prefix}xdiv79.{n}" for n in ("qb1", "qb2", "qn3b", "qb4", "qn5b")]
    lines = [f".ic v({prefix}xdiv79.d1)={inputs[0] * vdd:.4f}"]
    for k in range(5):
        stage = f"{prefix}xdiv79.xstage{k + 1}"
        lines.append(f".ic v({stage}.a)={(1 - inputs[k]) * vdd:.4f} v({stage}.b)={vdd:.4f} "
                     f"v({stage}.s)={state[k] * vdd:.4f} v({outputs[k]})={state[k] * vdd:.4f} "
                     f"v({complements[k]})={(1 - state[k]) * vdd:.4f}")
    return lines
def ring_frequency(bench, band, vctrl, initial, max_step=MAX_STEP, stop=None):
    (bench.folder / "osc_initial.inc").write_text("\n".join(initial) + "\n")
    name = f"loop_osc_b{band}_v{int(round(vctrl * 1e4))}"
    if max_step != MAX_STEP:
        name += f"_s{max_step * 1e12:g}p".replace(".", "p")
    values = {"vtune": vctrl, "tmax": max_step, **bits("band", band, 4)}
    if stop is not None:
        values["tstop"] = stop
    deck = bench.deck("loop_osc.sp", values)
    log = bench.run(name, deck)
    span = ng.measures(log, ["span"])["span"]
    if not span > 0:
        raise BenchError(f"{name}: no tap period measured")
    freq = 8 / span
    print(f"band {band} at {vctrl:.4f} V: {freq / 1e9:.4f} GHz", flush=True)
    return freq


def pump_code(kvco):
    code = int(round(GAIN_PRODUCT / (R_NOMINAL * ng.param("rscale") * kvco * PUMP_LSB)))
    return min(max(code, 1), 31)


# Closed loop

def loop_values(band, code, vctrl, stop, select=SELECT, max_step=MAX_STEP):
    return {"tstop": stop, "tmax": max_step, "vstart": vctrl, **bits("band", band, 4),
            **bits("code", code, 5), **select}


def reference_source(edges, stop):
    """PWL reference source with real edges, one pulse of half a period an edge."""
    vdd = ng.param("vdd")
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    points.append((stop + 1e-9, 0.0))
    text = "\n".join(f"+ {t:.6e} {v:.4f}" for t, v in points)
    return f"vrefsrc refsrc 0 pwl(\n{text} )\n"


def driver_delay(bench):
    deck = bench.deck("loop_driver.sp", {"tmax": MAX_STEP})
    log = bench.run("loop_driver", deck)
    delay = ng.measures(log, ["driver_delay"])["driver_delay"]
    if not 0 < delay < 100e-12:
        raise BenchError(f"reference driver delay {delay * 1e12:.1f} ps is not plausible")
    return delay


def first_feedback_edge(bench, band, code, vctrl, initial):
    """Run the loop with no reference edge and return its first feedback rising edge."""
    (bench.folder / "loop_reference.inc").write_text(reference_source([], START_STOP))
    (bench.folder / "loop_initial.inc").write_text("\n".join(initial) + "\n")
    deck = bench.deck("loop_closed.sp", loop_values(band, code, vctrl, START_STOP))
    # the driver delay measure has no edge to find in this run
    deck = deck.replace("\n.meas tran driver_delay", "\n* .meas tran driver_delay")
    bench.run("loop_start", deck, expect=["loop.txt"])
    time, values = measure.load_wrdata(bench.folder / "loop.txt", 7, single_scale=True)
    edges = measure.crossings(time, values[1], ng.param("vdd") / 2, "rise")
    # skip the power-up glitch of the divider
    edges = edges[edges > START_IGNORE]
    if len(edges) == 0:
        raise BenchError(f"the divider gave no feedback edge in {START_STOP * 1e9:.0f} ns")
    return edges[0]


def step_edges(first_at_detector, delay, before=BEFORE_CYCLES, after=AFTER_CYCLES):
    """Reference source edges: in lock at the detector, then 100 ps late from edge `before`.

    The driver delay runs from the middle of the source's ramp, so each ramp
    starts half an edge earlier.
    """
    start = first_at_detector - delay - REF_EDGE / 2
    return [start + k * REF_PERIOD + (STEP if k >= before else 0.0) for k in range(before + after)]


def loop_trajectory(path, total):
    """Edges, phase errors and filter state of a closed-loop run.

    The filter's charge is read as the capacitance-weighted mean of vc1 and
    vctrl, half a period before each reference edge and once half a period
    after the last, where the pump is idle; vctrl alone still settles through
    R C2 (5 ns) after each pulse.
    """
    time, (ref, fb, vctrl, vc1, _, _, src) = measure.load_wrdata(path, 7, single_scale=True)
    half = ng.param("vdd") / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    src_edges = measure.crossings(time, src, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    if len(ref_edges) != total or len(src_edges) != total:
        raise BenchError(f"{len(ref_edges)} reference edges at the detector, {total} driven")
    error = measure.phase_error(ref_edges, fb_edges, REF_PERIOD)
    quiet = np.append(ref_edges - REF_PERIOD / 2, ref_edges[-1] + REF_PERIOD / 2)
    if quiet[-1] > time[-1]:
        raise BenchError("the run ends before the last filter sample")
    charge = (C1_OVER_C2 * vc1 + vctrl) / (C1_OVER_C2 + 1)
    return {
        "time": time, "vctrl": vctrl, "vc1": vc1,
        "ref_edges": ref_edges, "src_edges": src_edges, "fb_edges": fb_edges, "error": error,
        "quiet": quiet, "charge": np.interp(quiet, time, charge),
        "vctrl_quiet": np.interp(quiet, time, vctrl), "vc1_quiet": np.interp(quiet, time, vc1),
    }


def loop_figures(run, before=BEFORE_CYCLES, end=END_CYCLES):
    """Lock, count and correction figures of the run across the step."""
    error, ref_edges, src_edges = run["error"], run["ref_edges"], run["src_edges"]
    delays = ref_edges - src_edges
    step_at_detector = ref_edges[before] - ref_edges[before - 1] - REF_PERIOD
    if abs(step_at_detector - STEP) > STEP_TOLERANCE:
        raise BenchError(f"the phase step reached the detector as {step_at_detector * 1e12:.2f} ps")
    start = max(ref_edges[0] - REF_PERIOD / 2, START_IGNORE)
    stop = ref_edges[-1] + REF_PERIOD / 2
    count_error = measure.count_in_window(run["fb_edges"], start, stop) - len(ref_edges)
    judged, right = measure.correction_sign(error[before:], run["charge"][before:], CORRECTION_THRESHOLD)
    print(f"correction: {judged} cycles after the step with a phase error of "
          f"{CORRECTION_THRESHOLD * 1e12:.0f} ps or more, filter charge against the error in "
          f"{'all' if right else 'not all'} of them", flush=True)
    return {
        "phase_error_start_ps": abs(error[0]) * 1e12,
        "phase_error_before_step_ps": np.max(np.abs(error[:before])) * 1e12,
        "step_at_detector_ps": step_at_detector * 1e12,
        "driver_delay_ps": float(np.mean(delays)) * 1e12,
        "step_peak_ps": np.max(np.abs(error[before:])) * 1e12,
        "phase_error_end_ps": np.max(np.abs(error[-end:])) * 1e12,
        "count_error": int(count_error),
        "correction_ok": int(right),
    }


def step_state(run):
    """Filter state and edge times for the model, from the quiet instant before the first stepped edge."""
    k = BEFORE_CYCLES
    quiet = run["quiet"][k]
    later = run["fb_edges"][run["fb_edges"] > quiet]
    if len(later) == 0:
        raise BenchError("no feedback edge after the step's quiet instant")
    return {"t0": quiet, "vc1": run["vc1_quiet"][k], "vctrl": run["vctrl_quiet"][k],
            "ref_first_s": run["ref_edges"][k] - quiet, "fb_first_s": later[0] - quiet}


def write_trajectory(path, run, model_errors=None, model_from=BEFORE_CYCLES):
    """Per-cycle phase error and filter voltage, with the model's phase error from cycle `model_from` when given."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_s", "phase_error_ps", "filter_after_v", "model_phase_error_ps"])
        for k, (t, e, v) in enumerate(zip(run["ref_edges"], run["error"], run["charge"][1:])):
            model = ""
            if model_errors is not None and k >= model_from:
                model = f"{model_errors[k - model_from]:.3f}"
            writer.writerow([k, f"{t:.6e}", f"{e * 1e12:.3f}", f"{v:.5f}", model])


# Model comparison

def read_step_csv(path, cycles):
    """Reference edges and phase errors (ps) of the model's step output."""
    try:
        rows = list(csv.reader(open(path, newline="")))
    except OSError as exc:
        raise BenchError(f"{path}: unreadable ({exc})") from exc
    if not rows or [c.strip() for c in rows[0]] != ["cycle", "ref_edge_s", "phase_error_ps"]:
        raise BenchError(f"{path}: header is not cycle,ref_edge_s,phase_error_ps")
    edges, errors = [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            cycle, edge, error = (float(c) for c in row)
        except ValueError as exc:
            raise BenchError(f"{path}: line {number} is not three numbers") from exc
        if cycle != number - 2 or not (math.isfinite(edge) and math.isfinite(error)):
            raise BenchError(f"{path}: line {number} is out of order or not finite")
        edges.append(edge)
        errors.append(error)
    if len(errors) != cycles:
        raise BenchError(f"{path}: {len(errors)} cycles, {cycles} asked")
    return np.array(edges), np.array(errors)


def model_error_pct(model_ps, transistor_ps, step_ps=STEP * 1e12):
    """Model error on the reference phase step, in per cent of the step.

    model_error_pct = 100 x max over k of |e_model[k] - e_transistor[k]| / step,
    with e[k] the feedback edge minus the reference edge at the detector for the
    k-th reference edge after the step, both in ps, and step the 100 ps phase
    step. The two trajectories must be of equal length and finite.
    """
    model_ps = np.asarray(model_ps, float)
    transistor_ps = np.asarray(transistor_ps, float)
    if model_ps.ndim != 1 or model_ps.shape != transistor_ps.shape or len(model_ps) == 0:
        raise BenchError(f"trajectories of {model_ps.shape} and {transistor_ps.shape} cycles")
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(transistor_ps))):
        raise BenchError("non-finite phase error in a trajectory")
    if not step_ps > 0:
        raise BenchError("the step must be positive")
    return 100.0 * float(np.max(np.abs(model_ps - transistor_ps))) / step_ps


def model_binary():
    """The model, built by `make model` when it is missing."""
    if not MODEL.exists() and (ROOT / "model" / "model.mk").exists():
        print("building the model (make model)", flush=True)
        subprocess.run(["make", "-s", "model"], cwd=ROOT, check=False)
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"the loop model {MODEL.relative_to(ROOT)} is missing; `make model` builds it")
    return MODEL


def model_step(params, band, code, state, folder, cycles, name="model_step.csv", divide=DIVIDE):
    out = folder / name
    out.unlink(missing_ok=True)
    command = [str(model_binary()), "step", "--params", str(params), "--divide", str(divide),
               "--band", str(band), "--code", str(code), "--vc1", f"{state['vc1']:.6f}",
               "--vctrl", f"{state['vctrl']:.6f}", "--ref-first-s", f"{state['ref_first_s']:.6e}",
               "--fb-first-s", f"{state['fb_first_s']:.6e}", "--cycles", str(cycles),
               "--out", str(out)]
    print("model: " + " ".join(command[1:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model step exit {result.returncode}: {result.stdout}{result.stderr}")
    return read_step_csv(out, cycles)


def compare_with_model(run, state, model_edges, model_errors):
    transistor = run["error"][BEFORE_CYCLES:] * 1e12
    edges = run["ref_edges"][BEFORE_CYCLES:] - state["t0"]
    if np.max(np.abs(model_edges - edges)) > 2e-12:
        raise BenchError("the model's reference edges are not those of the transistor run")
    return model_error_pct(model_errors, transistor)


# Block parameters

RING_LEVELS = pll_blocks.RING_LEVELS
PUMP_LEVELS = pll_blocks.PUMP_LEVELS
# Ends of the control window (range and overlap) and the controller's reach
WINDOW_LOW, WINDOW_HIGH = 0.200, 0.450
REACH_LOW, REACH_HIGH = 0.225, 0.425
KVCO_POINTS = [0.225, 0.325, 0.425]


# Ring frequency for the step: the quadratic fit of the preset search's points,
# at these offsets from the preset's vctrl, where the step moves vctrl by about 10 mV
FIT_OFFSETS = [-0.03, -0.015, 0.0, 0.015, 0.03]


def fitted_ring_row(fit, vctrl):
    """Levels and frequencies of the ring row that the step's parameter file takes from the fit."""
    f0, k1, k2 = fit
    return [vctrl + d for d in FIT_OFFSETS], [f0 + k1 * d + k2 * d * d for d in FIT_OFFSETS]


def step_parameters(folder, band, vctrl, code, fit, delay):
    """The model's parameters for a step run in one band.

    The ring row is the fit of the preset search's loop_osc points in that band:
    the ring with its loads, `hold` low and the closed loop's solver settings,
    so the model's ring runs where the transistor ring of the step run does. The
    file format asks for sixteen rows, and the others repeat it, which the
    file's header says. Pump and detector come from the block benches, and
    `delay` is the divider delay that the bench measured before. The step starts
    from a filter state with `hold` low, so the file has no bias or preset.
    """
    runs = pll_blocks.Runs(folder / "blocks")
    levels, ring = fitted_ring_row(fit, vctrl)
    print(f"band {band} fitted at " + " ".join(f"{v:.3f}" for v in levels) + " V: "
          + " ".join(f"{f / 1e9:.4f}" for f in ring) + " GHz", flush=True)
    up, down = pll_blocks.pump_tables(runs, sorted(set(pll_blocks.REQUIRED_CODES) | {code}), PUMP_LEVELS)
    up_at_centre = float(np.interp(CENTRE, PUMP_LEVELS, up[14]))
    detector = pll_blocks.pfd_reset(runs, up_at_centre)
    values = {
        "corner": ng.corner_name(), "ref_hz": 1 / REF_PERIOD,
        "r_ohm": R_NOMINAL * ng.param("rscale"), "c1_f": 30e-12 * ng.param("cscale"),
        "c2_f": 0.75e-12 * ng.param("cscale"),
        "ring_vctrl": levels, "ring_band": {b: ring for b in range(16)},
        "pump_vctrl": PUMP_LEVELS, "pump_up": up, "pump_dn": down,
        "pfd_reset_s": detector["pfd_reset_s"], "divider_delay_s": delay,
        "loop_delay_s": detector["switching_s"] + delay,
        **pll_blocks.step_charge_tables(runs, code, vctrl),
    }
    return values, runs.total()


def write_step_parameters(folder, values, band, run_name):
    params = folder / f"params_{ng.corner_name()}.txt"
    pll_blocks.write_params(params, values, (
        f"Generated by benches/pll_bench.py {run_name} at {ng.corner_name()}, for the model's step command in "
        f"band {band} alone: the ring row is the quadratic fit of the preset search's runs near the preset, "
        f"every ring_band row repeats band {band}, every pfd_charge_c row is the table at the step's code and "
        f"vctrl, and the start-up keys are left out"), step=True)
    return params


def model_comparison(bench, params, band, code, run, cycles, figures, runs, label, divide=DIVIDE):
    """The model from the transistors' state at the step, and model_error_pct over `cycles` edges."""
    step = step_state(run)
    print(f"state at the step: vc1 {step['vc1']:.5f} V, vctrl {step['vctrl']:.5f} V, "
          f"reference edge {step['ref_first_s'] * 1e9:.4f} ns, feedback edge {step['fb_first_s'] * 1e9:.4f} ns "
          f"after the quiet instant", flush=True)
    model_edges, model_errors = model_step(params, band, code, step, bench.folder, cycles, divide=divide)
    figures["model_error_pct"] = compare_with_model(run, step, model_edges, model_errors)
    runs["model_error_pct"] = f"{label} against the model's step command from its state at the step"
    transistor = run["error"][BEFORE_CYCLES:] * 1e12
    print("cycle  transistor_ps  model_ps")
    for k, (a, b) in enumerate(zip(transistor, model_errors)):
        print(f"{k:5d}  {a:13.2f}  {b:8.2f}")
    return model_errors


# Benches

def print_figures(figures, runs):
    """Each figure with the run that gave it; a figure without its run is a fault."""
    missing = [name for name in figures if name not in runs]
    if missing:
        raise BenchError(f"no run named for {', '.join(missing)}")
    for label in dict.fromkeys(runs[name] for name in figures):
        names = [name for name in figures if runs[name] == label]
        print(f"from {label}: {', '.join(names)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


# Random jitter

def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path.name}: {exc}") from exc
    if data.shape[1] < 2 or len(data) < 3 or not np.all(np.isfinite(data[:, :2])):
        raise BenchError(f"{path.name} holds no noise spectrum")
    return data[:, 0], data[:, 1]


def pump_noise(runs, divide, code, vctrl):
    """Pump output current noise with up and dn on, at the rate's code and lock vctrl, in A^2/Hz."""
    values = {**pll_blocks.code_values(code), "level": vctrl}
    (runs.folder / "pump_noise.txt").unlink(missing_ok=True)
    runs.measure(f"pump_noise_n{divide}", "model_pump_noise.sp", values, pll_blocks.PUMP_BLOCKS, [])
    freqs, amplitude = read_spectrum(runs.folder / "pump_noise.txt")
    if np.any(amplitude <= 0) or freqs[0] > 1e4 or freqs[-1] < 1e9:
        raise BenchError(f"pump_noise_n{divide} gives no positive spectrum from 10 kHz to 1 GHz")
    at = {hz: float(np.interp(np.log(hz), np.log(freqs), amplitude)) for hz in (1e5, 1e6, 1e8)}
    print(f"pump noise at N = {divide}, code {code}, {vctrl:.4f} V: "
          + ", ".join(f"{a * 1e12:.2f} pA/rtHz at {hz / 1e6:g} MHz" for hz, a in at.items()), flush=True)
    return freqs, amplitude ** 2


def edge_jitter_s(freqs, density, slope, edge_2080):
    """rms jitter of one edge: input-referred noise over the input slope, up to the edge's bandwidth.

    The input-referred density (V/rtHz) is integrated from 100 kHz to 1 / (2 t20-80) of the
    input edge, as a crossing only sees the noise of the time it takes to pass.
    """
    top = 1 / (2 * edge_2080)
    freqs, density = np.asarray(freqs, float), np.asarray(density, float)
    keep = (freqs >= 1e5 * 0.999) & (freqs <= top)
    if keep.sum() < 3 or freqs.max() < top:
        raise BenchError(f"the noise sweep does not reach {top / 1e9:.0f} GHz")
    f, power = freqs[keep], density[keep] ** 2
    variance = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f)))
    return math.sqrt(variance) / slope


def edge_noise(runs):
    """Edge jitter of a phase buffer (a clock edge) and of the divider and detector (a reference cycle)."""
    got = runs.measure("edge_trip", "model_edge_trip.sp", {"low": RING_LOW_V}, ["pfd", "phase_buffer"],
                       ["buffer_trip", "detector_trip"])
    for name in ("buffer_noise.txt", "detector_noise.txt"):
        (runs.folder / name).unlink(missing_ok=True)
    runs.measure("edge_noise", "model_edge_noise.sp", got, ["pfd", "phase_buffer"], [])
    vdd = ng.param("vdd")
    buffer_slope = (vdd - RING_LOW_V) / RING_EDGE_S
    detector_slope = vdd / DETECTOR_EDGE_S
    buffer = edge_jitter_s(*read_spectrum(runs.folder / "buffer_noise.txt"), buffer_slope, 0.6 * RING_EDGE_S)
    stage = edge_jitter_s(*read_spectrum(runs.folder / "detector_noise.txt"), detector_slope,
                          0.6 * DETECTOR_EDGE_S)
    detector = math.sqrt(DETECTOR_STAGES) * stage
    print(f"edge jitter (estimate): phase buffer {buffer * 1e15:.1f} fs from {got['buffer_trip']:.4f} V, "
          f"detector input stage {stage * 1e15:.1f} fs from {got['detector_trip']:.4f} V, "
          f"{DETECTOR_STAGES} such stages {detector * 1e15:.1f} fs", flush=True)
    return buffer, detector


def read_ring_phase_noise(path):
    """f0 and the sources of the ISF tool's ring_phase_noise.txt."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"{path}: {exc}") from exc
    f0, sources = None, []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) == 3 and words[0] == "f0_hz" and words[1] == "=":
                f0 = float(words[2])
            elif len(words) == 4 and words[0] == "source":
                sources.append((words[1], float(words[2]), float(words[3])))
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{raw.strip()}'") from None
    values = [f0] + [v for _, w, k in sources for v in (w, k)]
    if f0 is None or not sources:
        raise BenchError(f"{path}: needs f0_hz and one or more source lines")
    if not all(math.isfinite(v) and v >= 0 for v in values) or not f0 > 0:
        raise BenchError(f"{path}: a value is negative or not finite")
    if len({name for name, _, _ in sources}) != len(sources):
        raise BenchError(f"{path}: a source is given twice")
    return f0, sources


def isf_header(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return header
    path = folder / "corner_header.sp"
    path.write_text("* corner header\n" + "\n".join(ng.header_lines()) + "\n")
    return str(path)


def ring_phase_noise(bench, divide, band, vctrl):
    """Free-running ring phase noise from the ISF tool at the rate's band and lock vctrl."""
    if not ISF.exists():
        raise BenchError(f"{ISF} is missing; build it with make")
    work = bench.folder / f"isf_n{divide}"
    work.mkdir(exist_ok=True)
    (work / "ring_phase_noise.txt").unlink(missing_ok=True)
    command = [str(ISF), "ring", "--header", isf_header(bench.folder)]
    netlists = [line.split(None, 1)[1] for line in ng.netlist_lines(block_files())]
    for path in [*netlists, *map(str, pll_blocks.CHAIN_FILES)]:
        command += ["--netlist", path]
    # Place the kicks from the tool's own free run. The free ring runs about 0.6 % off the
    # rate at tt, so kicks placed from the rate's frequency slid 3 ps between a full kick and
    # its half, which put 8.5 % of the largest Gamma into the halving check.
    command += ["--work", str(work), "--band", str(band), "--vctrl", f"{vctrl:.6f}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bench.cpu.append((f"isf_n{divide}", cpu))
    (work / "isf.log").write_text(result.stdout + result.stderr)
    print(f"ISF ring at N = {divide}, band {band}, {vctrl:.4f} V: exit {result.returncode}, {cpu:.1f} s of CPU",
          flush=True)
    if result.returncode != 0:
        raise BenchError(f"ISF ring at N = {divide} failed: {ng.tail(result.stdout + result.stderr, 10)}")
    return read_ring_phase_noise(work / "ring_phase_noise.txt")


def format_noise(corner, temperature_k, buffer_s, detector_s, rates):
    """Text of the model's noise file; rates maps N to its lock point, ring and pump figures."""
    lines = [f"# Generated by benches/pll_bench.py from the schematic block benches and the ISF tool at {corner}",
             f"corner {corner}",
             f"temperature_k {temperature_k:.2f}",
             f"reference_floor_dbc_hz {REFERENCE_FLOOR_DBC_HZ}",
             f"detector_jitter_s {detector_s:.6g}",
             f"buffer_jitter_s {buffer_s:.6g}"]
    for divide in RATES:
        r = rates[divide]
        lines.append(f"lock {divide} {r['band']} {r['code']} {r['vctrl']:.6g}")
        lines.append(f"ring_f0_hz {divide} {r['f0']:.8g}")
        for name, white, flicker in r["ring"]:
            lines.append(f"ring {divide} {name} {white:.6g} {flicker:.6g}")
        freqs, density = r["pump"]
        lines.append(f"pump_hz {divide} " + " ".join(f"{f:.6g}" for f in freqs))
        lines.append(f"pump_a2_hz {divide} " + " ".join(f"{s:.6g}" for s in density))
    return "\n".join(lines) + "\n"


def parse_report(text, wanted):
    """The named figures of a model report, each a finite number."""
    reported = dict(re.findall(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$", text, re.M))
    missing = [name for name in wanted if name not in reported]
    if missing:
        raise BenchError(f"model report lacks {', '.join(missing)}")
    values = {}
    for name in wanted:
        try:
            values[name] = float(reported[name])
        except ValueError as exc:
            raise BenchError(f"model report gives {name} = {reported[name]}") from exc
        if not math.isfinite(values[name]):
            raise BenchError(f"model report gives {name} = {reported[name]}")
    return values


def run_report(model, arguments):
    result = subprocess.run([str(model), "report", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model report exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def random_jitter(bench, model, params, lock_report):
    """The model's random-jitter estimate from noise measured at each rate's lock point."""
    runs = pll_blocks.Runs(bench.folder / "noise")
    lock = parse_report(lock_report, [f"{f}_n{n}" for n in RATES for f in ("band", "code", "lock_vctrl_v")])
    rates = {}
    for divide in RATES:
        band, code = int(lock[f"band_n{divide}"]), int(lock[f"code_n{divide}"])
        vctrl = lock[f"lock_vctrl_v_n{divide}"]
        rates[divide] = {"band": band, "code": code, "vctrl": vctrl,
                         "pump": pump_noise(runs, divide, code, vctrl)}
    buffer_s, detector_s = edge_noise(runs)
    bench.cpu.append(("noise decks", runs.total()))
    # The ISF tool's ring call at N = 14 (band 2 at tt) failed its sign check on p4 and read
    # 20 % non-linearity on p0, so the ring is measured at the 4.0 GHz rate alone and the
    # model scales its phase noise to each rate's clock.
    r = rates[ISF_DIVIDE]
    f0, ring = ring_phase_noise(bench, ISF_DIVIDE, r["band"], r["vctrl"])
    for divide in RATES:
        rates[divide]["f0"], rates[divide]["ring"] = f0, ring
    noise = bench.folder / f"noise_{ng.corner_name()}.txt"
    noise.write_text(format_noise(ng.corner_name(), ng.param("temp") + 273.15, buffer_s, detector_s, rates))
    csv_path = bench.folder / f"phase_noise_{ng.corner_name()}.csv"
    report = run_report(model, ["--params", str(params), "--noise", str(noise), "--phase-noise-csv", str(csv_path)])

    # the lock figures must not move, and only the noise part is printed again
    if NOISE_START not in report:
        raise BenchError("the model report with noise has no random jitter")
    if report[:report.find(NOISE_START)] != lock_report:
        raise BenchError("the report with noise gives other lock figures than the report without")
    parse_report(report, NOISE_FIGURES)
    print(report[report.find(NOISE_START):], end="", flush=True)
    print(f"the random jitter above is an estimate from the schematic block benches, .noise of the pump and "
          f"edge stages, the ISF tool's ring phase noise and the model's linear loop at {ng.corner_name()}; "
          f"the reference is taken at {REFERENCE_FLOOR_DBC_HZ} dBc/Hz", flush=True)


def tuning_figures(table, folder):
    """Range, overlap, reach and Kvco figures of the ring table (band to frequencies at RING_LEVELS).

    The table is also written as tuning.csv, which benches/plot_tuning.py draws.
    """
    curves = {band: {v: f / 1e9 for v, f in zip(RING_LEVELS, row)} for band, row in table.items()}
    rows = ["band,vctrl,ghz"] + [f"{band},{v:.3f},{curves[band][v]:.5f}" for band in sorted(curves)
                                 for v in RING_LEVELS]
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")
    last = pll_blocks.BANDS - 1
    if sorted(curves) != list(range(pll_blocks.BANDS)):
        raise BenchError("the ring table lacks a band")
    centre = ring_figures.nearest_band(curves, CENTRE, TARGET_HZ / 1e9)
    slopes = ring_figures.local_kvco(RING_LEVELS, [curves[centre][v] for v in RING_LEVELS])
    every = [k for band in curves
             for k in ring_figures.kvco_at(RING_LEVELS, [curves[band][v] for v in RING_LEVELS], KVCO_POINTS)]
    figures = {
        "f_min_ghz": curves[0][WINDOW_LOW],
        "f_max_ghz": curves[last][WINDOW_HIGH],
        "overlap_min_pct": ring_figures.overlap_min_pct(curves, WINDOW_LOW, WINDOW_HIGH),
        "reach_low_ghz": curves[0][REACH_LOW],
        "reach_high_ghz": curves[last][REACH_HIGH],
        "kvco_ghz_per_v": float(np.mean(slopes[2:4])),
        "kvco_spread_pct": ring_figures.kvco_spread_pct(curves, REACH_LOW, REACH_HIGH),
        "kvco_min_ghz_per_v": min(every),
        "kvco_max_ghz_per_v": max(every),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    print(f"band {centre} is nearest {TARGET_HZ / 1e9:.1f} GHz at {CENTRE} V; the tuning figures below come "
          f"from the ring table of the block benches (schematic, {ng.corner_name()})", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return figures


def bench_model(bench):
    model = model_binary()
    params = bench.folder / f"params_{ng.corner_name()}.txt"
    runs = pll_blocks.Runs(bench.folder / "blocks")
    values = pll_blocks.measure_all(runs)
    pll_blocks.write_params(params, values)
    bench.cpu.append(("blocks", runs.total()))
    print(f"block benches: {runs.total():.1f} s of CPU, parameters in {params}", flush=True)

    tuning_figures(values["ring_band"], bench.folder)

    report = run_report(model, ["--params", str(params)])
    print(report, end="", flush=True)
    parse_report(report, REPORT_FIGURES + [f"{f}_n{n}" for n in RATES for f in RATE_FIGURES])
    print(f"the figures above come from the model with parameters of the schematic block benches "
          f"at {ng.corner_name()}", flush=True)

    # random jitter, whose row is at the typical corner
    if ng.corner_name() == RJ_CORNER:
        random_jitter(bench, model, params, report)
    else:
        print(f"random jitter is estimated at {RJ_CORNER} only, so this run at {ng.corner_name()} gives none",
              flush=True)
    print(f"cpu_s = {bench.cpu_total():.1f}")


def find_loop_preset(bench, figures, runs):
    """Band, vctrl and pump code for 4 GHz, with the points measured in the chosen band.

    The search is the in-lock bench's: coarse ring runs at 2 ps for the band and
    Kvco, then vctrl at the loop's own step.
    """
    import inlock

    corner = ng.corner_name()
    bias = operating_point(bench, CENTRE, 8)
    band, vctrl, freq, kvco, points, _ = inlock.find_rate_preset(bench, DIVIDE, oscillator_initial_lines(bias))
    code = pump_code(kvco)
    print(f"preset band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, "
          f"Kvco {kvco / 1e9:.3f} GHz/V, pump code {code}", flush=True)
    figures.update({"preset_band": band, "preset_vctrl_v": vctrl, "pump_code": code,
                    "kvco_ghz_per_v": kvco / 1e9})
    for name in ("preset_band", "preset_vctrl_v", "pump_code", "kvco_ghz_per_v"):
        runs[name] = f"the loop_osc runs of the preset search (ring with its loads, schematic transistors, {corner})"
    return band, vctrl, freq, kvco, points, code


def transistor_step_run(bench, band, code, vctrl, after):
    """Whole transistor loop from the preset: four cycles, the 100 ps step, then `after` cycles."""
    corner = ng.corner_name()
    state = operating_point(bench, vctrl, band)
    state.update(pump_state(bench, code, vctrl))
    initial = initial_lines(state, "xpll.") + divider_start_lines(SELECT)
    delay = driver_delay(bench)
    first = first_feedback_edge(bench, band, code, vctrl, initial)
    edges = step_edges(first, delay, BEFORE_CYCLES, after)
    # end just after the filter sample half a period past the last edge
    stop = edges[-1] + REF_EDGE + delay + 0.5 * REF_PERIOD + 50e-12
    (bench.folder / "loop_reference.inc").write_text(reference_source(edges, stop))
    deck = bench.deck("loop_closed.sp", loop_values(band, code, vctrl, stop))
    print(f"whole transistor loop at {corner}: {BEFORE_CYCLES} cycles, a {STEP * 1e12:.0f} ps step, "
          f"{after} cycles, {stop * 1e9:.0f} ns at {MAX_STEP * 1e12:.1f} ps steps", flush=True)
    log = bench.run("loop_step", deck, expect=["loop.txt"])
    run = loop_trajectory(bench.folder / "loop.txt", len(edges))
    measured_delay = ng.measures(log, ["driver_delay"])["driver_delay"]
    print(f"driver delay {measured_delay * 1e12:.2f} ps in the run, {delay * 1e12:.2f} ps alone", flush=True)
    top = re.sub(r"\n\+", " ", deck).splitlines()
    devices = netlist_stats.count_in_deck(
        "\n".join(pathlib.Path(p).read_text() for p in bench.includes()),
        [line for line in top if line[:1].lower() in ("x", "n")])
    iterations = ng.iterations(log)
    loop_cpu = bench.cpu[-1][1]
    cost = {"loop_devices": devices, "loop_step_cpu_s": loop_cpu,
            "device_eval_us": loop_cpu / (iterations * devices) * 1e6 if iterations else math.nan}
    return run, cost


# Settling run

def tuning_fit(points, v0):
    """Frequency, slope and curvature at v0 from the measured points of one band."""
    volts = np.array([p[0] for p in points]) - v0
    freqs = np.array([p[1] for p in points])
    distinct = len(set(np.round(volts, 4)))
    if distinct >= 3:
        k2, k1, f0 = np.polyfit(volts, freqs, 2)
    elif distinct == 2:
        k2, (k1, f0) = 0.0, np.polyfit(volts, freqs, 1)
    else:
        raise BenchError("the tuning fit needs two distinct vctrl points")
    return f0, k1, k2


def settling_figures(run):
    """Lock figures of the settling run: 48 cycles from the preset with the reference 50 ps late."""
    error = run["error"]
    if len(error) != SETTLE_CYCLES:
        raise BenchError(f"the settling run has {len(error)} reference cycles, not {SETTLE_CYCLES}")
    return {
        "phase_error_start_ps": abs(error[0]) * 1e12,
        "phase_error_end_ps": np.max(np.abs(error[-SETTLE_END_CYCLES:])) * 1e12,
        "phase_error_end_mean_ps": float(np.mean(error[-SETTLE_END_CYCLES:])) * 1e12,
    }


def settling_state(run):
    """The model's start: the preset filter state and the first reference and feedback edges."""
    later = run["fb_edges"][run["fb_edges"] > START_IGNORE]
    if len(later) == 0:
        raise BenchError("the settling run has no feedback edge")
    return {"t0": 0.0, "vc1": run["vc1"][0], "vctrl": run["vctrl"][0],
            "ref_first_s": run["ref_edges"][0], "fb_first_s": later[0]}


def settling_run(bench, band, code, vctrl, fit, divider):
    """Transistor bias, detector, pump and filter around the oscillator and divider fitted at the corner.

    The oscillator starts so that its first feedback edge falls at 1 ns, and the
    reference reaches the detector 50 ps after it, so the loop starts from the
    preset with a phase error.
    """
    f0, k1, k2 = fit
    pump = pump_state(bench, code, vctrl)
    (bench.folder / "loop_initial.inc").write_text("\n".join(initial_lines(pump, "")) + "\n")
    (bench.folder / "oscdiv.sp").write_text(OSCDIV.read_text())
    delay = driver_delay(bench)
    omega = 2 * np.pi * TARGET_HZ / DIVIDE
    theta0 = 2 * np.pi * divider * TARGET_HZ / DIVIDE - omega * SETTLE_FIRST_EDGE
    edges = step_edges(SETTLE_FIRST_EDGE + SETTLE_START_ERROR, delay, SETTLE_CYCLES, 0)
    stop = edges[-1] + REF_EDGE + delay + 0.5 * REF_PERIOD + 50e-12
    (bench.folder / "loop_reference.inc").write_text(reference_source(edges, stop))
    values = {"tstop": stop, "tmax": SETTLE_MAX_STEP, "vstart": vctrl, **bits("code", code, 5),
              "f0": f0, "k1": k1, "k2": k2, "divide": DIVIDE, "delay": divider, "theta0": theta0,
              "fnom": TARGET_HZ}
    print(f"settling run at {ng.corner_name()}: fitted oscillator {f0 / 1e9:.4f} GHz, {k1 / 1e9:.3f} GHz/V, "
          f"{k2 / 1e9:.3f} GHz/V2, divider delay {divider * 1e12:.1f} ps; {SETTLE_CYCLES} cycles from the preset "
          f"with the reference {SETTLE_START_ERROR * 1e12:.0f} ps late, at {SETTLE_MAX_STEP * 1e12:.1f} ps steps",
          flush=True)
    bench.run("loop_settling", bench.deck("loop_settling.sp", values), expect=["loop.txt"])
    return loop_trajectory(bench.folder / "loop.txt", len(edges))


def bench_loop(bench):
    """The settling run at N = 16, with the model's figure for the same sequence.

    The whole transistor loop cannot settle within the bench's minutes, so the
    bias, detector, pump and filter are transistors and the oscillator and
    divider are fitted to the transistor ring and dividers at the corner. The
    loop starts from the preset with the reference 50 ps late and takes no step.
    The in-lock runs on transistors alone are the inlock bench's.
    """
    corner = ng.corner_name()
    figures, runs = {}, {}
    band, vctrl, freq, kvco, points, code = find_loop_preset(bench, figures, runs)

    # model parameters first, so that a fault in them shows before the long run
    fit = tuning_fit(points, vctrl)
    blocks = pll_blocks.Runs(bench.folder / "blocks")
    divider = pll_blocks.divider_delay(blocks, band, vctrl)
    bench.cpu.append(("divider", blocks.total()))
    values, blocks_cpu = step_parameters(bench.folder, band, vctrl, code, fit, divider)
    bench.cpu.append(("blocks", blocks_cpu))
    params = write_step_parameters(bench.folder, values, band, "loop")

    # settling run with the fitted oscillator and divider
    run = settling_run(bench, band, code, vctrl, fit, divider)
    settled = settling_figures(run)
    figures.update(settled)
    figures["divider_delay_ps"] = divider * 1e12
    label = (f"loop_settling (transistor bias, detector, pump and filter with the oscillator and divider fitted "
             f"to the transistor ring and dividers, {corner})")
    for name in settled:
        runs[name] = label
    runs["divider_delay_ps"] = f"the block benches' divider run (ring and both dividers, schematic transistors, {corner})"

    # the model on the same sequence, from the same start
    state = settling_state(run)
    model_edges, model_errors = model_step(params, band, code, state, bench.folder, SETTLE_CYCLES,
                                           "model_settling.csv")
    if np.max(np.abs(model_edges - run["ref_edges"])) > 2e-12:
        raise BenchError("the model's reference edges are not those of the settling run")
    figures["model_phase_error_end_ps"] = float(np.max(np.abs(model_errors[-SETTLE_END_CYCLES:])))
    runs["model_phase_error_end_ps"] = (f"the model's step command from the preset state of the settling run, "
                                        f"{SETTLE_CYCLES} cycles ({corner})")
    print("cycle  settling_run_ps  model_ps")
    for k, (a, b) in enumerate(zip(run["error"] * 1e12, model_errors)):
        print(f"{k:5d}  {a:15.2f}  {b:8.2f}")
    write_trajectory(bench.folder / "phase_error.csv", run, model_errors, model_from=0)
    figures["cpu_s"] = bench.cpu_total()
    runs["cpu_s"] = f"every run of this bench ({corner})"
    print_figures(figures, runs)


def bench_whole(bench):
    """The whole transistor loop across the step, 24 cycles, compared with the model."""
    corner = ng.corner_name()
    figures, runs = {}, {}
    band, vctrl, freq, kvco, points, code = find_loop_preset(bench, figures, runs)

    # model parameters for the step, before the long run so that a fault shows early
    fit = tuning_fit(points, vctrl)
    blocks = pll_blocks.Runs(bench.folder / "blocks")
    divider = pll_blocks.divider_delay(blocks, band, vctrl)
    table = pll_blocks.ring_points(blocks, band, RING_LEVELS)
    bench.cpu.append(("divider and ring row", blocks.total()))
    values, blocks_cpu = step_parameters(bench.folder, band, vctrl, code, fit, divider)
    bench.cpu.append(("blocks", blocks_cpu))
    params = write_step_parameters(bench.folder, values, band, "whole")

    # how far the model bench's ring row, which the band search and the loop figures use, sits from loop_osc
    table_hz = float(np.interp(vctrl, RING_LEVELS, table))
    figures["ring_table_offset_pct"] = 100 * (table_hz / freq - 1)
    runs["ring_table_offset_pct"] = f"the model bench's ring deck in band {band} against loop_osc at the preset ({corner})"

    # whole transistor loop across the phase step
    label = f"loop_step (whole loop, schematic transistors, {corner})"
    run, cost = transistor_step_run(bench, band, code, vctrl, AFTER_CYCLES)
    loop = loop_figures(run)
    figures.update(loop)
    figures.update(cost)
    for name in [*loop, *cost]:
        runs[name] = label
    model_errors = model_comparison(bench, params, band, code, run, AFTER_CYCLES, figures, runs, label)
    write_trajectory(bench.folder / "phase_error.csv", run, model_errors)
    six = model_error_pct(model_errors[:SHORT_AFTER_CYCLES], run["error"][BEFORE_CYCLES:][:SHORT_AFTER_CYCLES] * 1e12)
    figures["model_error_first_six_pct"] = six
    runs["model_error_first_six_pct"] = f"{label}, the first {SHORT_AFTER_CYCLES} edges after the step, as the loop bench judges"
    figures["cpu_s"] = bench.cpu_total()
    runs["cpu_s"] = f"every run of this bench ({corner})"
    print_figures(figures, runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model and loop benches of the PLL")
    parser.add_argument("bench", choices=["model", "loop", "whole"])
    args = parser.parse_args(argv)
    folder = ng.run_folder()
    print(f"{args.bench} bench at {ng.corner_name()} in {folder}", flush=True)
    bench = Bench(folder, block_files())
    if args.bench == "model":
        bench_model(bench)
    elif args.bench == "loop":
        bench_loop(bench)
    else:
        bench_whole(bench)
    for name, cpu in bench.cpu:
        print(f"run {name}: {cpu:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ng.SimError, measure.MeasureError, netlist_stats.NetlistError, kit_cells.KitError,
            ValueError, OSError) as exc:
        print(f"pll_bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
