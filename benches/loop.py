#!/usr/bin/python3
# Closed-loop lock bench
import csv
import os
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
AFTER_CYCLES = 60
END_CYCLES = 16
STEP = 100e-12
START_LEAD = 100e-12
EDGE = 20e-12
MAX_STEP = 5e-12

# Loop gain held at the nominal Icp R Kvco of 64 uA x 7 kOhm x 1.6 GHz/V
GAIN_PRODUCT = 64e-6 * 7e3 * 1.6e9
R_NOMINAL = 7e3
PUMP_LSB = 4.5e-6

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
        "cref ref 0 {cwire}",
    ]


def pll_deck(title, folder, files, behavioural, band, code, vctrl, edges, stop, outputs):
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
              ".option method=trap",
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
              ".control", "set wr_singlescale", "run", "rusage all",
              f"wrdata {outputs} v(ref) v(fb) v(vctrl) v(up) v(dn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(title, files, behavioural, folder, band, vctrl, stop):
    """Ring with its taps, dividers, buffers and clock loads, tuned by a fixed vctrl."""
    vdd = ng.param("vdd")
    lines = [f"* {title}", *ng.header_lines(), *netlist(folder, files, behavioural)[0],
             "vddq vddq 0 {vdd}", "vddl vddl 0 {vdd_lane}",
             f"vctrlsrc vctrlsrc 0 {vctrl:.5f}", "rctrl vctrlsrc vctrl 7k"]
    lines += digital("en", "en", 1, vdd)
    for bit in range(4):
        lines += digital(f"b{bit}", f"b{bit}", (band >> bit) & 1, vdd)
    lines += digital("s0", "s0", SELECT["s0"], vdd) + digital("s1", "s1", SELECT["s1"], vdd)
    lines += ["xbias vddq 0 en nbias pbias vpre bias",
              "xring vddq 0 vctrl b0 b1 b2 b3 nbias p0 p1 p2 p3 p4 p5 p6 p7 tap ring",
              "xdiv2 vddq 0 tap ckdiv2 ckdiv2b div2",
              "xdiv79 vddq 0 ckdiv2 s0 s1 fb div79"]
    lines += [f"xbuf{k} vddl 0 p{k} ck{k} phase_buffer" for k in range(8)]
    lines += clock_loads()
    lines += [f".ic v(p0)=0 v(p4)={vdd}", ".option method=trap",
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
              ".control", "set wr_singlescale", "run", "rusage all", "wrdata tap.txt v(tap)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(folder, files, behavioural, band, vctrl, log_cpu):
    stop = 4e-9
    name = f"osc_b{band}_v{int(round(vctrl * 1e4))}"
    log = ng.run(folder, name, oscillator_deck(name, files, behavioural, folder, band, vctrl, stop),
                 expect=["tap.txt"])
    log_cpu.append(ng.cpu_seconds(log))
    time, (tap,) = measure.load_wrdata(folder / "tap.txt", 1, single_scale=True)
    freq = measure.frequency(time, tap, ng.param("vdd") / 2, 1.5e-9, stop)
    print(f"band {band} vctrl {vctrl:.4f} V: {freq / 1e9:.4f} GHz", flush=True)
    return freq


def find_preset(folder, files, behavioural, cpu):
    """Band by binary search at the window centre, then vctrl for the target by secant steps."""
    centre = 0.325
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if ring_frequency(folder, files, behavioural, trial, centre, cpu) <= TARGET_HZ:
            band = trial
    # keep the nearer of the found band and its upper neighbour
    low = ring_frequency(folder, files, behavioural, band, centre, cpu)
    if band < 15:
        high = ring_frequency(folder, files, behavioural, band + 1, centre, cpu)
        if abs(high - TARGET_HZ) < abs(low - TARGET_HZ):
            band, low = band + 1, high
    v0, f0 = centre, low
    v1 = centre + (0.025 if f0 < TARGET_HZ else -0.025)
    f1 = ring_frequency(folder, files, behavioural, band, v1, cpu)
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        raise ng.SimError(f"ring frequency does not rise with vctrl in band {band}")
    # refine with the slope of the two spaced points; close points only add edge noise
    for _ in range(2):
        v2 = v1 + (TARGET_HZ - f1) / kvco
        if not 0.15 < v2 < 0.50:
            raise ng.SimError(f"vctrl for {TARGET_HZ / 1e9} GHz in band {band} is {v2:.3f} V, off the window")
        f2 = ring_frequency(folder, files, behavioural, band, v2, cpu)
        v1, f1 = v2, f2
    return band, v1, f1, kvco


def first_feedback_edge(folder, files, behavioural, band, code, vctrl, cpu):
    """Run the loop with no reference edge and return the first feedback rising edge."""
    stop = 8e-9
    deck = pll_deck("loop start", folder, files, behavioural, band, code, vctrl, [], stop, "start.txt")
    log = ng.run(folder, "loop_start", deck, expect=["start.txt"])
    cpu.append(ng.cpu_seconds(log))
    time, (ref, fb, _, _, _) = measure.load_wrdata(folder / "start.txt", 5, single_scale=True)
    edges = measure.crossings(time, fb, ng.param("vdd") / 2, "rise")
    if len(edges) == 0:
        raise ng.SimError("the divider gave no feedback edge in 8 ns")
    if edges[0] <= START_LEAD + 2 * EDGE:
        raise ng.SimError(f"first feedback edge at {edges[0]:.3e} s leaves no room for the reference lead")
    return edges[0]


def main():
    folder = ng.run_folder()
    files, behavioural = block_files()
    cpu = []
    print(f"loop bench at {ng.corner_name()}, behavioural views: {behavioural or 'none'}", flush=True)

    band, vctrl, freq, kvco = find_preset(folder, files, behavioural, cpu)
    rscale = ng.param("rscale")
    code = int(round(GAIN_PRODUCT / (R_NOMINAL * rscale * kvco * PUMP_LSB)))
    code = min(max(code, 1), 31)
    print(f"preset band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, "
          f"Kvco {kvco / 1e9:.3f} GHz/V, pump code {code}", flush=True)

    first_fb = first_feedback_edge(folder, files, behavioural, band, code, vctrl, cpu)
    start = first_fb - START_LEAD
    total = SETTLE_CYCLES + AFTER_CYCLES
    edges = [start + k * REF_PERIOD + (STEP if k >= SETTLE_CYCLES else 0.0) for k in range(total)]
    stop = edges[-1] + REF_PERIOD / 2

    deck = pll_deck("closed loop", folder, files, behavioural, band, code, vctrl, edges, stop, "loop.txt")
    log = ng.run(folder, "loop", deck, expect=["loop.txt"])
    cpu.append(ng.cpu_seconds(log))
    iterations = ng.iterations(log)

    time, (ref, fb, vc, up, dn) = measure.load_wrdata(folder / "loop.txt", 5, single_scale=True)
    half = ng.param("vdd") / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    if len(ref_edges) != total:
        raise ng.SimError(f"{len(ref_edges)} reference edges at the detector, {total} driven")
    error = measure.phase_error(ref_edges, fb_edges, REF_PERIOD)
    vctrl_at_edges = np.interp(ref_edges, time, vc)

    with open(folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_s", "phase_error_ps", "vctrl_v"])
        for k, (t, e, v) in enumerate(zip(ref_edges, error, vctrl_at_edges)):
            writer.writerow([k, f"{t:.6e}", f"{e * 1e12:.3f}", f"{v:.5f}"])

    devices = device_count(deck, netlist(folder, files, behavioural)[1])

    before = error[SETTLE_CYCLES - END_CYCLES:SETTLE_CYCLES]
    after_step = error[SETTLE_CYCLES:]
    end = error[-END_CYCLES:]
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"pump_code = {code}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"phase_error_start_ps = {error[0] * 1e12:.2f}")
    print(f"phase_error_before_step_ps = {np.max(np.abs(before)) * 1e12:.2f}")
    print(f"step_peak_ps = {np.max(np.abs(after_step)) * 1e12:.2f}")
    print(f"phase_error_end_ps = {np.max(np.abs(end)) * 1e12:.2f}")
    print(f"vctrl_end_v = {vctrl_at_edges[-1]:.4f}")
    print(f"loop_devices = {devices}")
    print(f"loop_cpu_s = {cpu[-1]:.1f}")
    if iterations:
        print(f"device_eval_us = {cpu[-1] / (iterations * devices) * 1e6:.3f}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimError, measure.MeasureError, netlist_stats.NetlistError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
