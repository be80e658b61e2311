#!/usr/bin/python3
# Pump charge at zero phase error
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402
import pump_charge  # noqa: E402

# The codes that the controller chooses across rates and corners
CODES = [9, 14, 20]
LEVELS = [0.20, 0.325, 0.45]


def largest(points):
    """The point whose charge has the largest magnitude."""
    if not points:
        raise measure.MeasureError("no point to judge")
    return max(points, key=lambda p: abs(p["charge"]))


def main():
    corner = ng.corner_name()
    runs = pll_blocks.Runs(ng.run_folder())
    print(f"pump charge with aligned detector inputs at {corner} in {runs.folder}", flush=True)

    # Run every code at every level
    points = []
    for code in CODES:
        for level in LEVELS:
            name = f"pump_c{code:02d}_{int(round(level * 1000)):03d}mv"
            cycle = pump_charge.pump_cycles(runs, code, level, [0.0], name=name)[0]
            points.append({"code": code, "level": level, "run": name, **cycle})
            print(f"code {code:2d}, vctrl {level:.3f} V: {cycle['charge'] * 1e15:+.4f} fC "
                  f"(up {cycle['up_s'] * 1e12:.1f} ps, dn {cycle['dn_s'] * 1e12:.1f} ps, complements "
                  f"within {cycle['up_lag_s'] * 1e12:.1f} and {cycle['dn_lag_s'] * 1e12:.1f} ps, "
                  f"driver {cycle['driver_delay'] * 1e12:.1f} ps), run {name}, "
                  f"{runs.cpu[name]:.1f} s of CPU", flush=True)

    # Report the worst point and the detector's timing
    worst = largest(points)
    print(f"net_charge_fc is the largest magnitude, at code {worst['code']} and {worst['level']:.3f} V "
          f"(run {worst['run']}), schematic transistors at {corner}")
    print(f"net_charge_fc = {abs(worst['charge']) * 1e15:.4f}")
    print(f"net_charge_signed_fc = {worst['charge'] * 1e15:.4f}")
    print(f"pulse_min_ps = {min(min(p['up_s'], p['dn_s']) for p in points) * 1e12:.2f}")
    print(f"pulse_max_ps = {max(max(p['up_s'], p['dn_s']) for p in points) * 1e12:.2f}")
    print(f"complement_lag_ps = {max(max(p['up_lag_s'], p['dn_lag_s']) for p in points) * 1e12:.2f}")
    print(f"cpu_s = {runs.total():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, OSError, ValueError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
