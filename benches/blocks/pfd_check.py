#!/usr/bin/python3
# Phase-frequency detector check
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit_cells  # noqa: E402
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402

SPACING = 1.0e-9
HIGH_TIME = 0.4e-9
EDGE = 15e-12
# fb edge minus ref edge of each cycle; positive means ref leads. The first cycle clears
# the power-up state.
OFFSETS_PS = [0, 0, 50, -50, 500, -500, 5, -5, 20, -20]


def pwl(times):
    points = ["0 0"]
    for t in times:
        points += [f"{t:.4e} 0", f"{t + EDGE:.4e} {{vdd}}",
                   f"{t + HIGH_TIME:.4e} {{vdd}}", f"{t + HIGH_TIME + EDGE:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def start_of(k):
    return 0.3e-9 + k * SPACING


def deck(folder):
    ref_times = [start_of(k) + max(0, -d) * 1e-12 for k, d in enumerate(OFFSETS_PS)]
    fb_times = [start_of(k) + max(0, d) * 1e-12 for k, d in enumerate(OFFSETS_PS)]
    stop = start_of(len(OFFSETS_PS))
    load = []
    for node in ("up", "upb", "dn", "dnb"):
        load += [f"nloadn{node} sw{node} {node} vss vss nmos_lvt l=20n nfin=4",
                 f"nloadp{node} sw{node} {node} vddq vddq pmos_lvt l=20n nfin=4",
                 f"cload{node} sw{node} vss 1f"]
    lines = [
        "pfd check",
        *ng.header_lines(),
        *kit_cells.include_lines(["spice/pfd.sp"], folder, "pfd_check", ["BUFx2_ASAP7_75t_R"]),
        "* shunt every node by 1 nS, because floating device nodes otherwise stall Newton at femtosecond steps",
        ".option method=trap rshunt=1e9",
        "* power up from all nodes at zero, because the operating point of the latches is ill-posed",
        "vsupply vddq 0 pwl(0 0 100p {vdd})",
        "vground vss 0 0",
        "* ref and fb with real edges",
        f"vrefsrc refsrc 0 {pwl(ref_times)}",
        f"vfbsrc fbsrc 0 {pwl(fb_times)}",
        "xrefbuf vss vddq refsrc ref BUFx2_ASAP7_75t_R",
        "xfbbuf vss vddq fbsrc fb BUFx2_ASAP7_75t_R",
        "xpfd vddq vss ref fb up upb dn dnb pfd",
        "* pump switch gates, as inverters so that no device has all its terminals on one node",
        *load,
        f".tran 2p {stop:.4e} uic",
        ".control",
        "run",
        "rusage time",
        "wrdata pfd_check.dat v(up) v(upb) v(dn) v(dnb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulses(time, value, level, start, stop):
    """Rising and falling crossings of one positive pulse inside [start, stop]."""
    rise = measure.crossings(time, value, level, "rise")
    fall = measure.crossings(time, value, level, "fall")
    rise = rise[(rise >= start) & (rise < stop)]
    fall = fall[(fall >= start) & (fall < stop)]
    if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise measure.MeasureError(
            f"expected one pulse between {start:g} and {stop:g} s, found {len(rise)} rises "
            f"and {len(fall)} falls")
    return rise[0], fall[0]


def main():
    folder = ng.run_folder()
    vdd = ng.param("vdd")
    half = vdd / 2
    log = ng.run(folder, "pfd_check", deck(folder), expect=["pfd_check.dat"])
    time, (up, upb, dn, dnb) = measure.load_wrdata(folder / "pfd_check.dat", 4)

    # Measure each cycle after the first
    widths = {}
    skews = []
    peaks = []
    for k, offset in enumerate(OFFSETS_PS):
        if k == 0:
            continue
        start = start_of(k) - 0.05e-9
        stop = start + SPACING
        cycle = {}
        for label, wave, comp in (("up", up, upb), ("dn", dn, dnb)):
            rise, fall = pulses(time, wave, half, start, stop)
            fall_b, rise_b = pulses(time, vdd - comp, half, start, stop)
            skews += [abs(rise - fall_b), abs(fall - rise_b)]
            inside = (time > rise) & (time < fall)
            peaks.append(wave[inside].max() / vdd if inside.any() else 0.0)
            cycle[label] = (fall - rise) * 1e12
        widths[offset] = cycle
        print(f"  offset {offset:+d} ps: up {cycle['up']:.1f} ps, dn {cycle['dn']:.1f} ps", flush=True)

    # Check the sign of the error
    for offset in (50, 500):
        if not widths[offset]["up"] > widths[offset]["dn"] + 0.5 * offset:
            raise measure.MeasureError(f"ref leading by {offset} ps gave no wide up pulse")
        if not widths[-offset]["dn"] > widths[-offset]["up"] + 0.5 * offset:
            raise measure.MeasureError(f"fb leading by {offset} ps gave no wide down pulse")

    # Dead zone: largest tested error that moves the net pulse by less than half of itself
    dead_zone = 0.0
    for offset in sorted(o for o in widths if o > 0):
        net_lead = widths[offset]["up"] - widths[offset]["dn"]
        net_lag = widths[-offset]["dn"] - widths[-offset]["up"]
        if min(net_lead, net_lag) < 0.5 * offset:
            dead_zone = offset
    small = (widths[5]["up"] - widths[5]["dn"] - widths[-5]["up"] + widths[-5]["dn"]) / 10

    # Report
    figures = {
        "pfd_min_up_ps": widths[0]["up"],
        "pfd_min_dn_ps": widths[0]["dn"],
        "pfd_up_lead50_ps": widths[50]["up"],
        "pfd_dn_lead50_ps": widths[50]["dn"],
        "pfd_up_lag50_ps": widths[-50]["up"],
        "pfd_dn_lag50_ps": widths[-50]["dn"],
        "pfd_up_lead500_ps": widths[500]["up"],
        "pfd_dn_lead500_ps": widths[500]["dn"],
        "pfd_up_lag500_ps": widths[-500]["up"],
        "pfd_dn_lag500_ps": widths[-500]["dn"],
        "pfd_dead_zone_ps": dead_zone,
        "pfd_gain_5ps": small,
        "pfd_complement_skew_max_ps": max(skews) * 1e12,
        "pfd_pulse_peak_min_frac": min(peaks),
        "pfd_cpu_s": ng.cpu_seconds(log),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, kit_cells.KitError) as exc:
        print(f"pfd_check failed: {exc}", file=sys.stderr)
        sys.exit(1)
