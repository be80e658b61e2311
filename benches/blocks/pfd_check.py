#!/usr/bin/python3
# Phase-frequency detector check
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402
import pump_charge  # noqa: E402

CODE = 14
VCTRL = 0.325
# fb edge minus ref edge of each cycle at the detector; positive means ref leads
OFFSETS_PS = [0, 50, -50, 200, -200, 5, -5, 20, -20]


def main():
    runs = pll_blocks.Runs(ng.run_folder())

    # Drive the detector and the pump through the reference drivers
    skews = [d * 1e-12 for d in OFFSETS_PS]
    found = pump_charge.pump_cycles(runs, CODE, VCTRL, skews, name="pfd_check")
    widths = {}
    for offset, cycle in zip(OFFSETS_PS, found):
        widths[offset] = {"up": cycle["up_s"] * 1e12, "dn": cycle["dn_s"] * 1e12}
        print(f"  offset {offset:+d} ps: up {widths[offset]['up']:.1f} ps, dn {widths[offset]['dn']:.1f} ps, "
              f"charge {cycle['charge'] * 1e15:+.3f} fC", flush=True)

    # Check the sign of the error
    for offset in (50, 200):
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
        "pfd_up_lead200_ps": widths[200]["up"],
        "pfd_dn_lead200_ps": widths[200]["dn"],
        "pfd_up_lag200_ps": widths[-200]["up"],
        "pfd_dn_lag200_ps": widths[-200]["dn"],
        "pfd_dead_zone_ps": dead_zone,
        "pfd_gain_5ps": small,
        "pfd_complement_skew_max_ps": max(max(c["up_lag_s"], c["dn_lag_s"]) for c in found) * 1e12,
        "pfd_pulse_peak_min_frac": min(min(c["up_peak"], c["dn_peak"]) for c in found),
        "pfd_charge_aligned_fc": found[0]["charge"] * 1e15,
        "pfd_cpu_s": runs.total(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, OSError) as exc:
        print(f"pfd_check failed: {exc}", file=sys.stderr)
        sys.exit(1)
