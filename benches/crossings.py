#!/usr/bin/python3
# Crossing runs table
import argparse
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ("tuning", "pump", "div", "ring")
DEFAULT_BENCHES = ("tuning", "pump", "div")
# The box of the specification's ranges
PROCESSES = ("ss", "ff")
TEMPS = (-20.0, 105.0)
SUPPLIES = (0.665, 0.735)
PASSIVES = (0.85, 1.15)
TITLES = {
    "ss_cold": "slow and cold",
    "ff_hot_low": "fast and hot at low supply",
    "ss_passives_low": "slow devices, passives at 0.85",
    "ff_passives_high": "fast devices, passives at 1.15",
}
TITLES = {"ring": "Ring bench", "tuning": "Ring table", "pump": "Pump bench", "div": "Divider check"}
BLOCKS = {
    "ring": "bias, ring, track, phase_buffer, sampler",
    "tuning": "bias, ring, track, div2, phase_buffer",
    "pump": "bias, pfd, cp, lpf",
    "div": "div2, div79",
}
RECORD_KEYS = ("bench", "point", "corner", "at", "command", "commit", "dirty_inputs", "started", "exit",
               "cpu_s", "wall_s", "header", "figures", "log")
# Header values that must show the point, by corner key
HEADER_KEYS = ("temp", "vdd", "vdd_lane", "rscale", "cscale", "cwire")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class CrossingError(RuntimeError):
    pass


# Budgets

class Budget:
    """A limit on one figure of one bench, or none for a figure that is only shown."""

    def __init__(self, bench, figure, label, unit, source, low=None, high=None):
        self.bench, self.figure, self.label, self.unit, self.source = bench, figure, label, unit, source
        self.low, self.high = low, high

    def limit_text(self):
        if self.low is None and self.high is None:
            return ""
        if self.low is not None and self.high is not None:
            return f"{self.low:.4g} to {self.high:.4g}"
        return f"≥ {self.low:.4g}" if self.low is not None else f"≤ {self.high:.4g}"

    def margin(self, value):
        """Distance to the nearer limit, positive when met; None for a figure with no limit."""
        candidates = []
        if self.low is not None:
            candidates.append(value - self.low)
        if self.high is not None:
            candidates.append(self.high - value)
        return min(candidates) if candidates else None


PLAN = "architecture, Blocks"
BUDGETS = [
    Budget("ring", "band0_centre_ghz", "band 0 at 0.325 V", "GHz", ""),
    Budget("ring", "band15_centre_ghz", "band 15 at 0.325 V", "GHz", ""),
    Budget("ring", "vground_pole_mhz", "virtual-ground pole, least of the rates' bands", "MHz", PLAN, low=300),
    Budget("ring", "ring_edge_asymmetry_ps", "ring-node rise/fall asymmetry, worst rate", "ps", PLAN, high=1),
    Budget("ring", "buffer_delay_ps", "buffer delay, worst rate", "ps", PLAN, high=30),
    Budget("ring", "buffer_edge_ps", "buffer 20-80 % edge, worst rate", "ps", PLAN, high=15),
    Budget("ring", "buffer_edge_asymmetry_ps", "buffer rise/fall asymmetry, worst rate", "ps", ""),
    Budget("ring", "power_mw", "ring power at 4.0 GHz", "mW", PLAN, high=3),
    Budget("ring", "buffers_power_mw", "eight buffers with samplers at 4.0 GHz", "mW", ""),
    Budget("ring", "fine_share_pct", "fine leg's share of the ring current", "%", PLAN, high=100 / 3),
    Budget("ring", "clock_load_delay_diff_ps", "clock-input load against full samplers, delay", "ps", PLAN,
           high=1),
    Budget("ring", "clock_load_power_diff_pct", "clock-input load against full samplers, power", "%", PLAN,
           high=5),
    Budget("ring", "startup_ns", "start-up from equal node pairs, worst rate", "ns", ""),
    Budget("ring", "vpre_mv", "bias preset vpre", "mV", PLAN, low=320, high=330),
    Budget("tuning", "f_min_ghz", "band 0 at 0.200 V", "GHz", "row range_low", high=3.5),
    Budget("tuning", "f_max_ghz", "band 15 at 0.450 V", "GHz", "row range_high", low=4.5),
    Budget("tuning", "overlap_min_pct", "least overlap of adjacent bands", "%", "row band_overlap", low=3),
    Budget("tuning", "reach_low_ghz", "band 0 at 0.225 V", "GHz", "architecture, Blocks: 1 % to spare",
           high=3.465),
    Budget("tuning", "reach_high_ghz", "band 15 at 0.425 V", "GHz", "architecture, Blocks: 1 % to spare",
           low=4.545),
    Budget("tuning", "kvco_spread_pct", "Kvco spread across the window, worst band", "%", PLAN, high=10),
    Budget("tuning", "kvco_min_ghz_per_v", "least Kvco over the bands", "GHz/V", ""),
    Budget("tuning", "kvco_max_ghz_per_v", "largest Kvco over the bands", "GHz/V", ""),
    Budget("pump", "net_charge_fc", "net pump charge a cycle, aligned inputs", "fC",
           "row pump_charge", high=0.2),
    Budget("pump", "pulse_min_ps", "shortest detector pulse", "ps", PLAN, low=40),
    Budget("pump", "pulse_max_ps", "longest detector pulse", "ps", PLAN, high=150),
    Budget("pump", "complement_lag_ps", "complement against its signal", "ps", PLAN, high=3),
    Budget("div", "failures", "ratio, entry and hold failures of the divider check", "", "divider check",
           high=0),
    Budget("div", "div79_entry_max_clocks", "clocks to enter the cycle, worst start", "", "divider check",
           high=6),
    Budget("div", "div_tap_to_fb_max_ps", "ring tap to fb", "ps", PLAN, high=200),
    Budget("div", "div79_fb_high_dip_mv", "fb dip while high", "mV", ""),
    Budget("div", "div79_fb_low_dip_mv", "fb rise while low", "mV", ""),
    Budget("div", "div79_stopped_fb_drift_mv", "fb drift with the clock stopped", "mV", ""),
]


# Box points

def point_name(process, temp, supply, passives):
    """Plain name of a box point, such as ss_m20_0p665_r1p15."""
    temp_text = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{temp_text}_{supply:g}_r{passives:g}".replace(".", "p")


def box_points():
    """Every point of the box by name, with its process, temperature, supplies and passives."""
    points = {}
    for process in PROCESSES:
        for temp in TEMPS:
            for supply in SUPPLIES:
                for passives in PASSIVES:
                    points[point_name(process, temp, supply, passives)] = {
                        "process": process, "temp": temp, "vdd": supply, "vdd_lane": supply,
                        "rscale": passives, "cscale": passives}
    return points


POINTS = box_points()
POINT_KEYS = ("process", "temp", "vdd", "vdd_lane", "rscale", "cscale")


def corners_at_points(corners):
    """Sign-off corner that sits at each box point, by point name."""
    out = {}
    for name, values in POINTS.items():
        for corner, corner_values in corners.items():
            if all(corner_values.get(k) == v if k == "process" else
                   math.isclose(corner_values.get(k, math.nan), v, rel_tol=1e-9) for k, v in values.items()):
                out[name] = corner
    return out


# Records

def read_record(path):
    record = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if " = " not in line and not line.rstrip().endswith(" ="):
            raise CrossingError(f"{path}:{number}: not 'key = value'")
        key, _, value = line.partition(" =")
        record[key.strip()] = value.strip()
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise CrossingError(f"{path}: no {', '.join(missing)}")
    try:
        record["exit"] = int(record["exit"])
        record["cpu_s"] = float(record["cpu_s"])
        record["wall_s"] = float(record["wall_s"])
        record["dirty_inputs"] = int(record["dirty_inputs"])
    except ValueError as error:
        raise CrossingError(f"{path}: {error}") from None
    if record["bench"] not in BENCHES:
        raise CrossingError(f"{path}: bench {record['bench']} is not one of {', '.join(BENCHES)}")
    if record["point"] not in POINTS:
        raise CrossingError(f"{path}: {record['point']} is no point of the box")
    record["changes"] = parse_changes(record["at"], path)
    return record


def parse_changes(text, source):
    changes = {}
    for word in text.split():
        name, sign, value = word.partition("=")
        if not sign:
            raise CrossingError(f"{source}: change '{word}' is not NAME=VALUE")
        try:
            changes[name] = float(value)
        except ValueError:
            raise CrossingError(f"{source}: change '{word}' is not a number") from None
    if not changes:
        raise CrossingError(f"{source}: the run changes nothing")
    return changes


def load_corners(path):
    """Values of every corner of the limits file, its params included."""
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = {"process": entry["process"], "temp": float(entry["temp"]),
                                  "vdd": float(entry["vdd"]),
                                  **{k: float(v) for k, v in entry.get("params", {}).items()}}
    if not corners:
        raise CrossingError(f"{path} names no corner")
    return corners


def expected_values(record, corners):
    """The corner's values with the run's changes, which must be those of its box point."""
    name = f"{record['bench']} at {record['point']}"
    corner = corners.get(record["corner"])
    if corner is None:
        raise CrossingError(f"corner {record['corner']} is not in the limits file")
    values = dict(corner)
    for key, value in record["changes"].items():
        if key not in values:
            raise CrossingError(f"{name}: {key} is no corner value")
        values[key] = value
    point = POINTS[record["point"]]
    for key in POINT_KEYS:
        same = values[key] == point[key] if key == "process" else math.isclose(values[key], point[key], rel_tol=1e-9)
        if not same:
            raise CrossingError(f"{name}: {record['corner']} with '{record['at']}' sets {key} = {values[key]}, "
                                f"the point needs {point[key]}")
    return values


def check_header(path, values, name):
    """The run's deck header holds the point's model, temperature, supplies and passives."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CrossingError(f"{name}: header {path} is missing")
    text = path.read_text()
    model = re.search(r"^\.include\s+\S*7nm_([A-Z]+)\.pm", text, re.M)
    if not model or model.group(1).lower() != values["process"]:
        raise CrossingError(f"{name}: {path} does not include the {values['process']} models")
    for key in HEADER_KEYS:
        pattern = r"^\.temp\s+(\S+)" if key == "temp" else rf"^\.param\s+{key}\s*=\s*(\S+)"
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise CrossingError(f"{name}: {path} sets {key} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise CrossingError(f"{name}: {path} sets {key} to '{found[0]}'") from None
        if not math.isclose(value, values[key], rel_tol=1e-6, abs_tol=1e-24):
            raise CrossingError(f"{name}: {path} sets {key} = {found[0]}, the point needs {values[key]:g}")


def read_figures(path, name):
    """Every 'name = number' line that the bench printed."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CrossingError(f"{name}: figures {path} are missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingError(f"{path}:{number}: {match.group(1)} = '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: {match.group(1)} = {match.group(2)}")
        if match.group(1) in figures:
            raise CrossingError(f"{path}:{number}: a second value of {match.group(1)}")
        figures[match.group(1)] = value
    return figures


def divider_failures(record, figures, name):
    """Failures that the divider check printed; its exit must agree with them."""
    text = pathlib.Path(record["log"]).read_text(errors="replace") if pathlib.Path(record["log"]).exists() else ""
    failures = [line[len("failed: "):] for line in text.splitlines() if line.startswith("failed: ")]
    passed = "div_check passed" in text
    if passed == bool(failures) or (record["exit"] == 0) != passed:
        raise CrossingError(f"{name}: exit {record['exit']} with {len(failures)} failures "
                            f"and{'' if passed else ' no'} pass line; see {record['log']}")
    figures["failures"] = float(len(failures))
    return failures


def run_error(record):
    """The reason that a run printed none of its bench's figures, or None when it printed them.

    Only a run that exited non-zero may lack them, and its log must say why.
    """
    wanted = [budget.figure for budget in BUDGETS if budget.bench == record["bench"] and budget.figure != "failures"]
    if any(figure in record["figures"] for figure in wanted):
        return None
    name = f"{record['bench']} at {record['point']}"
    if record["exit"] == 0:
        raise CrossingError(f"{name} exited 0 and printed none of its figures; see {record['log']}")
    log = pathlib.Path(record["log"])
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    reasons = [line.strip() for line in lines if "failed" in line]
    if not reasons:
        raise CrossingError(f"{name} exited {record['exit']} with no figure and no reason; see {record['log']}")
    return reasons[-1]


def load_runs(folder, corners, benches, points):
    records = sorted((pathlib.Path(folder) / "records").glob("*.txt"))
    if not records:
        raise CrossingError(f"no run records under {folder}/records")
    runs = {}
    for path in records:
        record = read_record(path)
        if record["bench"] not in benches or record["point"] not in points:
            continue
        key = (record["bench"], record["point"])
        name = f"{record['bench']} at {record['point']}"
        if key in runs:
            raise CrossingError(f"{path}: a second run of {name}")
        record["name"] = f"{record['bench']}_{record['point']}"
        check_header(resolve(record["header"]), expected_values(record, corners), name)
        record["figures"] = read_figures(resolve(record["figures"]), name)
        record["failures"] = []
        record["log"] = str(resolve(record["log"]))
        record["error"] = run_error(record)
        if record["bench"] == "div" and not record["error"]:
            record["failures"] = divider_failures(record, record["figures"], name)
        print(f"read {path.name}: {len(record['figures'])} figures, exit {record['exit']}, "
              f"{record['cpu_s']:.0f} s of CPU", flush=True)
        runs[key] = record
    absent = [f"{bench} at {point}" for bench in benches for point in points if (bench, point) not in runs]
    if absent:
        raise CrossingError(f"no run of {', '.join(absent)}")
    return runs


def resolve(path):
    path = pathlib.Path(path)
    return path if path.is_absolute() else ROOT / path


def check_exit(record):
    """signoff sim exits 1 exactly when the pump row misses; the ring bench and the ring table exit 0."""
    if record["bench"] == "div" or record["error"]:
        return
    expected = 0
    if record["bench"] == "pump":
        charge = record["figures"].get("net_charge_fc")
        if charge is None:
            raise CrossingError(f"pump at {record['point']}: no net_charge_fc")
        expected = 1 if charge > 0.2 else 0
    if record["exit"] != expected:
        raise CrossingError(f"{record['bench']} at {record['point']}: the run exited {record['exit']}, "
                            f"the figures say {expected}; see {record['log']}")


def check_commits(runs, same_inputs):
    for record in runs.values():
        name = f"{record['bench']} at {record['point']}"
        if record["dirty_inputs"]:
            raise CrossingError(f"{name} ran with {record['dirty_inputs']} uncommitted bench inputs; "
                                f"remove its record to run it again")
        if not same_inputs(record["bench"], record["commit"]):
            raise CrossingError(f"{name} ran on {record['commit'][:7]}, whose bench inputs differ from HEAD; "
                                f"remove its record to run it again")


# Table

def build_table(runs, benches, points):
    """Each budget's figure at every point, and the point of its least margin."""
    table = []
    for budget in BUDGETS:
        if budget.bench not in benches:
            continue
        values = {}
        for point in points:
            run = runs[(budget.bench, point)]
            value = run["figures"].get(budget.figure)
            if value is None and not run["error"]:
                raise CrossingError(f"{budget.bench} at {point} printed no {budget.figure}")
            values[point] = value
        measured = [point for point in points if values[point] is not None]
        worst = None
        if measured and budget.margin(values[measured[0]]) is not None:
            worst = min(measured, key=lambda point: budget.margin(values[point]))
        table.append({"budget": budget, "values": values, "worst": worst})
    return table


def misses(table):
    """Budgets missed at a point, with the figure."""
    out = []
    for entry in table:
        budget = entry["budget"]
        for point, value in entry["values"].items():
            if value is None:
                continue
            margin = budget.margin(value)
            if margin is not None and margin < 0:
                out.append((budget, point, value))
    return out


def number(value):
    return f"{value:.4g}"


def cell(budget, value):
    if value is None:
        return "run failed"
    margin = budget.margin(value)
    return number(value) + (" (missed)" if margin is not None and margin < 0 else "")


def render(table, runs, benches, points, corners, head, date, command):
    at_corner = corners_at_points(corners)
    lines = [
        "# Crossings",
        "",
        f"Generated by `{command}` (benches/crossings.py) from commit {head[:7]} on {date}. Every figure "
        "comes from the schematic netlists. Nothing is extracted, and these runs are design runs outside "
        "sign-off.",
        "",
        "The specification's ranges form a box of process (ss, ff), temperature (-20 and 105 °C), supply "
        "(0.665 and 0.735 V, `vdd` and `vdd_lane` together) and passives (0.85 and 1.15, `rscale` and "
        "`cscale` together). Each block's shortest bench is run once at every point of the box below. A point "
        "is named by its process, temperature (m20 for -20 °C), supply and passives, and four of them are "
        "also sign-off corners.",
        "",
        "| Point | Process | Temperature (°C) | Supply (V) | Passives | Sign-off corner |",
        "|---|---|---|---|---|---|",
    ]
    for point in points:
        values = POINTS[point]
        lines.append(f"| {point} | {values['process']} | {values['temp']:g} | {values['vdd']:g} | "
                     f"{values['rscale']:g} | {at_corner.get(point, '')} |")
    lines += [
        "",
        "The ring table of the model bench (benches/crossing_tuning.py, 16 bands at seven levels) gives the "
        "tuning rows. The pump bench covers the bias, detector, pump and filter, the divider check div2 and "
        "div79, and the ring bench, where it was run, the bias, ring, phase buffers and samplers. Each run's "
        "deck header was read back, and it holds the point's models, temperature, supplies and passives.",
        "",
        "## Results",
        "",
    ]
    for bench in benches:
        entries = [entry for entry in table if entry["budget"].bench == bench]
        labels = [f"{entry['budget'].label} ({entry['budget'].unit})" if entry["budget"].unit
                  else entry["budget"].label for entry in entries]
        lines += [f"### {TITLES[bench]} ({BLOCKS[bench]})", "",
                  "| Point | " + " | ".join(labels) + " | Run |",
                  "|---|" + "---|" * len(entries) + "---|",
                  "| Budget | " + " | ".join(entry["budget"].limit_text() for entry in entries) + " | |",
                  "| Source | " + " | ".join(entry["budget"].source for entry in entries) + " | |"]
        for point in points:
            cells = [cell(entry["budget"], entry["values"][point]) for entry in entries]
            lines.append(f"| {point} | " + " | ".join(cells) + f" | {runs[(bench, point)]['name']} |")
        lines.append("| Least margin at | " + " | ".join(entry["worst"] or "" for entry in entries) + " | |")
        lines.append("")
        failures = [(point, text) for point in points for text in runs[(bench, point)]["failures"]]
        if failures:
            lines += ["The divider check failed on:", ""]
            lines += [f"- {point}: {text}" for point, text in failures]
            lines.append("")

    failed = [runs[(bench, point)] for bench in benches for point in points if runs[(bench, point)]["error"]]
    if failed:
        lines += ["## Runs that failed", "",
                  "These runs printed no figure, so their budgets are not judged at that point.", "",
                  "| Run | Exit | Reason |", "|---|---|---|"]
        lines += [f"| {record['name']} | {record['exit']} | {record['error'].replace('|', '/')} |" for record in failed]
        lines.append("")
    lines += ["## Misses", ""]
    missed = misses(table)
    if missed:
        lines += ["| Figure | Point | Figure value | Budget | Run |", "|---|---|---|---|---|"]
        for budget, point, value in missed:
            lines.append(f"| {budget.label} | {point} | {number(value)} {budget.unit} | {budget.limit_text()} | "
                         f"{runs[(budget.bench, point)]['name']} |")
    else:
        lines.append("Every budget is met at every point.")

    lines += [
        "", "## Runs", "",
        "Each run is one bench at one point in its own folder under build/crossings. CPU is user plus "
        "system time of the whole run, ngspice included.",
        "",
        "| Run | Commit | Dirty inputs | Exit | CPU (s) | Wall (s) | Command |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench in benches:
        for point in points:
            record = runs[(bench, point)]
            lines.append(f"| {record['name']} | {record['commit'][:7]} | {record['dirty_inputs']} | "
                         f"{record['exit']} | {record['cpu_s']:.0f} | {record['wall_s']:.0f} | "
                         f"`{record['command']}` |")
    total = sum(record["cpu_s"] for record in runs.values())
    lines += ["", f"The {len(runs)} runs took {total:.0f} s of CPU in all."]
    return "\n".join(lines) + "\n"


# Git

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)


def parse_inputs(entries):
    """Paths of each bench from '--inputs BENCH: PATH ...' entries."""
    inputs = {}
    for entry in entries:
        bench, sign, paths = entry.partition(":")
        if not sign or bench.strip() not in BENCHES or not paths.split():
            raise CrossingError(f"--inputs '{entry}' is not 'BENCH: PATH ...' for one of {', '.join(BENCHES)}")
        inputs[bench.strip()] = paths.split()
    return inputs


def inputs_match(inputs):
    def same(bench, commit):
        if bench not in inputs:
            raise CrossingError(f"no --inputs for the {bench} bench")
        result = git("diff", "--quiet", commit, "HEAD", "--", *inputs[bench])
        if result.returncode not in (0, 1):
            raise CrossingError(f"git diff {commit[:7]} HEAD failed: {result.stderr.strip()}")
        return result.returncode == 0
    return same


def choose(words, known, what):
    """The words given, each one of the known ones, in the order given."""
    unknown = [word for word in words if word not in known]
    if unknown or not words:
        raise CrossingError(f"{what} '{' '.join(words)}' must be one or more of {', '.join(known)}")
    return list(dict.fromkeys(words))


def main(argv=None, same_inputs=None, head=None):
    parser = argparse.ArgumentParser(description="block budgets at the points of the box of the corners' ranges")
    parser.add_argument("--runs", required=True, help="folder with records/ of make crossing-runs")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "roavel.limits.toml"))
    parser.add_argument("--out", required=True, help="markdown table to write")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--benches", nargs="+", default=list(DEFAULT_BENCHES), help="benches run at every point")
    parser.add_argument("--points", nargs="+", default=list(POINTS), help="box points to tabulate")
    parser.add_argument("--inputs", action="append", default=[],
                        help="'BENCH: PATH ...', the paths whose change since a run of the bench voids it")
    parser.add_argument("--date", help="date for the header (default today, UTC)")
    args = parser.parse_args(argv)
    benches = choose(args.benches, BENCHES, "--benches")
    points = choose(args.points, list(POINTS), "--points")

    # Read and check every run
    corners = load_corners(args.limits)
    runs = load_runs(args.runs, corners, benches, points)
    for record in runs.values():
        check_exit(record)
    if same_inputs is None:
        same_inputs = inputs_match(parse_inputs(args.inputs))
    if head is None:
        result = git("rev-parse", "HEAD")
        if result.returncode != 0:
            raise CrossingError(f"git rev-parse HEAD failed: {result.stderr.strip()}")
        head = result.stdout.strip()
    check_commits(runs, same_inputs)

    # Write the table
    table = build_table(runs, benches, points)
    date = args.date or datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    pathlib.Path(args.out).write_text(render(table, runs, benches, points, corners, head, date, args.command))
    print(f"wrote {args.out}: {len(table)} figures at {len(points)} points from {len(runs)} runs", flush=True)

    # Name every failed run and every miss
    failed = [record for record in runs.values() if record["error"]]
    for record in failed:
        print(f"crossing_run_failed {record['name']}: {record['error']}")
    missed = misses(table)
    for budget, point, value in missed:
        print(f"crossing_miss {budget.bench}.{budget.figure} at {point}: {number(value)} {budget.unit}, "
              f"budget {budget.limit_text()}")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(2)
