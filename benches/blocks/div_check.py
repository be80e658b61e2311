#!/usr/bin/python3
# Divider check
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit_cells  # noqa: E402
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402

EDGE = 17e-12
# select pins (s1, s0) and ratio of each mode
MODES = {7: (0, 0), 8: (0, 1), 9: (1, 0)}
# input clocks of the runs: (name, VCO frequency, mode)
RUNS = [("div_3g0", 3.0e9, 7), ("div_5g5", 5.5e9, 9),
        ("div_mode7", 3.5e9, 7), ("div_mode8", 4.0e9, 8), ("div_mode9", 4.5e9, 9)]
# Load qb with the six clock pins that q drives (0.47 fF each in the kit library) as one
# capacitor, so that both outputs see the same load without a second counter.
QB_LOAD = "3f"


def deck(folder, name, frequency, mode):
    s1, s0 = MODES[mode]
    period = 1 / frequency
    stop = 2e-9 + 3 * 2 * mode * period
    lines = [
        f"{name}",
        *ng.header_lines(),
        *kit_cells.include_lines(["spice/div2.sp", "spice/div79.sp"], folder, name,
                                 ["INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]),
        "* shunt every node by 1 nS, because floating device nodes otherwise stall Newton at femtosecond steps",
        ".option method=trap rshunt=1e9",
        "* power up from all nodes at zero, which also shows that the dividers start by themselves",
        "vsupply vddq 0 pwl(0 0 100p {vdd})",
        "vground vss 0 0",
        "* ring tap: a kit inverter driven with real edges",
        f"vring ring 0 pulse(0 {{vdd}} 300p {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "xtap vss vddq ring tap INVx2_ASAP7_75t_R",
        "xdiv2 vddq vss tap q qb div2",
        f"xdiv79 vddq vss q {'vddq' if s0 else 'vss'} {'vddq' if s1 else 'vss'} fb div79",
        "* controller counter pin on q, and the PFD clock pin on fb",
        "xcount vss vddq q vss countn DFFHQNx1_ASAP7_75t_R",
        "xpfdpin vss vddq fb vddq vddq vddq pfdn DFFASRHQNx1_ASAP7_75t_R",
        f"cqb qb vss {QB_LOAD}",
        f".tran 2p {stop:.4e} uic",
        ".control",
        "run",
        "rusage time",
        f"wrdata {name}.dat v(tap) v(q) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ratio_edges(fast, slow):
    """Fast edges between each pair of consecutive slow edges."""
    counts = []
    for a, b in zip(slow[:-1], slow[1:]):
        counts.append(int(np.count_nonzero((fast > a) & (fast <= b))))
    return counts


def preceding(edges, t):
    before = edges[edges < t]
    if len(before) == 0:
        raise measure.MeasureError(f"no edge before {t:g} s")
    return before[-1]


def run_one(folder, name, frequency, mode, vdd):
    log = ng.run(folder, name, deck(folder, name, frequency, mode), expect=[f"{name}.dat"])
    time, (tap, q, fb) = measure.load_wrdata(folder / f"{name}.dat", 3)
    half = vdd / 2
    settle = 2e-9
    q_up = measure.crossings(time, q, half, "rise")
    q_up = q_up[q_up > settle / 2]
    fb_up = measure.crossings(time, fb, half, "rise")
    fb_up = fb_up[fb_up > settle]
    if len(q_up) < 8:
        raise measure.MeasureError(f"{name}: q has only {len(q_up)} rising edges")

    # Count clock edges per output period
    q_counts = ratio_edges(measure.crossings(time, tap, half, "rise"), q_up[q_up > settle])
    result = {"div2_ratio": q_counts}
    if len(fb_up) >= 2:
        result["div79_ratio"] = ratio_edges(q_up, fb_up)
    else:
        result["div79_ratio"] = []

    # Time each rising edge back to the tap edge that caused it
    tap_rise = measure.crossings(time, tap, half, "rise")
    ck_to_fb, tap_to_fb = [], []
    for t in fb_up:
        q_edge = preceding(q_up, t)
        ck_to_fb.append(t - q_edge)
        tap_to_fb.append(t - preceding(tap_rise, q_edge))
    result["ck_to_fb"] = ck_to_fb
    result["tap_to_fb"] = tap_to_fb
    result["tap_to_q"] = [q - preceding(tap_rise, q) for q in q_up[q_up > settle]]
    result["cpu"] = ng.cpu_seconds(log)
    return result


def main():
    folder = ng.run_folder()
    vdd = ng.param("vdd")
    corner = ng.corner_name()
    figures = {}
    failures = []
    cpu = 0.0
    for name, frequency, mode in RUNS:
        result = run_one(folder, name, frequency, mode, vdd)
        cpu += result["cpu"]
        label = name.removeprefix("div_")

        # Check div2 against exactly half
        counts = result["div2_ratio"]
        bad = [c for c in counts if c != 2]
        figures[f"div2_{label}_ratio"] = float(np.mean(counts)) if counts else float("nan")
        if not counts or bad:
            failures.append(f"div2 at {frequency / 1e9:g} GHz counted {counts}")

        # Check div79 in its mode
        counts = result["div79_ratio"]
        figures[f"div79_{label}_ratio"] = float(np.mean(counts)) if counts else float("nan")
        required = name != "div_5g5" or corner == "ff"
        if required and (len(counts) < 2 or any(c != mode for c in counts)):
            failures.append(f"div79 mode {mode} at {frequency / 1e9:g} GHz counted {counts}")
        if result["ck_to_fb"]:
            figures[f"div79_{label}_ck_to_fb_ps"] = max(result["ck_to_fb"]) * 1e12
            figures[f"div_{label}_tap_to_fb_ps"] = max(result["tap_to_fb"]) * 1e12
        figures[f"div2_{label}_tap_to_q_ps"] = max(result["tap_to_q"]) * 1e12

    # Report
    figures["div_tap_to_fb_max_ps"] = max(v for k, v in figures.items() if k.endswith("tap_to_fb_ps")
                                          and "5g5" not in k)
    figures["div_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if figures["div_tap_to_fb_max_ps"] > 200:
        failures.append(f"tap to fb {figures['div_tap_to_fb_max_ps']:.1f} ps exceeds 200 ps")
    if failures:
        for f in failures:
            print(f"failed: {f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, kit_cells.KitError) as exc:
        print(f"div_check failed: {exc}", file=sys.stderr)
        sys.exit(1)
