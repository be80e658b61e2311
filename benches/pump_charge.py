# Pump charge a reference cycle from the detector
import math
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402

BLOCKS = ["bias", "pfd", "cp", "lpf"]
TEMPLATE = "pump_charge.sp"
PERIOD = 1 / pll_blocks.REF_HZ
# The edges come every 1.25 ns, not every reference period. The pump carries
# only its idle current from 1 ns after an edge on, so the rest of the reference
# cycle is counted at the idle current that ends each window, which saves two
# thirds of a run.
SPACING = 1.25e-9
IDLE_SPAN = 0.2e-9
# One aligned cycle ahead of the measured ones gives every pump node its pulse history
SETTLE_CYCLES = 1
FIRST_EDGE = 0.3e-9
EDGE = 20e-12
WINDOW_LEAD = 0.25e-9
MAX_SKEW = 0.2e-9
# 5 ps steps stopped the run at ff. 3.5 ps held there but moved the charge by up
# to 0.07 fC against 1.5 ps, and 2.5 ps by at most 0.017 fC.
MAX_STEP = 2.5e-12
SKEW_TOLERANCE = 0.5e-12
COLUMNS = ["i(vprobe)", "v(refs)", "v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)"]
DATA_FILE = "pump_charge.dat"


def source_edges(skews, settle=SETTLE_CYCLES, first=FIRST_EDGE, spacing=SPACING):
    """Rising edge times of the reference and feedback sources, settling cycles first."""
    for skew in skews:
        if not math.isfinite(skew) or abs(skew) > MAX_SKEW:
            raise ng.SimError(f"skew {skew!r} s is outside +-{MAX_SKEW * 1e12:.0f} ps")
    ref = [first + k * spacing for k in range(settle + len(skews))]
    fb = [t + s for t, s in zip(ref, [0.0] * settle + list(skews))]
    return ref, fb


def pwl(edges, vdd, spacing=SPACING, edge=EDGE):
    """A PWL clock with one rising edge at each time, high for half the spacing."""
    points = ["0 0"]
    for t in edges:
        high = t + spacing / 2
        points += [f"{t:.6e} 0", f"{t + edge:.6e} {vdd:.6g}", f"{high:.6e} {vdd:.6g}",
                   f"{high + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(runs, code, vctrl, ref, fb, vdd, template=TEMPLATE):
    """The pump deck with its sources and the waveforms it writes."""
    values = pll_blocks.code_values(code)
    stop = ref[-1] + SPACING - WINDOW_LEAD + 0.1e-9
    values.update(vstart=float(vctrl), tstop=stop, maxstep=MAX_STEP)
    text = pll_blocks.deck_text(runs.folder, template, values, BLOCKS)
    sources = ["* reference and feedback sources with 20 ps edges",
               f"vrefsrc refs 0 {pwl(ref, vdd)}",
               f"vfbsrc fbs 0 {pwl(fb, vdd)}"]
    output = ["set wr_singlescale", f"wrdata {DATA_FILE} " + " ".join(COLUMNS)]
    head, marker, tail = text.partition("\n.control\nrun\n")
    if not marker:
        raise ng.SimError(f"{TEMPLATE} has no .control block that starts with run")
    return "\n".join([head, *sources, ".control", "run", *output]) + "\n" + tail


def run_deck(runs, name, text):
    """Run a deck in the runs' folder and book its CPU time there."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = ng.run(runs.folder, name, text, expect=[DATA_FILE])
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        runs.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log


def load(path):
    time, columns = measure.load_wrdata(path, len(COLUMNS), single_scale=True)
    return time, dict(zip(["i", "refs", "ref", "fb", "up", "upb", "dn", "dnb"], columns))


def one_edge(time, wave, level, edge, start, stop, label):
    found = measure.crossings(time, wave, level, edge)
    found = found[(found >= start) & (found < stop)]
    if len(found) != 1:
        raise measure.MeasureError(f"{label}: {len(found)} {edge} edges between "
                                   f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns, expected one")
    return float(found[0])


def charge(time, current, start, stop):
    """Trapezoidal integral of the current over [start, stop], the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]])
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def cycles(time, waves, vdd, ref, skews, spacing=SPACING, period=PERIOD):
    """Charge, skew at the detector inputs and detector timing of each measured cycle.

    ref holds the reference source's edge times, settling cycles first, and the
    last len(skews) of them are measured. The two drivers are alike, so the
    feedback source is offset by the skew itself, and the skew that reaches the
    detector inputs is measured and must match it. Each cycle's window starts
    WINDOW_LEAD before the reference edge at the detector, that
    is the source edge plus the measured driver delay.
    """
    if len(skews) < 1 or len(ref) < len(skews) + 1:
        raise measure.MeasureError("a run needs a settling cycle and a measured one")
    half = vdd / 2
    out = []
    for k, skew in enumerate(skews):
        source = ref[len(ref) - len(skews) + k]

        # Time the reference driver from its source
        start = source - WINDOW_LEAD
        stop = start + spacing
        ref_in = one_edge(time, waves["ref"], half, "rise", start, stop, "ref")
        delay = ref_in - one_edge(time, waves["refs"], half, "rise", start, stop, "ref source")
        fb_in = one_edge(time, waves["fb"], half, "rise", start, stop, "fb")
        if abs(fb_in - ref_in - skew) > SKEW_TOLERANCE:
            raise measure.MeasureError(
                f"skew at the detector is {(fb_in - ref_in) * 1e12:.2f} ps against "
                f"{skew * 1e12:.2f} ps set")

        # Sum the window's charge and the idle current over the rest of the cycle
        window = ref_in - WINDOW_LEAD
        end = window + spacing
        idle = charge(time, waves["i"], end - IDLE_SPAN, end) / IDLE_SPAN
        q = charge(time, waves["i"], window, end) + idle * (period - spacing)

        # Time the switch drivers
        timing = {}
        for name, comp in (("up", "upb"), ("dn", "dnb")):
            rise = one_edge(time, waves[name], half, "rise", window, end, name)
            fall = one_edge(time, waves[name], half, "fall", window, end, name)
            comp_fall = one_edge(time, waves[comp], half, "fall", window, end, comp)
            comp_rise = one_edge(time, waves[comp], half, "rise", window, end, comp)
            if not fall > rise:
                raise measure.MeasureError(f"{name} falls before it rises")
            inside = (time >= rise) & (time <= fall)
            timing[f"{name}_s"] = fall - rise
            timing[f"{name}_lag_s"] = max(abs(comp_fall - rise), abs(comp_rise - fall))
            timing[f"{name}_peak"] = float(np.max(waves[name][inside])) / vdd if inside.any() else 0.5
        out.append({"charge": q, "idle_current": idle, "skew": fb_in - ref_in,
                    "driver_delay": delay, **timing})
    return out


def pump_cycles(runs, code, vctrl, skews, name=None):
    """Measured cycles of one detector, pump and filter run (see cycles)."""
    skews = [float(s) for s in skews]
    if not skews:
        raise ng.SimError("no skew to measure")
    vdd = ng.param("vdd")
    ref, fb = source_edges(skews)
    name = name or f"pump_c{code:02d}_{int(round(vctrl * 1000)):03d}mv"
    run_deck(runs, name, deck(runs, code, vctrl, ref, fb, vdd))
    time, waves = load(runs.folder / DATA_FILE)
    return cycles(time, waves, vdd, ref, skews)


def net_charge(runs, code, vctrl, skews):
    """Net pump charge into the filter a reference cycle (C, positive raises vctrl) at each skew.

    skew is the feedback edge less the reference edge at the detector inputs (s,
    positive when feedback lags). One transient of bias, detector, pump and
    filter, with hold low and the filter starting at vctrl. Each cycle's charge
    lands on C2 first and moves vctrl by about 1.3 mV a femtocoulomb before the
    next edge, so a run should hold skews of a few tens of picoseconds at most.
    """
    return [c["charge"] for c in pump_cycles(runs, code, vctrl, skews)]
