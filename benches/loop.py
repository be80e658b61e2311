#!/usr/bin/python3
# Closed-loop lock bench
import csv
import os
import re
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import netlist_stats  # noqa: E402
import ngspice_run as ng  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

REF_PERIOD = 4e-9
TARGET_HZ = 4.0e9
DIVIDE = 16
SELECT = {"s1": 0, "s0": 1}
SETTLE_CYCLES = 40
AFTER_CYCLES = 40
END_CYCLES = 16
STEP = 100e-12
START_LEAD = 50e-12
EDGE = 20e-12
MAX_STEP = 1.5e-12
OSC_STOP = 5e-9
START_IGNORE = 0.5e-9
SPLIT_FIRST_EDGE = 1e-9
LOCK_CYCLES = 10
LOCK_OFFSET = 20e-12
# Judge only errors above the static phase offset that pump mismatch leaves
# (2.9 ps at tt and 4.9 ps at ss in the pump check), with margin.
CORRECTION_THRESHOLD = 10e-12
OSC_SETTLE = 2e-9

# The transient starts from initial conditions (uic): the operating point of the
# whole loop does not converge with the dynamic divider, and the loop's own state
# is preset anyway. Runs with the transistor ring and a divider abort with
# "timestep too small" at 5 ps, and at ff also at 2 ps, so they take 1.5 ps.
# The settling run has no transistor ring and takes 5 ps. KLU tripled its iterations.
OPTIONS = ".option method=trap reltol=1e-4"
SETTLING_STEP = 5e-12

# Loop gain held at the nominal Icp R Kvco of 64 uA x 7 kOhm x 1.6 GHz/V
GAIN_PRODUCT = 64e-6 * 7e3 * 1.6e9
R_NOMINAL = 7e3
PUMP_LSB = 4.5e-6
# C1/C2 of the loop filter, 30 pF and 0.75 pF
C1_OVER_C2 = 40.0

BLOCKS = ["bias", "pfd", "cp", "lpf", "ring", "div2", "div79", "phase_buffer"]
KIT_CELL_BLOCKS = ["pfd", "div79"]


def block_files():
    """Transistor views, with behavioural stand-ins named in ROAVEL_BEHAVIOURAL for design runs."""
    behavioural = [b for b in os.environ.get("ROAVEL_BEHAVIOURAL", "").split(",") if b]
    if behavioural and os.environ.get("SIGNOFF_NETLIST"):
        raise ng.SimError("behavioural views are for design runs, never for sign-off")
    for name in behavioural:
        if not (ROOT / "benches" / "behavioural" / f"{name}.sp").exists():
            raise ng.SimError(f"no behavioural view of {name}")
    files = []
    for name in BLOCKS:
        if name in behavioural:
            files.append(f"benches/behavioural/{name}.sp")
        else:
            files.append(f"spice/{name}.sp")
    return files, behavioural


def netlist(folder, files, behavioural):
    """Include lines for the blocks, and the files that hold their subcircuits."""
    lines = ng.netlist_lines(files)
    paths = [l.split(None, 1)[1] for l in lines]
    if not os.environ.get("SIGNOFF_NETLIST"):
        kit_users = [str(ROOT / f"spice/{b}.sp") for b in KIT_CELL_BLOCKS if b not in behavioural]
        if kit_users:
            import kit_cells
            out = folder / "kit_cells.sp"
            kit_cells.kit_cells_netlist(kit_cells.cells_in_spice(kit_users), str(out))
            paths.append(str(out))
    paths.append(str(ROOT / "benches" / "loads" / "sampler_clock_load.sp"))
    paths.append(str(ROOT / "spice" / "pll.sp"))
    return [f".include {p}" for p in dict.fromkeys(paths)], list(dict.fromkeys(paths))


def device_count(deck, paths):
    """Transistors in a deck: its top-level devices and instances through the included subcircuits."""
    text = "\n".join(pathlib.Path(p).read_text() for p in paths)
    top = [l for l in deck.splitlines() if l[:1].lower() in ("x", "n")]
    return netlist_stats.count_in_deck(text, top)


def digital(name, node, level, vdd):
    """Static control input through a 1 kOhm source resistance."""
    return [f"v{name} {node}_src 0 {vdd if level else 0}", f"r{name} {node}_src {node} 1k"]


def clock_loads():
    lines = []
    for phase in range(8):
        for sampler in range(4):
            lines.append(f"xload{phase}_{sampler} vddl 0 ck{phase} sampler_clock_load")
    return lines


def reference_driver(edges, vdd, stop):
    """PWL reference with real edges into a two-inverter driver of kit devices."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((stop + 1e-9, 0.0))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return [
        f"vrefsrc refsrc 0 pwl({text})",
        "rrefsrc refsrc refin 200",
        "nref1n refmid refin 0 0 nmos_lvt nfin=2 l=20n",
        "nref1p refmid refin vddq vddq pmos_lvt nfin=2 l=20n",
        "nref2n ref refmid 0 0 nmos_lvt nfin=4 l=20n",
        "nref2p ref refmid vddq vddq pmos_lvt nfin=4 l=20n",
        "cref ref 0 {cwire*cscale}",
    ]


def pll_deck(title, folder, files, behavioural, band, code, vctrl, edges, stop, outputs, initial):
    vdd = ng.param("vdd")
    lines = [f"* {title}", *ng.header_lines(), *netlist(folder, files, behavioural)[0],
             "vddq vddq 0 {vdd}", "vddl vddl 0 {vdd_lane}"]
    lines += digital("en", "en", 1, vdd)
    lines += digital("hold", "hold", 0, vdd) + digital("fup", "fup", 0, vdd) + digital("fdn", "fdn", 0, vdd)
    for bit in range(4):
        lines += digital(f"b{bit}", f"b{bit}", (band >> bit) & 1, vdd)
    for bit in range(5):
        lines += digital(f"icp{bit}", f"icp{bit}", (code >> bit) & 1, vdd)
    lines += digital("s0", "s0", SELECT["s0"], vdd) + digital("s1", "s1", SELECT["s1"], vdd)
    lines += reference_driver(edges, vdd, stop)
    lines.append("xpll vddq vddl 0 en ref b0 b1 b2 b3 s0 s1 icp0 icp1 icp2 icp3 icp4 hold fup fdn"
                 " ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb ckdiv2 vctrl vc1 up dn pll")
    lines += clock_loads()
    lines += [f".ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f} v(xpll.p0)=0 v(xpll.p4)={vdd}",
              *initial, OPTIONS,
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic",
              ".control", "set wr_singlescale", "run", "rusage all",
              f"wrdata {outputs} v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(title, files, behavioural, folder, band, vctrl, stop, initial, with_counter=False):
    """Ring with its taps, first divider, buffers and clock loads, tuned by a fixed vctrl."""
    vdd = ng.param("vdd")
    lines = [f"* {title}", *ng.header_lines(), *netlist(folder, files, behavioural)[0],
             "vddq vddq 0 {vdd}", "vddl vddl 0 {vdd_lane}",
             f"vctrlsrc vctrlsrc 0 {vctrl:.5f}", "rctrl vctrlsrc vctrl 7k"]
    lines += digital("en", "en", 1, vdd)
    for bit in range(4):
        lines += digital(f"b{bit}", f"b{bit}", (band >> bit) & 1, vdd)
    lines += ["xbias vddq 0 en nbias pbias vpre bias",
              "xring vddq 0 vctrl b0 b1 b2 b3 nbias p0 p1 p2 p3 p4 p5 p6 p7 tap ring",
              "xdiv2 vddq 0 tap ckdiv2 ckdiv2b div2"]
    if with_counter:
        lines += digital("s0", "s0", SELECT["s0"], vdd) + digital("s1", "s1", SELECT["s1"], vdd)
        lines.append("xdiv79 vddq 0 ckdiv2 s0 s1 fb div79")
    lines += [f"xbuf{k} vddl 0 p{k} ck{k} phase_buffer" for k in range(8)]
    lines += clock_loads()
    lines += [f".ic v(p0)=0 v(p4)={vdd}", *initial, OPTIONS,
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic",
              ".control", "set wr_singlescale", "run", "rusage all", "wrdata tap.txt v(tap)" + (" v(fb)" if with_counter else ""), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_pump_state(folder, files, behavioural, code, vctrl, cpu):
    """Operating point of bias, pump and filter with vctrl at its preset, for initial conditions."""
    vdd = ng.param("vdd")
    lines = ["* bias and pump operating point", *ng.header_lines(), *netlist(folder, files, behavioural)[0],
             "vddq vddq 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.5f}"]
    lines += digital("en", "en", 1, vdd)
    lines += digital("hold", "hold", 0, vdd) + digital("fup", "fup", 0, vdd) + digital("fdn", "fdn", 0, vdd)
    for bit in range(5):
        lines += digital(f"icp{bit}", f"icp{bit}", (code >> bit) & 1, vdd)
    lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
              "xbias vddq 0 en nbias pbias vpre bias",
              "xcp vddq 0 up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp",
              "xlpf vctrl vc1 0 lpf",
              OPTIONS, ".control", "op", "rusage all", "print all", ".endc", ".end"]
    log = ng.run(folder, "bias_pump_op", "\n".join(lines) + "\n")
    cpu.append(ng.cpu_seconds(log))
    state = {}
    for name, value in re.findall(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        name = name.lower()
        if name in ("nbias", "pbias", "vpre") or name.startswith(("xbias.", "xcp.")):
            state[name] = float(value)
    for needed in ("nbias", "pbias"):
        if needed not in state:
            raise ng.SimError(f"operating point of the bias gave no {needed}")
    return state


def initial_lines(state, prefix):
    """One .ic line a node, with the instance prefix of the deck that uses them."""
    return [f".ic v({prefix}{name})={value:.6f}" for name, value in sorted(state.items())]


def ring_frequency(folder, files, behavioural, band, vctrl, log_cpu, initial):
    stop = OSC_STOP
    name = f"osc_b{band}_v{int(round(vctrl * 1e4))}"
    log = ng.run(folder, name, oscillator_deck(name, files, behavioural, folder, band, vctrl, stop, initial),
                 expect=["tap.txt"])
    log_cpu.append(ng.cpu_seconds(log))
    time, (tap,) = measure.load_wrdata(folder / "tap.txt", 1, single_scale=True)
    freq = measure.frequency(time, tap, ng.param("vdd") / 2, OSC_SETTLE, stop)
    print(f"band {band} vctrl {vctrl:.4f} V: {freq / 1e9:.4f} GHz", flush=True)
    return freq


def find_preset(folder, files, behavioural, cpu, initial):
    """Band by binary search at the window centre, then vctrl for the target by secant steps.

    Returns the band, the vctrl preset, its frequency, the slope, and every
    (vctrl, frequency) point measured in the chosen band.
    """
    centre = 0.325
    measured = {}

    def frequency_at(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in measured:
            measured[key] = ring_frequency(folder, files, behavioural, band, vctrl, cpu, initial)
        return measured[key]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if frequency_at(trial, centre) <= TARGET_HZ:
            band = trial
    # keep the nearer of the found band and its upper neighbour
    low = frequency_at(band, centre)
    if band < 15:
        high = frequency_at(band + 1, centre)
        if abs(high - TARGET_HZ) < abs(low - TARGET_HZ):
            band, low = band + 1, high
    v0, f0 = centre, low
    v1 = centre + (0.025 if f0 < TARGET_HZ else -0.025)
    f1 = frequency_at(band, v1)
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        raise ng.SimError(f"ring frequency does not rise with vctrl in band {band}")
    # refine with the slope of the two spaced points; close points only add edge noise
    for _ in range(2):
        v2 = v1 + (TARGET_HZ - f1) / kvco
        if not 0.15 < v2 < 0.50:
            raise ng.SimError(f"vctrl for {TARGET_HZ / 1e9} GHz in band {band} is {v2:.3f} V, off the window")
        f2 = frequency_at(band, v2)
        v1, f1 = v2, f2
    points = sorted((v, f) for (b, v), f in measured.items() if b == band)
    return band, v1, f1, kvco, points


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
        raise ng.SimError("the tuning fit needs two distinct vctrl points")
    return f0, k1, k2


def divider_delay(folder, files, behavioural, band, vctrl, cpu, initial):
    """Ring tap to feedback delay, modulo one VCO period, from the ring and both dividers."""
    stop = 7e-9
    deck = oscillator_deck("divider delay", files, behavioural, folder, band, vctrl, stop, initial,
                           with_counter=True)
    log = ng.run(folder, "divider_delay", deck, expect=["tap.txt"])
    cpu.append(ng.cpu_seconds(log))
    time, (tap, fb) = measure.load_wrdata(folder / "tap.txt", 2, single_scale=True)
    half = ng.param("vdd") / 2
    tap_edges = measure.crossings(time, tap, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    fb_edges = fb_edges[fb_edges > OSC_SETTLE]
    if len(fb_edges) == 0 or len(tap_edges) < 2:
        raise ng.SimError("no settled feedback edge in the divider delay run")
    edge = fb_edges[0]
    before = tap_edges[tap_edges < edge]
    if len(before) == 0:
        raise ng.SimError("no ring tap edge before the feedback edge")
    return edge - before[-1]


def first_feedback_edge(folder, files, behavioural, band, code, vctrl, cpu, initial):
    """Run the loop with no reference edge and return the first feedback rising edge."""
    stop = 3e-9
    deck = pll_deck("loop start", folder, files, behavioural, band, code, vctrl, [], stop, "start.txt", initial)
    log = ng.run(folder, "loop_start", deck, expect=["start.txt"])
    cpu.append(ng.cpu_seconds(log))
    time, (ref, fb, _, _, _, _) = measure.load_wrdata(folder / "start.txt", 6, single_scale=True)
    edges = measure.crossings(time, fb, ng.param("vdd") / 2, "rise")
    # skip the power-up glitch of the divider
    edges = edges[edges > START_IGNORE]
    if len(edges) == 0:
        raise ng.SimError(f"the divider gave no feedback edge in {stop * 1e9:.0f} ns")
    return edges[0]


def phase_errors(folder, outputs, total):
    """Feedback minus reference edge at the detector, one a reference cycle.

    The filter's charge is read as the capacitance-weighted mean of vc1 and
    vctrl, half a period before each reference edge and once half a period
    after the last, where the pump is idle. vctrl alone would still be
    settling through R C2 (5 ns) from the last pulse.
    """
    time, (ref, fb, vc, v1, up, dn) = measure.load_wrdata(folder / outputs, 6, single_scale=True)
    half = ng.param("vdd") / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    if len(ref_edges) != total:
        raise ng.SimError(f"{len(ref_edges)} reference edges at the detector, {total} driven")
    error = measure.phase_error(ref_edges, fb_edges, REF_PERIOD)
    quiet = np.append(ref_edges - REF_PERIOD / 2, ref_edges[-1] + REF_PERIOD / 2)
    if quiet[-1] > time[-1]:
        raise ng.SimError("the run ends before the last filter sample")
    charge = (C1_OVER_C2 * v1 + vc) / (C1_OVER_C2 + 1)
    return ref_edges, fb_edges, error, np.interp(np.maximum(quiet, 0.0), time, charge)


def write_trajectory(path, ref_edges, error, vctrl):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_s", "phase_error_ps", "filter_after_v"])
        for k, (t, e, v) in enumerate(zip(ref_edges, error, vctrl[1:])):
            writer.writerow([k, f"{t:.6e}", f"{e * 1e12:.3f}", f"{v:.5f}"])


def settling_edges(first_feedback):
    """Reference edges: a lead at the start, 40 cycles to settle, then a 100 ps phase step."""
    start = first_feedback - START_LEAD
    total = SETTLE_CYCLES + AFTER_CYCLES
    return [start + k * REF_PERIOD + (STEP if k >= SETTLE_CYCLES else 0.0) for k in range(total)]


def settling_figures(error):
    before = error[SETTLE_CYCLES - END_CYCLES:SETTLE_CYCLES]
    return {
        "phase_error_start_ps": error[0] * 1e12,
        "phase_error_before_step_ps": np.max(np.abs(before)) * 1e12,
        "step_peak_ps": np.max(np.abs(error[SETTLE_CYCLES:])) * 1e12,
        "phase_error_end_ps": np.max(np.abs(error[-END_CYCLES:])) * 1e12,
    }


def split_deck(folder, files, fit, delay, code, vctrl, edges, stop, theta0, initial, max_step):
    """Settling run: transistor bias, detector, pump and filter around the fitted oscillator."""
    vdd = ng.param("vdd")
    f0, k1, k2 = fit
    lines = ["* settling run with behavioural oscillator and divider", *ng.header_lines(),
             *netlist(folder, files, [])[0],
             f".include {ROOT / 'benches' / 'behavioural' / 'oscdiv.sp'}",
             "vddq vddq 0 {vdd}"]
    lines += digital("en", "en", 1, vdd)
    lines += digital("hold", "hold", 0, vdd) + digital("fup", "fup", 0, vdd) + digital("fdn", "fdn", 0, vdd)
    for bit in range(5):
        lines += digital(f"icp{bit}", f"icp{bit}", (code >> bit) & 1, vdd)
    lines += reference_driver(edges, vdd, stop)
    lines += ["xbias vddq 0 en nbias pbias vpre bias",
              "xpfd vddq 0 ref fb up upb dn dnb pfd",
              "xcp vddq 0 up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp",
              "xlpf vctrl vc1 0 lpf",
              f"xosc vddq 0 vctrl fb oscdiv f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0={vctrl:.5f}"
              f" n={DIVIDE} delay={delay:.4e} fnom={TARGET_HZ:.4e}",
              f".ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}"
              f" v(xosc.x)={np.cos(theta0):.6f} v(xosc.y)={np.sin(theta0):.6f}",
              *initial, OPTIONS,
              f".tran 1p {stop:.6e} 0 {max_step:.1e} uic",
              ".control", "set wr_singlescale", "run", "rusage all",
              "wrdata split.txt v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_run(folder, files, fit, delay, code, vctrl, cpu, initial):
    """The loop with the fitted oscillator and divider, from a preset with a phase error."""
    # start the oscillator so that its first feedback edge falls at SPLIT_FIRST_EDGE
    omega = 2 * np.pi * TARGET_HZ / DIVIDE
    theta0 = 2 * np.pi * delay * TARGET_HZ / DIVIDE - omega * SPLIT_FIRST_EDGE
    edges = settling_edges(SPLIT_FIRST_EDGE)
    stop = edges[-1] + 0.6 * REF_PERIOD
    deck = split_deck(folder, files, fit, delay, code, vctrl, edges, stop, theta0, initial, SETTLING_STEP)
    log = ng.run(folder, "settling", deck, expect=["split.txt"])
    cpu.append(ng.cpu_seconds(log))
    ref_edges, _, error, vctrl_at = phase_errors(folder, "split.txt", len(edges))
    write_trajectory(folder / "phase_error.csv", ref_edges, error, vctrl_at)
    return error, vctrl_at, deck


def in_lock_run(folder, files, band, code, vctrl, cpu, initial):
    """Ten reference cycles of the whole transistor loop, started in lock with the reference early."""
    first = first_feedback_edge(folder, files, [], band, code, vctrl, cpu, initial)
    edges = [first - LOCK_OFFSET + k * REF_PERIOD for k in range(LOCK_CYCLES)]
    stop = edges[-1] + REF_PERIOD - 0.2e-9
    deck = pll_deck("ten cycles in lock", folder, files, [], band, code, vctrl, edges, stop, "inlock.txt", initial)
    log = ng.run(folder, "inlock", deck, expect=["inlock.txt"])
    cpu.append(ng.cpu_seconds(log))
    ref_edges, fb_edges, error, vctrl_at = phase_errors(folder, "inlock.txt", LOCK_CYCLES)
    # every reference edge must have exactly one feedback edge; the power-up glitch is not counted
    window_start = max(ref_edges[0] - REF_PERIOD / 2, START_IGNORE)
    count_error = measure.count_in_window(fb_edges, window_start, ref_edges[-1] + REF_PERIOD / 2) - LOCK_CYCLES
    judged, right = measure.correction_sign(error, vctrl_at, CORRECTION_THRESHOLD)
    correction_ok = int(right)
    print(f"in-lock run: {judged} cycles with a phase error of {CORRECTION_THRESHOLD * 1e12:.0f} ps or more, "
          f"vctrl corrected the right way in {'all' if right else 'not all'} of them", flush=True)
    return count_error, correction_ok, error, vctrl_at, deck, ng.iterations(log), cpu[-1]


def main():
    folder = ng.run_folder()
    files, behavioural = block_files()
    whole = os.environ.get("ROAVEL_LOOP") == "whole"
    cpu = []
    print(f"loop bench at {ng.corner_name()}, behavioural views: {behavioural or 'none'}", flush=True)

    state = bias_pump_state(folder, files, behavioural, 14, 0.325, cpu)
    bias_only = initial_lines({k: v for k, v in state.items() if not k.startswith("xcp.")}, "")
    band, vctrl, freq, kvco, points = find_preset(folder, files, behavioural, cpu, bias_only)
    rscale = ng.param("rscale")
    code = int(round(GAIN_PRODUCT / (R_NOMINAL * rscale * kvco * PUMP_LSB)))
    code = min(max(code, 1), 31)
    print(f"preset band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, "
          f"Kvco {kvco / 1e9:.3f} GHz/V, pump code {code}", flush=True)
    figures = {"preset_band": band, "preset_vctrl_v": vctrl, "pump_code": code, "kvco_ghz_per_v": kvco / 1e9}

    pump_state = bias_pump_state(folder, files, behavioural, code, vctrl, cpu)
    if whole:
        # whole transistor loop, a design run longer than the bench's minutes
        first_fb = first_feedback_edge(folder, files, behavioural, band, code, vctrl, cpu,
                                       initial_lines(pump_state, "xpll."))
        edges = settling_edges(first_fb)
        stop = edges[-1] + 0.6 * REF_PERIOD
        deck = pll_deck("closed loop", folder, files, behavioural, band, code, vctrl, edges, stop,
                        "loop.txt", initial_lines(pump_state, "xpll."))
        log = ng.run(folder, "loop", deck, expect=["loop.txt"])
        cpu.append(ng.cpu_seconds(log))
        ref_edges, _, error, vctrl_at = phase_errors(folder, "loop.txt", len(edges))
        write_trajectory(folder / "phase_error.csv", ref_edges, error, vctrl_at)
        figures.update(settling_figures(error))
        devices = device_count(deck, netlist(folder, files, behavioural)[1])
        figures.update({"loop_devices": devices, "loop_cpu_s": cpu[-1],
                        "device_eval_us": cpu[-1] / (ng.iterations(log) * devices) * 1e6})
    else:
        fit = tuning_fit(points, vctrl)
        delay = divider_delay(folder, files, behavioural, band, vctrl, cpu, bias_only)
        print(f"fitted oscillator: {fit[0] / 1e9:.4f} GHz, {fit[1] / 1e9:.3f} GHz/V, "
              f"{fit[2] / 1e9:.3f} GHz/V2; divider delay {delay * 1e12:.1f} ps", flush=True)
        error, vctrl_at, _ = settling_run(folder, files, fit, delay, code, vctrl, cpu,
                                          initial_lines(pump_state, ""))
        figures.update(settling_figures(error))
        figures["divider_delay_ps"] = delay * 1e12
        figures["settling_cpu_s"] = cpu[-1]
        count_error, correction_ok, _, _, deck, iterations, lock_cpu = in_lock_run(
            folder, files, band, code, vctrl, cpu, initial_lines(pump_state, "xpll."))
        devices = device_count(deck, netlist(folder, files, behavioural)[1])
        figures.update({"inlock_count_error": count_error, "inlock_correction_ok": correction_ok,
                        "loop_devices": devices, "inlock_cpu_s": lock_cpu,
                        "device_eval_us": lock_cpu / (iterations * devices) * 1e6})
    figures["cpu_s"] = sum(cpu)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimError, measure.MeasureError, netlist_stats.NetlistError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
