#!/usr/bin/python3
# Loop model parameters from block benches
import argparse
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit_cells  # noqa: E402
import measure as wave  # noqa: E402
import ngspice_run as ng  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
LOADS = ROOT / "benches" / "loads"
CLOCK_LOAD = LOADS / "sampler_clock_load.sp"
SAMPLER_LOADS = LOADS / "sampler_loads.sp"
RING_PLL_LOADS = LOADS / "ring_pll_loads.sp"
REFERENCE_DRIVER = LOADS / "reference_driver.sp"
# The ring with its PLL loads, and the sampler loads it is built of
CHAIN_FILES = [CLOCK_LOAD, SAMPLER_LOADS, RING_PLL_LOADS]

BLOCK_FILES = {
    "bias": "spice/bias.sp",
    "pfd": "spice/pfd.sp",
    "cp": "spice/cp.sp",
    "lpf": "spice/lpf.sp",
    "ring": "spice/ring.sp",
    "track": "spice/track.sp",
    "div2": "spice/div2.sp",
    "div79": "spice/div79.sp",
    "phase_buffer": "spice/phase_buffer.sp",
}
KIT_CELL_BLOCKS = ("pfd", "div79")

REF_HZ = 250e6
BANDS = 16
# Seven levels: the window's ends (range and overlap), the controller's reach at
# 0.225 and 0.425 V, and the centre; the model extends the end segments
RING_LEVELS = [0.200, 0.225, 0.275, 0.325, 0.375, 0.425, 0.450]
LEVELS_A_RUN = 7
PUMP_LEVELS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45]
CENTRE = 0.325
TARGET_HZ = 4.0e9
R_NOMINAL, C1_NOMINAL, C2_NOMINAL = 7e3, 30e-12, 0.75e-12


class ParamError(ValueError):
    pass


# Deck assembly

def set_params(text, values):
    """Give each named .param its value; every name must occur exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=\S+", re.I)
        hits = [k for k, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise ng.SimError(f"deck sets .param {name} {len(hits)} times, expected once")
        k = hits[0]
        number = f"{value:.6g}" if isinstance(value, float) else str(value)
        lines[k] = pattern.sub(f"{name}={number}", lines[k], count=1)
    return "\n".join(lines) + "\n"


def netlist(folder, blocks):
    """Include lines for the blocks, their kit cells, the ring with its PLL loads and the reference driver."""
    paths = [str(ROOT / BLOCK_FILES[b]) for b in blocks]
    lines = ng.netlist_lines([BLOCK_FILES[b] for b in blocks])
    if not os.environ.get("SIGNOFF_NETLIST"):
        users = [p for b, p in zip(blocks, paths) if b in KIT_CELL_BLOCKS]
        if users:
            out = folder / "kit_cells.sp"
            kit_cells.kit_cells_netlist(kit_cells.cells_in_spice(users), str(out))
            lines.insert(0, f".include {out}")
    lines += [f".include {path}" for path in CHAIN_FILES]
    lines.append(f".include {REFERENCE_DRIVER}")
    return lines


def deck_text(folder, template, values, blocks):
    """The template with its parameters set, and the corner and blocks after its title."""
    text = (DECKS / template).read_text()
    title, _, body = set_params(text, values).partition("\n")
    if not title.startswith("*"):
        raise ng.SimError(f"{template} does not begin with a title line")
    return "\n".join([title, *ng.header_lines(), *netlist(folder, blocks), body])


class Runs:
    """Runs decks one at a time in one folder and keeps the CPU time of each."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.long_levels_below = 0

    def measure(self, name, template, values, blocks, names, expect=()):
        text = deck_text(self.folder, template, values, blocks)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log = ng.run(self.folder, name, text, expect)
        except ng.SimError as exc:
            raise ng.SimError(failed_measures(self.folder / f"{name}.log") or str(exc)) from exc
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return ng.measures(log, names)

    def total(self):
        return sum(self.cpu.values())


def failed_measures(log_path):
    """A one-line reason naming the measures that failed in a log, or None."""
    try:
        log = log_path.read_text(errors="replace")
    except OSError:
        return None
    names = re.findall(r"^\s*Error: measure\s+(\S+)", log, re.M)
    if not names:
        return None
    return f"{log_path.stem}: measures failed: {', '.join(dict.fromkeys(names))}"


def as_runs(folder):
    """A Runs for a folder, or the Runs given, so that callers can collect CPU time."""
    return folder if isinstance(folder, Runs) else Runs(folder)


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


# Ring table

RING_BLOCKS = ["bias", "ring", "track", "div2", "phase_buffer"]
# After a level step the frequency follows the virtual ground's pole, and still moved
# by 0.03 to 0.05 % between 0.9 and 1.3 ns at ss; two tap periods take at most
# 0.85 ns in band 0 at ss
RING_START, RING_STEP, RING_SETTLE, RING_PERIODS = 1.5e-9, 1.95e-9, 1.0e-9, 2
# Slow and cold, band 0 runs near 2.2 GHz at 0.2 V, where two periods after the settling
# can run past a 1.95 ns level. Such a band is run again with longer levels. The
# reading does not move, since it is taken at the same time after each level step.
RING_LONG_STEP = 2.6e-9
# The staircase reads 0.02 to 0.08 % low at 2.5 ps (tt, 72 steps a cycle of band 15)
# and 0.03 to 0.13 % low at 3.3 ps (ss, 63 steps) against 1.65 ps. In band 15 at tt
# and ff_hot, 3.3 ps read 0.04 to 0.13 % below 2.5 ps, within the 0.15 % that the
# table may move, so 50 steps a cycle suffice and 3.3 ps serves up to 6 GHz. Smaller
# steps remain for a band that aborts or runs faster.
RING_STEP_CHOICES = (3.3e-12, 2.5e-12, 2.0e-12, 1.65e-12)
RING_MAX_STEP = RING_STEP_CHOICES[-1]
RING_STEPS_A_CYCLE = 50
RING_TAP_FILE = "ring_tap.txt"


class StepAbort(ng.SimError):
    pass


class LevelTooShort(ng.SimError):
    pass


def ring_steps():
    """Largest steps that the staircase may take, the first one tried first."""
    return RING_STEP_CHOICES


def step_for(frequency, steps):
    """Largest of the steps that gives the frequency RING_STEPS_A_CYCLE steps a cycle, else the smallest."""
    fitting = [s for s in steps if s * frequency * RING_STEPS_A_CYCLE <= 1 + 1e-9]
    return max(fitting) if fitting else min(steps)


def aborted(log_path):
    """True when the log shows the time step collapsing during the transient.

    A failed operating point also reads "timestep too small", but no smaller step cures it.
    """
    try:
        log = pathlib.Path(log_path).read_text(errors="replace")
    except OSError:
        return False
    if re.search(r"transient op failed|initial timepoint", log, re.I):
        return False
    return re.search(r"timestep too small", log, re.I) is not None


def ring_points(folder, band, levels=RING_LEVELS, max_step=None):
    """Tap frequency of one band at each control level, seven levels a staircase.

    Without max_step, the steps are tried in turn until one runs without an abort and
    gives the band's fastest level enough steps a cycle.
    """
    runs = as_runs(folder)
    if not 0 <= band < BANDS:
        raise ng.SimError(f"no band {band}")
    if max_step is None:
        steps = list(ring_steps())
        while steps:
            step = steps.pop(0)
            try:
                out = ring_points(runs, band, levels, step)
            except StepAbort as exc:
                if not steps:
                    raise
                print(f"band {band}: {exc}, again at {steps[0] * 1e12:.2f} ps", flush=True)
                continue
            fitting = step_for(max(out), [step, *steps])
            if fitting == step:
                return out
            print(f"band {band}: {max(out) / 1e9:.3f} GHz takes {fitting * 1e12:.2f} ps steps", flush=True)
            steps = [s for s in steps if s <= fitting]
        raise ng.SimError(f"band {band}: no step to run")
    # A band slower than one that needed longer levels starts with them
    long_level = max(RING_STEP, RING_LONG_STEP)
    out = []
    for first in range(0, len(levels), LEVELS_A_RUN):
        chunk = list(levels[first:first + LEVELS_A_RUN])
        name = f"ring_b{band:02d}_{first // LEVELS_A_RUN}"
        level = long_level if band < runs.long_levels_below else RING_STEP
        try:
            out += staircase(runs, name, band, chunk, max_step, level)
        except LevelTooShort as exc:
            if level == long_level:
                raise
            print(f"band {band}: {exc}, again with {long_level * 1e9:g} ns levels", flush=True)
            out += staircase(runs, name, band, chunk, max_step, long_level)
            runs.long_levels_below = max(runs.long_levels_below, band)
    return out


def staircase(runs, name, band, chunk, max_step, level):
    """One staircase run of up to LEVELS_A_RUN levels, each `level` long."""
    padded = chunk + [chunk[-1]] * (LEVELS_A_RUN - len(chunk))
    values = {f"bit{k}": b for k, b in enumerate(bits(band, 4))}
    values.update({f"level{k}": float(v) for k, v in enumerate(padded)})
    values.update(start=RING_START, step=level, maxstep=max_step)
    try:
        got = runs.measure(name, "model_ring.sp", values, RING_BLOCKS, ["supply"], [RING_TAP_FILE])
    except ng.SimError as exc:
        if aborted(runs.folder / f"{name}.log"):
            raise StepAbort(f"{name} aborted at {max_step * 1e12:.2f} ps") from exc
        raise
    record = runs.folder / f"{name}_tap.txt"
    (runs.folder / RING_TAP_FILE).replace(record)
    edges = tap_edges(record, got["supply"] / 2, RING_START + LEVELS_A_RUN * level)
    return staircase_frequencies(edges, len(chunk), RING_START, level, RING_SETTLE, RING_PERIODS)


def tap_edges(path, threshold, stop):
    """Times at which the tap crosses the threshold in either direction, from its wrdata record."""
    try:
        time, (value,) = wave.load_wrdata(path, 1, single_scale=True)
    except wave.MeasureError as exc:
        raise ng.SimError(str(exc)) from exc
    if time[-1] < stop * (1 - 1e-9):
        raise ng.SimError(f"{pathlib.Path(path).name} ends at {time[-1]:g} s, before the staircase "
                          f"ends at {stop:g} s")
    return crossings(time, value, threshold)


def crossings(time, value, threshold):
    """Linearly interpolated crossings of the threshold, rising and falling, in time order."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= threshold
    k = np.nonzero(above[:-1] != above[1:])[0]
    return time[k] + (threshold - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def staircase_frequencies(edges, count, start, step, settle, periods):
    """Frequency on each level of a staircase from the tap's crossings in either direction.

    Each level counts 2 x periods + 1 crossings from its settling time, which spans both
    phases of the divide-by-2, and the last of them must fall inside the level.
    """
    edges = np.asarray(edges, float)
    out = []
    for k in range(count):
        after = edges[edges >= start + k * step + settle]
        if len(after) < 2 * periods + 1:
            raise LevelTooShort(f"no period measured on level {k}")
        span, last = after[2 * periods] - after[0], after[2 * periods]
        if last > start + (k + 1) * step:
            raise LevelTooShort(f"{periods} periods on level {k} run past the level's end")
        out.append(periods / span)
    return out


def ring_table(folder, levels=RING_LEVELS, bands=range(BANDS), steps=None):
    """Every band's tuning curve, every band at one step; a band that fails does not stop the others.

    The bands run from the top down, because the fastest band sets the step and aborts
    first. An abort, or a band too fast for the step, starts the table again at the next
    step that fits, so that both bands of every overlap pair share a step.
    """
    runs = as_runs(folder)
    remaining = list(steps or ring_steps())
    while remaining:
        step = remaining.pop(0)
        table, failures, again = {}, [], None
        for band in sorted(bands, reverse=True):
            try:
                table[band] = ring_points(runs, band, levels, step)
            except StepAbort as exc:
                again = f"{exc}"
                break
            except ng.SimError as exc:
                reason = str(exc).splitlines()[0]
                failures.append(f"band {band}: {reason}")
                print(f"band {band:2d}: failed at {step * 1e12:.2f} ps, {reason}", flush=True)
                continue
            text = " ".join(f"{f / 1e9:.4f}" for f in table[band])
            print(f"band {band:2d}: {text} GHz at {step * 1e12:.2f} ps", flush=True)
            fitting = step_for(max(table[band]), [step, *remaining])
            if fitting < step:
                again = f"band {band} at {max(table[band]) / 1e9:.3f} GHz takes {fitting * 1e12:.2f} ps steps"
                remaining = [s for s in remaining if s <= fitting]
                break
        if again:
            if not remaining:
                raise ng.SimError(f"ring table: {again}, the smallest step")
            print(f"ring table: {again}, every band again at {remaining[0] * 1e12:.2f} ps", flush=True)
            continue
        if failures:
            raise ng.SimError("ring table incomplete; " + "; ".join(failures))
        print(f"ring table: every band at {step * 1e12:.2f} ps", flush=True)
        return dict(sorted(table.items()))
    raise ng.SimError("ring table: no step to run")


def preset_point(table, levels, target=TARGET_HZ, centre=CENTRE):
    """Band nearest the target at the window centre, and the level that reaches it there."""
    def at_centre(band):
        return interpolate(levels, table[band], centre)

    band = min(table, key=lambda b: abs(at_centre(b) - target))
    freqs = table[band]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ng.SimError(f"band {band} does not tune upwards")

    # Take a target beyond the band's reach at the window's end, where the loop would
    # rail, so that the bench still gives its other figures and the model its cal_fail
    if not freqs[0] <= target <= freqs[-1]:
        level = levels[0] if target < freqs[0] else levels[-1]
        print(f"band {band} runs {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz and does not reach "
              f"{target / 1e9:.4f} GHz; its point is taken at {level:.3f} V", flush=True)
    else:
        level = interpolate(freqs, levels, target)
    return band, min(max(level, 0.225), 0.425)


def interpolate(xs, ys, x):
    """Linear interpolation inside increasing xs; outside them is an error."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ng.SimError("interpolation needs two or more points")
    for k in range(len(xs) - 1):
        if xs[k] >= xs[k + 1]:
            raise ng.SimError("interpolation points must increase")
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise ng.SimError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")


# Pump tables

PUMP_BLOCKS = ["bias", "cp", "lpf"]


def code_values(code):
    if not 0 <= code <= 31:
        raise ng.SimError(f"no pump code {code}")
    return {f"code{k}": b for k, b in enumerate(bits(code, 5))}


def pump_current(folder, code, levels=PUMP_LEVELS):
    """Up and down current (both positive) into vctrl held at each level, six levels a run."""
    runs = as_runs(folder)
    up, down = [], []
    for first in range(0, len(levels), 6):
        chunk = list(levels[first:first + 6])
        padded = chunk + [chunk[-1]] * (6 - len(chunk))
        values = code_values(code)
        values.update({f"level{k}": float(v) for k, v in enumerate(padded)})
        names = [f"up{k}" for k in range(6)] + [f"dn{k}" for k in range(6)]
        got = runs.measure(f"pump_c{code:02d}_{first // 6}", "model_pump.sp", values, PUMP_BLOCKS, names)
        up += [got[f"up{k}"] for k in range(len(chunk))]
        down += [got[f"dn{k}"] for k in range(len(chunk))]
    return up, down


def pump_tables(folder, codes=range(1, 32), levels=PUMP_LEVELS):
    up, down = {}, {}
    for code in codes:
        up[code], down[code] = pump_current(folder, code, levels)
        print(f"code {code:2d}: up " + " ".join(f"{i * 1e6:6.2f}" for i in up[code])
              + " uA, down " + " ".join(f"{i * 1e6:6.2f}" for i in down[code]) + " uA", flush=True)
    return up, down


# Bias start and preset

HOLD_BLOCKS = ["bias", "cp", "lpf", "ring", "track"]
CALIBRATION_CODE = 3
PRESET_BAND_V = 5e-3
# The ring legs settle within 1 % in at most 140 ns (ss, -20 C) and C1 in 70 ns (ss). The
# start-up run goes on to 250 ns, and the preset run to C1's 150 ns limit after hold.
# Steps of 25 ps abort at the en edge at ff.
BIAS_EDGE_S, BIAS_STOP_S, PRESET_STOP_S, BIAS_MAX_STEP = 10e-9, 250e-9, 160e-9, 20e-12


def preset_time_constant(settle, start_error, band=PRESET_BAND_V):
    """Time constant of the one exponential that enters the band at the same time as vc1."""
    if not settle > 0 or not start_error > band > 0:
        raise ng.SimError("the preset settling needs a positive time and a start outside its band")
    return settle / math.log(start_error / band)


def hold_path(folder):
    """Preset level, hold path resistance, and the final bias and ring leg currents, all with hold high."""
    runs = as_runs(folder)
    values = code_values(CALIBRATION_CODE)
    values["iforce"] = CALIBRATION_CODE * 4.5e-6
    return runs.measure("hold", "model_hold.sp", values, HOLD_BLOCKS,
                        ["vpre0", "hold_ohm", "buffer_ohm", "nfinal", "pfinal", "legsfinal"])


def bias_preset(folder):
    """vpre_v, hold_ohm, bias_start_s and preset_tau_s."""
    figures = bias_preset_figures(folder)
    return {key: figures[key] for key in ("vpre_v", "hold_ohm", "bias_start_s", "preset_tau_s")}


def bias_preset_figures(folder, preset_stop=PRESET_STOP_S):
    """The figures of bias_preset, with the preset buffer's resistance and C1's settling time."""
    runs = as_runs(folder)
    dc = hold_path(runs)
    for name in ("nfinal", "pfinal", "legsfinal"):
        if not dc[name] > 0:
            raise ng.SimError(f"{name} is not positive with en high")
    values = {"nfinal": dc["nfinal"], "pfinal": dc["pfinal"], "legsfinal": dc["legsfinal"],
              "vprefinal": dc["vpre0"], "ten": BIAS_EDGE_S, "tstop": BIAS_STOP_S, "maxstep": BIAS_MAX_STEP}
    got = runs.measure("bias", "model_bias.sp", values, HOLD_BLOCKS,
                       ["nstart", "pstart", "legsstart", "nend", "pend", "legsend"])
    if max(got["nend"], got["pend"], got["legsend"]) >= 0.01:
        raise ng.SimError("the bias or the ring legs are not within 1 % of their final current "
                          "at the end of the start-up run")
    values = {"vprefinal": dc["vpre0"], "thold": BIAS_EDGE_S, "tstop": preset_stop, "maxstep": BIAS_MAX_STEP}
    preset = runs.measure("preset", "model_preset.sp", values, PUMP_BLOCKS,
                          ["c1_start", "c1_settle", "c1_tau", "c1_end"])
    if preset["c1_end"] >= PRESET_BAND_V:
        raise ng.SimError(f"C1 is {preset['c1_end'] * 1e3:.1f} mV from the preset at the end of the run")
    settle = preset["c1_settle"] - BIAS_EDGE_S
    tau = preset_time_constant(settle, preset["c1_start"])
    out = {
        "vpre_v": dc["vpre0"],
        "hold_ohm": dc["hold_ohm"],
        "bias_start_s": max(got["nstart"], got["pstart"], got["legsstart"]) - BIAS_EDGE_S,
        "preset_tau_s": tau,
        "buffer_ohm": dc["buffer_ohm"],
        "preset_settle_s": settle,
        "references_start_s": max(got["nstart"], got["pstart"]) - BIAS_EDGE_S,
        "legs_start_s": got["legsstart"] - BIAS_EDGE_S,
    }
    print(f"vpre {out['vpre_v']:.4f} V, hold path {out['hold_ohm']:.1f} Ohm "
          f"(preset buffer {dc['buffer_ohm']:.1f} Ohm), bias copies {dc['nfinal'] * 1e6:.2f} "
          f"and {dc['pfinal'] * 1e6:.2f} uA, ring legs {dc['legsfinal'] * 1e3:.3f} mA", flush=True)
    print(f"within 1 % after en: nbias {(got['nstart'] - BIAS_EDGE_S) * 1e9:.2f} ns, "
          f"pbias {(got['pstart'] - BIAS_EDGE_S) * 1e9:.2f} ns, "
          f"ring legs {(got['legsstart'] - BIAS_EDGE_S) * 1e9:.2f} ns", flush=True)
    print(f"C1 within 5 mV of the preset {settle * 1e9:.1f} ns after hold, 1/e after "
          f"{(preset['c1_tau'] - BIAS_EDGE_S) * 1e9:.1f} ns, time constant {tau * 1e9:.1f} ns", flush=True)
    return out


# Detector

PFD_BLOCKS = ["pfd", "bias", "cp", "lpf"]
PFD_CODE = 14
PFD_FIRST, PFD_SPACING, PFD_LEAD = 0.3e-9, 2e-9, 1e-9
PFD_MAX_STEP = 1.5e-12


def pfd_reset(folder, up_current, code=PFD_CODE, vhold=CENTRE):
    """Reset pulse width for aligned edges, and reference edge to half the up current.

    up_current is the pump's static up current at this code and vhold.
    """
    runs = as_runs(folder)
    if not up_current > 0:
        raise ng.SimError("the up current must be positive")
    values = code_values(code)
    values.update(ihalf=0.5 * up_current, vhold=vhold, first=PFD_FIRST, spacing=PFD_SPACING,
                  lead=PFD_LEAD, maxstep=PFD_MAX_STEP)
    got = runs.measure("pfd", "model_pfd.sp", values, PFD_BLOCKS,
                       ["reset", "switching", "plateau", "up_rise", "dn_rise"])
    if not got["reset"] > 0:
        raise ng.SimError("up and dn did not overlap for aligned edges")
    if abs(got["plateau"] / up_current - 1) > 0.05:
        raise ng.SimError(f"the up pulse carries {got['plateau'] * 1e6:.2f} uA against "
                          f"{up_current * 1e6:.2f} uA static")
    print(f"reset pulse {got['reset'] * 1e12:.1f} ps (up rises {(got['up_rise'] - got['dn_rise']) * 1e12:+.1f} ps "
          f"from dn), reference edge to half the up current {got['switching'] * 1e12:.1f} ps", flush=True)
    return {"pfd_reset_s": got["reset"], "switching_s": got["switching"]}


# Divider

DIVIDER_BLOCKS = ["bias", "ring", "track", "div2", "div79", "pfd", "phase_buffer"]
DIVIDE = 16
SELECT = {"sel0": 1, "sel1": 0}
# The delay after 1.5 ns of settling is within 0.01 ps of that after 3 ns (tt)
DIVIDER_SETTLE, DIVIDER_CYCLES, DIVIDER_TAIL = 1.5e-9, 1, 0.5e-9
DIVIDER_MAX_STEP = 1.5e-12


def feedback_delays(span, edges, divide=DIVIDE):
    """Feedback edges after one tap edge, less whole VCO periods, and the VCO period.

    span holds divide x len(edges) VCO periods. Each delay is kept within half a period
    of the first, so that delays near a whole period do not split across it.
    """
    if not edges or not span > 0:
        raise ng.SimError("the divider run needs a feedback edge and a VCO period")
    period = span / (divide * len(edges))
    for a, b in zip(edges, edges[1:]):
        whole = (b - a) / period
        if abs(whole - divide) > 0.05:
            raise ng.SimError(f"feedback edges {whole:.3f} VCO periods apart, not {divide}")
    first = edges[0] % period
    delays = []
    for edge in edges:
        offset = (edge - edges[0]) % period
        if offset > period / 2:
            offset -= period
        delays.append(first + offset)
    return delays, period


def divider_delay(folder, band, vctrl):
    """Ring tap rising edge to feedback rising edge at N = 16, less whole VCO periods."""
    runs = as_runs(folder)
    values = {f"bit{k}": b for k, b in enumerate(bits(band, 4))}
    values.update(level=float(vctrl), settle=DIVIDER_SETTLE, cycles=DIVIDER_CYCLES, tail=DIVIDER_TAIL,
                  maxstep=DIVIDER_MAX_STEP, **SELECT)
    names = ["vco_span"] + [f"fb{k + 1}" for k in range(DIVIDER_CYCLES)]
    got = runs.measure("divider", "model_divider.sp", values, DIVIDER_BLOCKS, names)
    delays, period = feedback_delays(got["vco_span"], [got[f"fb{k + 1}"] for k in range(DIVIDER_CYCLES)])
    delay = (sum(delays) / len(delays)) % period
    print(f"divider: VCO {1 / period / 1e9:.4f} GHz, tap to feedback "
          + ", ".join(f"{d * 1e12:.1f}" for d in delays) + " ps less whole periods", flush=True)
    return delay


# Parameter file

SCALARS = ["corner", "ref_hz", "r_ohm", "c1_f", "c2_f", "vpre_v", "hold_ohm", "preset_tau_s",
           "bias_start_s", "pfd_reset_s", "divider_delay_s", "loop_delay_s"]
LISTS = ["ring_vctrl", "pump_vctrl", "pfd_charge_skew_s"]
# Net charge a reference cycle against pfd_charge_skew_s, one table a rate
CHARGE_TABLES = ["pfd_charge_c_n14", "pfd_charge_c_n16", "pfd_charge_c_n18"]
TABLES = {"ring_band": "ring_vctrl", "pump_up": "pump_vctrl", "pump_dn": "pump_vctrl"}
REQUIRED_CODES = (1, 3, 14, 31)
# The step command starts from a given filter state with hold low, so a step file
# may leave out the bias and preset, which only the start-up uses.
START_UP_KEYS = ["vpre_v", "hold_ohm", "preset_tau_s", "bias_start_s"]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParamError(f"{where}: '{text}' is not finite")
    return value


def _index(text, where, low, high):
    if not re.fullmatch(r"\d+", text) or not low <= int(text) <= high:
        raise ParamError(f"{where}: '{text}' is not an integer from {low} to {high}")
    return int(text)


def read_params(path, step=False):
    """Parse and check a parameter file; any fault raises ParamError naming the line.

    With `step`, the start-up keys may be missing, as in the files of the step command.
    """
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ParamError(f"{path}: unreadable ({exc})") from exc
    values = {name: {} for name in TABLES}
    lines_of = {}
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key in TABLES:
            if len(rest) < 2:
                raise ParamError(f"{where}: {key} needs an index and values")
            high = BANDS - 1 if key == "ring_band" else 31
            index = _index(rest[0], where, 0 if key == "ring_band" else 1, high)
            if index in values[key]:
                raise ParamError(f"{where}: {key} {index} is given twice")
            values[key][index] = [_number(w, where) for w in rest[1:]]
            lines_of[(key, index)] = number
            continue
        if key in values:
            raise ParamError(f"{where}: {key} is given twice")
        if key in LISTS:
            if len(rest) < 2:
                raise ParamError(f"{where}: {key} needs two or more levels")
            levels = [_number(w, where) for w in rest]
            if any(b <= a for a, b in zip(levels, levels[1:])):
                raise ParamError(f"{where}: {key} levels must increase")
            values[key] = levels
        elif key == "corner":
            if len(rest) != 1 or not re.fullmatch(r"[A-Za-z]\w*", rest[0]):
                raise ParamError(f"{where}: corner needs one name")
            values[key] = rest[0]
        elif key in CHARGE_TABLES:
            values[key] = [_number(w, where) for w in rest]
        elif key in SCALARS:
            if len(rest) != 1:
                raise ParamError(f"{where}: {key} takes one value, found {len(rest)}")
            values[key] = _number(rest[0], where)
        else:
            raise ParamError(f"{where}: unknown key {key}")
        lines_of[key] = number

    # every key, and tables that match their levels
    for key in SCALARS + LISTS + CHARGE_TABLES:
        if key not in values and not (step and key in START_UP_KEYS):
            raise ParamError(f"{path}: {key} is missing")
    skews = values["pfd_charge_skew_s"]
    if skews[0] > 0 or skews[-1] < 0:
        raise ParamError(f"{path}:{lines_of['pfd_charge_skew_s']}: pfd_charge_skew_s must span zero skew")
    for key in CHARGE_TABLES:
        if len(values[key]) != len(skews):
            raise ParamError(f"{path}:{lines_of[key]}: {key} has {len(values[key])} values "
                             f"for {len(skews)} skews of pfd_charge_skew_s")
    for key, levels in TABLES.items():
        for index, row in values[key].items():
            if len(row) != len(values[levels]):
                raise ParamError(f"{path}:{lines_of[(key, index)]}: {key} {index} has {len(row)} values "
                                 f"for {len(values[levels])} levels of {levels}")
    missing = sorted(set(range(BANDS)) - set(values["ring_band"]))
    if missing:
        raise ParamError(f"{path}: ring_band is missing for bands {missing}")
    for key in ("pump_up", "pump_dn"):
        missing = [c for c in REQUIRED_CODES if c not in values[key]]
        if missing:
            raise ParamError(f"{path}: {key} is missing for codes {missing}")
    if set(values["pump_up"]) != set(values["pump_dn"]):
        raise ParamError(f"{path}: pump_up and pump_dn cover different codes")
    return values


def format_params(values, comment):
    """Text of a parameter file, in the order of its definition."""
    def number(v):
        return f"{v:.6g}"

    missing = [key for key in SCALARS + LISTS + list(TABLES) + CHARGE_TABLES
               if key not in values and key not in START_UP_KEYS]
    if missing:
        raise ParamError(f"no values for {', '.join(missing)}")
    lines = [f"# {comment}"]
    for key in SCALARS[:9]:
        if key in START_UP_KEYS and key not in values:
            continue
        lines.append(f"{key} {values[key] if key == 'corner' else number(values[key])}")
    lines.append("ring_vctrl " + " ".join(number(v) for v in values["ring_vctrl"]))
    for band in sorted(values["ring_band"]):
        lines.append(f"ring_band {band} " + " ".join(number(v) for v in values["ring_band"][band]))
    lines.append("pump_vctrl " + " ".join(number(v) for v in values["pump_vctrl"]))
    for key in ("pump_up", "pump_dn"):
        for code in sorted(values[key]):
            lines.append(f"{key} {code} " + " ".join(number(v) for v in values[key][code]))
    for key in SCALARS[9:]:
        lines.append(f"{key} {number(values[key])}")
    for key in ["pfd_charge_skew_s"] + CHARGE_TABLES:
        lines.append(f"{key} " + " ".join(number(v) for v in values[key]))
    return "\n".join(lines) + "\n"


def write_params(path, values, comment=None, step=False):
    """Write the file, then read it back so that a file the model would refuse is never left.

    With `step`, a file for the step command, which may leave out the start-up keys.
    """
    if comment is None:
        comment = (f"Generated by benches/pll_blocks.py from the schematic block benches "
                   f"at corner {values['corner']}")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    trial = path.with_name(path.name + ".new")
    trial.write_text(format_params(values, comment))
    try:
        read_params(trial, step)
    except ParamError:
        trial.unlink()
        raise
    trial.replace(path)
    return path


# Detector and pump charge a cycle near zero skew

# Skews of the feedback edge after the reference edge at the detector inputs
CHARGE_SKEWS = [-10e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 10e-12]
RATE_DIVIDES = (14, 16, 18)
# The controller's calibration holds Icp R Kvco at 64 uA x 7 kOhm x 1.6 GHz/V
GAIN_PRODUCT = 64e-6 * 7e3 * 1.6e9
PUMP_LSB = 4.5e-6


def rate_lock_point(table, levels, divide):
    """Band, lock vctrl and pump code that the controller will choose at a rate, from the ring table."""
    band, level = preset_point(table, levels, divide * REF_HZ)
    row = table[band]
    k = max(1, min(len(levels) - 1, next((i for i, v in enumerate(levels) if v >= level), len(levels) - 1)))
    kvco = (row[k] - row[k - 1]) / (levels[k] - levels[k - 1])
    if not kvco > 0:
        raise ng.SimError(f"band {band} does not tune upwards near {level:.3f} V")
    code = int(round(GAIN_PRODUCT / (R_NOMINAL * ng.param("rscale") * kvco * PUMP_LSB)))
    return band, level, min(max(code, 1), 31)


def charge_tables(folder, table, levels):
    """Net pump charge a cycle against skew, at each rate's code and lock vctrl."""
    import pump_charge

    runs = as_runs(folder)
    values = {"pfd_charge_skew_s": list(CHARGE_SKEWS)}
    for divide in RATE_DIVIDES:
        band, level, code = rate_lock_point(table, levels, divide)
        charges = pump_charge.net_charge(runs, code, level, CHARGE_SKEWS)
        values[f"pfd_charge_c_n{divide}"] = list(charges)
        print(f"N = {divide}, band {band}, code {code}, {level:.4f} V: net charge a cycle "
              + " ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC at skews "
              + " ".join(f"{s * 1e12:+.0f}" for s in CHARGE_SKEWS) + " ps", flush=True)
    return values


def step_charge_tables(folder, code, vctrl):
    """The charge table at one code and vctrl, repeated for every rate, for a step file of one band."""
    import pump_charge

    runs = as_runs(folder)
    charges = list(pump_charge.net_charge(runs, code, vctrl, CHARGE_SKEWS))
    print(f"code {code}, {vctrl:.4f} V: net charge a cycle " + " ".join(f"{q * 1e15:+.3f}" for q in charges)
          + " fC at skews " + " ".join(f"{s * 1e12:+.0f}" for s in CHARGE_SKEWS) + " ps", flush=True)
    return {"pfd_charge_skew_s": list(CHARGE_SKEWS),
            **{f"pfd_charge_c_n{divide}": charges for divide in RATE_DIVIDES}}


# Whole corner

def measure_all(folder):
    """Every parameter of the model's file at the corner of the environment."""
    runs = as_runs(folder)
    corner = ng.corner_name()
    rscale, cscale = ng.param("rscale"), ng.param("cscale")
    values = {"corner": corner, "ref_hz": REF_HZ, "r_ohm": R_NOMINAL * rscale,
              "c1_f": C1_NOMINAL * cscale, "c2_f": C2_NOMINAL * cscale}
    parts = {}

    def part(name, action):
        before = runs.total()
        print(f"{name} at {corner}", flush=True)
        result = action()
        parts[name] = runs.total() - before
        print(f"{name}: {parts[name]:.1f} s of CPU", flush=True)
        return result

    values.update(part("bias and preset", lambda: bias_preset(runs)))
    up, down = part("pump tables", lambda: pump_tables(runs))
    values.update(pump_vctrl=PUMP_LEVELS, pump_up=up, pump_dn=down)
    centre_up = interpolate(PUMP_LEVELS, up[PFD_CODE], CENTRE)
    detector = part("detector", lambda: pfd_reset(runs, centre_up))
    table = part("ring table", lambda: ring_table(runs))
    values.update(ring_vctrl=RING_LEVELS, ring_band=table)
    band, level = preset_point(table, RING_LEVELS)
    delay = part("divider", lambda: divider_delay(runs, band, level))
    values.update(pfd_reset_s=detector["pfd_reset_s"], divider_delay_s=delay,
                  loop_delay_s=detector["switching_s"] + delay)
    values.update(part("pump charge", lambda: charge_tables(runs, table, RING_LEVELS)))
    print(f"all parts at {corner}: {runs.total():.1f} s of CPU", flush=True)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the loop model's parameters at the corner "
                                     "of SIGNOFF_CORNER (or signoff's environment) and write them.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR/blocks, "
                        "else build/pll_blocks/CORNER)")
    args = parser.parse_args(argv)
    if args.folder:
        folder = pathlib.Path(args.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "blocks"
    else:
        folder = ROOT / "build" / "pll_blocks" / ng.corner_name()
    try:
        values = measure_all(folder)
        path = write_params(args.out, values)
    except (ng.SimError, ParamError, kit_cells.KitError, OSError) as exc:
        print(f"pll_blocks failed: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
