#!/usr/bin/python3
# Preset level over the operating box
import argparse
import itertools
import math
import os
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
import pll_blocks as pb  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "roavel.limits.toml"

PRESET_V = 0.325
PRESET_BAND_V = 5e-3
SETTLE_LIMIT_S = 150e-9
START_LIMIT_S = 100e-9
POWER_LIMIT_W = 0.3e-3
# C1 is followed past the 150 ns limit, so that a slow preset still gives a figure
PRESET_STOP_S = 200e-9

PROCESSES = ("ss", "ff")
TEMPERATURES = (-20, 105)
SUPPLIES = (0.665, 0.735)
PASSIVES = (0.85, 1.15)


class BoxError(RuntimeError):
    pass


def box_points():
    """The 16 combinations of process, temperature, supply and passives."""
    points = []
    for process, temp, vdd, passives in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, PASSIVES):
        name = f"{process}_{'m' if temp < 0 else ''}{abs(temp)}_{vdd:g}_{passives:g}"
        points.append({"name": name, "process": process, "temp": temp, "vdd": vdd, "passives": passives})
    return points


def corner_points(text):
    """The sign-off corners of a limits file, as points."""
    corners = tomllib.loads(text).get("corner", [])
    if not corners:
        raise BoxError("the limits file lists no corner")
    points = []
    for corner in corners:
        params = corner.get("params", {})
        if params.get("vdd_lane") != corner["vdd"] or params.get("rscale") != params.get("cscale"):
            raise BoxError(f"corner {corner['name']} does not move the supplies and the passives together")
        points.append({"name": corner["name"], "process": corner["process"], "temp": corner["temp"],
                       "vdd": corner["vdd"], "passives": params["rscale"]})
    return points


def environment(point):
    """The SIGNOFF_* settings that place a design run at the point."""
    return {
        "SIGNOFF_CORNER": point["process"],
        "SIGNOFF_TEMP": f"{point['temp']:g}",
        "SIGNOFF_VDD": f"{point['vdd']:g}",
        "SIGNOFF_VDD_LANE": f"{point['vdd']:g}",
        "SIGNOFF_RSCALE": f"{point['passives']:g}",
        "SIGNOFF_CSCALE": f"{point['passives']:g}",
    }


def failures(rows):
    """Every figure that misses its limit or is missing, as text."""
    missed = []
    for row in rows:
        name = row["name"]
        if row.get("error"):
            missed.append(f"{name}: no figures ({row['error']})")
            continue
        figures = [row.get(key) for key in ("vpre_v", "preset_settle_s", "references_start_s", "bias_power_w")]
        if any(value is None or not math.isfinite(value) for value in figures):
            missed.append(f"{name}: a figure is missing")
            continue
        vpre, settle, start, power = figures
        if abs(vpre - PRESET_V) > PRESET_BAND_V:
            missed.append(f"{name}: vpre {vpre * 1e3:.2f} mV is more than 5 mV from 325 mV")
        if settle > SETTLE_LIMIT_S:
            missed.append(f"{name}: C1 within 5 mV after {settle * 1e9:.1f} ns, over 150 ns")
        if start > START_LIMIT_S:
            missed.append(f"{name}: nbias and pbias within 1 % after {start * 1e9:.1f} ns, over 100 ns")
        if power > POWER_LIMIT_W:
            missed.append(f"{name}: bias power {power * 1e3:.3f} mW, over 0.3 mW")
    return missed


def worst(rows):
    """The row whose vpre lies farthest from 325 mV."""
    measured = [row for row in rows if row.get("vpre_v") is not None and not row.get("error")]
    if not measured:
        raise BoxError("no point gave a preset level")
    return max(measured, key=lambda row: abs(row["vpre_v"] - PRESET_V))


def table(rows):
    lines = ["| point | process | temp (C) | vdd (V) | passives | vpre (mV) | offset (mV) | buffer (Ohm) "
             "| C1 within 5 mV (ns) | nbias, pbias start (ns) | ring legs start (ns) | bias power (mW) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        head = (f"| {row['name']} | {row['process']} | {row['temp']:g} | {row['vdd']:g} | "
                f"{row['passives']:g} |")
        if row.get("error"):
            lines.append(head + " failed | | | | | | |")
            continue
        lines.append(head + f" {row['vpre_v'] * 1e3:.2f} | {(row['vpre_v'] - PRESET_V) * 1e3:+.2f} | "
                     f"{row['buffer_ohm']:.1f} | {row['preset_settle_s'] * 1e9:.1f} | "
                     f"{row['references_start_s'] * 1e9:.1f} | {row['legs_start_s'] * 1e9:.1f} | "
                     f"{row['bias_power_w'] * 1e3:.3f} |")
    return "\n".join(lines) + "\n"


def measure_point(folder, point):
    """Preset level, settling, bias start-up and power at one point; a failed run leaves an error."""
    os.environ.update(environment(point))
    runs = pb.Runs(folder)
    figures = {}
    try:
        figures.update(pb.bias_preset_figures(runs, preset_stop=PRESET_STOP_S))
        power = runs.measure("power", "preset_power.sp", {}, ["bias"], ["bias_power"])
        figures["bias_power_w"] = power["bias_power"]
    except ng.SimError as exc:
        figures["error"] = str(exc).splitlines()[0]
    figures["cpu_s"] = runs.total()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure vpre, C1's settling, the bias start-up and the "
                                     "bias power at the 16 points of the box and at the sign-off corners.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "preset_box"), help="run folder")
    parser.add_argument("--out", help="markdown table to write")
    args = parser.parse_args(argv)

    try:
        points = box_points() + corner_points(LIMITS.read_text())
    except (OSError, BoxError, tomllib.TOMLDecodeError, KeyError) as exc:
        print(f"preset_box failed: {exc}", file=sys.stderr)
        return 1

    # Measure every point, keeping a point that fails as a row
    rows = []
    for point in points:
        print(f"point {point['name']}", flush=True)
        row = dict(point)
        row.update(measure_point(pathlib.Path(args.folder) / point["name"], point))
        rows.append(row)

    # Report
    text = table(rows)
    print(text, end="")
    if args.out:
        pathlib.Path(args.out).write_text(text)
    missed = failures(rows)
    try:
        far = worst(rows)
        print(f"vpre spans {min(r['vpre_v'] for r in rows if not r.get('error')) * 1e3:.2f} to "
              f"{max(r['vpre_v'] for r in rows if not r.get('error')) * 1e3:.2f} mV, farthest from 325 mV "
              f"at {far['name']} ({(far['vpre_v'] - PRESET_V) * 1e3:+.2f} mV)", flush=True)
    except BoxError as exc:
        missed.append(str(exc))
    print(f"cpu_s = {sum(r.get('cpu_s', 0.0) for r in rows):.1f}")
    if missed:
        for line in missed:
            print(f"failed: {line}", file=sys.stderr)
        return 1
    print("preset_box passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
