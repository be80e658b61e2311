#!/usr/bin/python3
# Wire-load margins table
import argparse
import csv
import datetime
import math
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ("model", "inlock")
NOMINAL_FF = 0.15
DOUBLED_FF = 0.30
RECORD_KEYS = ("bench", "corner", "cwire_ff", "command", "commit", "dirty_inputs", "started", "exit",
               "cpu_s", "wall_s", "values", "log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class WireError(RuntimeError):
    pass


# Limits

class Row:
    def __init__(self, entry, every_corner):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".", 1)[0]
        self.min = entry.get("min")
        self.max = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = list(entry.get("corners", every_corner))
        self.places = [()]
        for name, values in entry.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            self.places = [place + (f"{name}={value}",) for place in self.places for value in values]
        if self.min is None and self.max is None:
            raise WireError(f"row {self.name} has neither min nor max")

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"≥ {self.min:g}")
        if self.max is not None:
            parts.append(f"≤ {self.max:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        """Distance to the nearer limit, positive when met, and the limit it is taken from."""
        candidates = []
        if self.min is not None:
            candidates.append((value - self.min, self.min))
        if self.max is not None:
            candidates.append((self.max - value, self.max))
        return min(candidates)


def load_rows(path, benches=BENCHES):
    """Locked rows whose figure one of the benches prints, in the file's order."""
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    every_corner = [corner["name"] for corner in limits.get("corner", [])]
    if not every_corner:
        raise WireError(f"{path} names no corner")
    rows = [Row(entry, every_corner) for entry in limits.get("spec", [])
            if entry.get("figure", "").split(".", 1)[0] in benches]
    if not rows:
        raise WireError(f"{path} has no row of {' or '.join(benches)}")
    return rows


def load_pending(path):
    """Row names that signoff/pending lists as roavel:spec:ROW."""
    names = set()
    if path is None or not pathlib.Path(path).exists():
        return names
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("roavel:spec:"):
            names.add(words[0].split(":", 2)[2])
    return names


# Runs

def read_record(path, benches=BENCHES):
    record = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if " = " not in line:
            raise WireError(f"{path}:{number}: not 'key = value'")
        key, value = line.split(" = ", 1)
        record[key.strip()] = value.strip()
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise WireError(f"{path}: no {', '.join(missing)}")
    try:
        record["cwire_ff"] = float(record["cwire_ff"])
        record["exit"] = int(record["exit"])
        record["cpu_s"] = float(record["cpu_s"])
        record["wall_s"] = float(record["wall_s"])
        record["dirty_inputs"] = int(record["dirty_inputs"])
    except ValueError as error:
        raise WireError(f"{path}: {error}") from None
    if record["bench"] not in benches:
        raise WireError(f"{path}: bench {record['bench']} is not one of {', '.join(benches)}")
    return record


def parse_where(where):
    """Corner and parameters of a values.csv 'where' field, such as 'ss cwire=3e-16'."""
    words = where.split()
    if not words:
        raise WireError("empty 'where' field")
    changes = {}
    for word in words[1:]:
        if "=" not in word:
            raise WireError(f"'where' field '{where}' is not CORNER NAME=VALUE ...")
        name, value = word.split("=", 1)
        changes[name] = value
    return words[0], changes


def read_values(path, corner, cwire_ff):
    """Figures of one run's spec/values.csv, by row and place ('divide=14'), every line of this corner and load."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WireError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise WireError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise WireError(f"{path}:{number}: {len(line)} fields")
        row, where, text = line[0], line[1], line[2]
        found, changes = parse_where(where)
        try:
            value = float(text)
            load = float(changes.get("cwire", "nan")) * 1e15
        except ValueError:
            raise WireError(f"{path}:{number}: '{text}' or '{where}' is not a number") from None
        if not math.isfinite(value):
            raise WireError(f"{path}:{number}: {row} = {text}")
        if found != corner or not math.isclose(load, cwire_ff, rel_tol=1e-6):
            raise WireError(f"{path}:{number}: run at '{where}', expected {corner} with cwire {cwire_ff} fF")
        place = tuple(f"{name}={changes[name]}" for name in changes if name != "cwire")
        if (row, place) in values:
            raise WireError(f"{path}:{number}: a second value of {row} at '{where}'")
        values[(row, place)] = value
    return values


def load_runs(folder, benches=BENCHES):
    """Records and figures of every run under folder/records, keyed by bench, corner and load."""
    records = sorted((pathlib.Path(folder) / "records").glob("*.txt"))
    if not records:
        raise WireError(f"no run records under {folder}/records")
    runs = {}
    for path in records:
        record = read_record(path, benches)
        key = (record["bench"], record["corner"], record["cwire_ff"])
        if key in runs:
            raise WireError(f"{path}: a second run of {key}")
        values_path = pathlib.Path(record["values"])
        if not values_path.is_absolute():
            values_path = ROOT / values_path
        record["figures"] = read_values(values_path, record["corner"], record["cwire_ff"])
        print(f"read {path.name}: {len(record['figures'])} figures, exit {record['exit']}, "
              f"{record['cpu_s']:.0f} s of CPU", flush=True)
        runs[key] = record
    return runs


def check_exit(record, rows):
    """signoff sim exits 1 exactly when a row of its bench missed or had no figure, else 0."""
    # signoff sim judges every row of the bench at the run's corner, so a row set at tt alone
    # that the bench does not measure at ss counts as a row with no figure there
    judged = [row for row in rows if row.bench == record["bench"] and not row.stretch]
    failed = [row.name for row in judged for place in row.places
              if (row.name, place) not in record["figures"]
              or row.margin(record["figures"][(row.name, place)])[0] < 0]
    failed = list(dict.fromkeys(failed))
    expected = 1 if failed else 0
    if record["exit"] != expected:
        raise WireError(f"{record['bench']} at {record['corner']}, {record['cwire_ff']} fF: signoff sim exited "
                        f"{record['exit']}, but the rows say {expected} (failed: {', '.join(failed) or 'none'}); "
                        f"see {record['log']}")


def check_commits(runs, same_inputs):
    """Every run was made on a clean checkout whose bench inputs equal those of HEAD."""
    for record in runs.values():
        name = f"{record['bench']} at {record['corner']}, {record['cwire_ff']} fF"
        if record["dirty_inputs"]:
            raise WireError(f"{name} ran with {record['dirty_inputs']} uncommitted bench inputs; "
                            f"remove its record to run it again")
        if not same_inputs(record["commit"]):
            raise WireError(f"{name} ran on {record['commit'][:7]}, whose bench inputs differ from HEAD; "
                            f"remove its record to run it again")


# Table

def build_table(rows, runs, pending):
    """One entry a row, corner and place, with the figure at both loads; missing figures raise."""
    table = []
    for row in rows:
        for corner in row.corners:
            for place in row.places:
                where = " ".join((corner, *place))
                entry = {"row": row, "corner": where}
                for label, load in (("nominal", NOMINAL_FF), ("doubled", DOUBLED_FF)):
                    run = runs.get((row.bench, corner, load))
                    if run is None:
                        raise WireError(f"no {row.bench} run at {corner} with {load} fF")
                    value = run["figures"].get((row.name, place))
                    # A pending or stretch row may still lack its figure; it is shown as such
                    if value is None and row.name not in pending and not row.stretch:
                        raise WireError(f"{row.name} has no figure in {row.bench} at {where}, {load} fF")
                    entry[label] = value
                table.append(entry)
    return table


def misses(table):
    """Rows that gate and miss their limit at the doubled load, with their figure."""
    out = []
    for entry in table:
        row, value = entry["row"], entry["doubled"]
        if not row.stretch and value is not None and row.margin(value)[0] < 0:
            out.append((row, entry["corner"], value))
    return out


def number(value, digits=4):
    return f"{value:.{digits}g}"


def margin_cells(row, value):
    if value is None:
        return ["no figure", "", ""]
    margin, limit = row.margin(value)
    share = f"{100 * margin / abs(limit):+.1f}" if limit else "n/a"
    return [number(value), f"{margin:+.4g}", share]


def move_share(entry):
    row = entry["row"]
    before, limit = row.margin(entry["nominal"])
    after, _ = row.margin(entry["doubled"])
    return 100 * (after - before) / abs(limit) if limit else 0.0


def move_cells(row, entry):
    if entry["nominal"] is None or entry["doubled"] is None:
        return ["", ""]
    before, limit = row.margin(entry["nominal"])
    after, _ = row.margin(entry["doubled"])
    move = after - before
    share = f"{100 * move / abs(limit):+.1f}" if limit else "n/a"
    return [f"{move:+.4g}", share]


def render(table, runs, head, date, command, benches=BENCHES):
    lines = [
        "# Wire-load margins",
        "",
        f"Generated by `{command}` (benches/wire_margins.py) from commit {head[:7]} on {date}. "
        "The figures come from the schematic netlists and, for the model rows, from the loop model "
        "with parameters measured by the schematic block benches. Nothing of the analog blocks is "
        "extracted.",
        "",
        "On ASAP7 no analog block is drawn, so the layout step is the wire load doubled. Every local "
        f"net carries the `cwire` capacitor ({NOMINAL_FF:.2f} fF at every corner, scaled by `cscale`). "
        f"The {' and '.join(f'`{bench}`' for bench in benches)} benches were run at each corner with the "
        f"configured value and with `--at cwire={DOUBLED_FF:.2f}e-15`, and the rows below are every locked "
        "row that these benches give, at the corners and places that the row names.",
        "",
        "The margin is the distance from the figure to the limit in the row's unit, positive when the "
        "row is met, and also as a percentage of the limit. The move is the margin at "
        f"{DOUBLED_FF:.2f} fF less the margin at {NOMINAL_FF:.2f} fF, so a negative move means that "
        "the doubled load took margin away.",
        "",
        "## Margins",
        "",
        f"| Row | Limit | Corner | {NOMINAL_FF:.2f} fF | Margin | Margin % | {DOUBLED_FF:.2f} fF | Margin "
        "| Margin % | Move | Move % |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in table:
        row = entry["row"]
        name = f"{row.name} (stretch)" if row.stretch else row.name
        cells = [name, row.limit_text(), entry["corner"], *margin_cells(row, entry["nominal"]),
                 *margin_cells(row, entry["doubled"]), *move_cells(row, entry)]
        lines.append("| " + " | ".join(cells) + " |")

    moved = sorted((entry for entry in table if entry["nominal"] is not None and entry["doubled"] is not None),
                   key=lambda entry: -abs(move_share(entry)))
    if moved:
        lines += ["", "The largest moves as a share of the limit are "
                  + ", ".join(f"{entry['row'].name} at {entry['corner']} ({move_share(entry):+.2f} %)"
                              for entry in moved[:3]) + "."]

    absent = sorted({entry["row"].name for entry in table
                     if entry["nominal"] is None or entry["doubled"] is None})
    if absent:
        lines += ["", "No figure is printed yet for " + ", ".join(f"`{name}`" for name in absent)
                  + ". A row on the pending list or a stretch row may lack one, and every other row "
                  "has a figure at both loads."]
    if any(entry["row"].figure == "model.rj_rms_ps" and entry["nominal"] is not None for entry in table):
        lines += ["", "Random jitter is an estimate of the model."]

    missed = misses(table)
    lines += ["", f"## Rows missed at {DOUBLED_FF:.2f} fF", ""]
    if missed:
        lines += ["| Row | Corner | Figure | Limit |", "|---|---|---|---|"]
        lines += [f"| {row.name} | {corner} | {number(value)} | {row.limit_text()} |"
                  for row, corner, value in missed]
    else:
        lines.append(f"Every row that gates is met at {DOUBLED_FF:.2f} fF.")

    lines += [
        "", "## Runs", "",
        "Each run is one `signoff sim` of one bench at one corner and load, in its own `--out` folder "
        "under build/wire. CPU is user plus system time of the whole run, ngspice included. The "
        "benches of the other rows were not run.",
        "",
        "| Bench | Corner | cwire (fF) | Commit | Exit | CPU (s) | Wall (s) | Command |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for key in sorted(runs, key=lambda key: (benches.index(key[0]), key[1], key[2])):
        record = runs[key]
        lines.append(f"| {record['bench']} | {record['corner']} | {record['cwire_ff']:.2f} | "
                     f"{record['commit'][:7]} | {record['exit']} | {record['cpu_s']:.0f} | "
                     f"{record['wall_s']:.0f} | `{record['command']}` |")
    total = sum(record["cpu_s"] for record in runs.values())
    lines += ["", f"The {len(runs)} runs took {total:.0f} s of CPU in all."]
    return "\n".join(lines) + "\n"


# Git

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)


def inputs_match(inputs):
    def same(commit):
        result = git("diff", "--quiet", commit, "HEAD", "--", *inputs)
        if result.returncode not in (0, 1):
            raise WireError(f"git diff {commit[:7]} HEAD failed: {result.stderr.strip()}")
        return result.returncode == 0
    return same


def main(argv=None, same_inputs=None, head=None):
    parser = argparse.ArgumentParser(description="margins of the benches' rows at two wire loads")
    parser.add_argument("--runs", required=True, help="folder with records/ of make wire-runs")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "roavel.limits.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", required=True, help="markdown table to write")
    parser.add_argument("--command", default="make wire-margins")
    parser.add_argument("--inputs", default="", help="paths whose change since a run voids it")
    parser.add_argument("--date", help="date for the header (default today, UTC)")
    parser.add_argument("--benches", default=" ".join(BENCHES), help="benches whose rows are tabled")
    args = parser.parse_args(argv)

    benches = tuple(args.benches.split())
    rows = load_rows(args.limits, benches)
    pending = load_pending(args.pending)
    runs = load_runs(args.runs, benches)
    for record in runs.values():
        check_exit(record, rows)
    if same_inputs is None:
        same_inputs = inputs_match(args.inputs.split())
    if head is None:
        result = git("rev-parse", "HEAD")
        if result.returncode != 0:
            raise WireError(f"git rev-parse HEAD failed: {result.stderr.strip()}")
        head = result.stdout.strip()
    check_commits(runs, same_inputs)

    table = build_table(rows, runs, pending)
    date = args.date or datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    pathlib.Path(args.out).write_text(render(table, runs, head, date, args.command, benches))
    print(f"wrote {args.out}: {len(table)} rows and corners from {len(runs)} runs", flush=True)

    missed = misses(table)
    for row, corner, value in missed:
        print(f"wire_margin_{row.name} at {corner}: {number(value)} {row.unit} at {DOUBLED_FF:.2f} fF, "
              f"limit {row.limit_text()}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WireError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire_margins failed: {error}", file=sys.stderr)
        sys.exit(2)
