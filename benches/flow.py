#!/usr/bin/env python3
# Controller flow bench

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "flow" / "config.mk"
DESIGN = "roavel_ctrl"
PLATFORM = "asap7"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

SECTION = re.compile(r"^=+\n(finish [^\n]+)\n-+\n", re.MULTILINE)
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def sections(text):
    """Split a final report into its sections by title."""
    found = {}
    matches = list(SECTION.finditer(text))
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        found[match.group(1).strip()] = text[match.end():end]
    return found


def section_line(found, title, pattern):
    """Return the groups of the one line of a section that matches the pattern."""
    if title not in found:
        raise FlowError(f"the final report has no section '{title}'")
    lines = [line.strip() for line in found[title].splitlines() if line.strip()]
    if len(lines) != 1:
        raise FlowError(f"section '{title}' holds {len(lines)} lines, not one")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise FlowError(f"section '{title}' has an unparsed line: {lines[0]!r}")
    return match.groups()


def time_scale_ns(found):
    """Nanoseconds per unit of the report's times."""
    title = "finish report_units"
    if title not in found:
        raise FlowError(f"the final report has no section '{title}'")
    units = re.findall(r"^\s*time\s+1(ps|ns)\s*$", found[title], re.MULTILINE)
    if len(units) != 1:
        raise FlowError("the final report gives no single time unit")
    return {"ps": 1e-3, "ns": 1.0}[units[0]]


def group_slacks(found, title):
    """Worst slack of every path group in a slack-only section."""
    if title not in found:
        raise FlowError(f"the final report has no section '{title}'")
    lines = [line.strip() for line in found[title].splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise FlowError(f"section '{title}' has no table of group slacks")
    slacks = {}
    for line in lines[2:]:
        match = re.fullmatch(rf"(\S+)\s+{NUMBER}", line)
        if not match:
            raise FlowError(f"section '{title}' has an unparsed line: {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def read_slacks(text):
    """Setup and hold slack in ns at each corner, and the worse of the corners."""
    found = sections(text)
    scale = time_scale_ns(found)
    figures = {}
    for check, delay in CHECKS.items():
        for corner in CORNERS:
            slacks = group_slacks(found, f"finish report_checks -path_delay {delay} -scenes {corner}")
            figures[f"{check}_slack_{corner}_ns"] = min(slacks.values()) * scale
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)

    # Check the worse corner against the flow's own worst setup slack
    (overall,) = section_line(found, "finish report_worst_slack", rf"worst slack max {NUMBER}")
    if abs(float(overall) * scale - figures["setup_slack_ns"]) > 0.01 * scale:
        raise FlowError(
            f"the corners' worst setup slack {figures['setup_slack_ns']:.5f} ns differs "
            f"from the report's {float(overall) * scale:.5f} ns")
    return figures


def read_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its DRC report."""
    if "DRT-0198" not in log_text:
        raise FlowError("the detailed router's log does not reach the end of routing (DRT-0198)")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unparsed count of violations: {counts[-1]!r}")
    count = int(counts[-1])

    # The DRC report lists each violation left
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router's log counts {count} violations and its DRC report lists {listed}")
    return count


def read_design(metrics_text):
    """Cell count, area and utilisation from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable final metrics: {error}") from None
    keys = {
        "cells": "finish__design__instance__count",
        "area_um2": "finish__design__instance__area",
        "utilisation_pct": "finish__design__instance__utilization",
    }
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"the final metrics have no number for {key}")
        figures[name] = value
    figures["utilisation_pct"] *= 100
    return figures


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work, cores, extra):
    """Run the stock flow from scratch and return its CPU seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to the OpenROAD flow")

    # Clear the previous run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "--no-print-directory", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
        f"FLOW_VARIANT={VARIANT}", *extra,
    ]
    print("flow: " + " ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if re.match(r"^(Running|\[INFO\] Running|make.*Error|Error|\[ERROR)", line) or "Elapsed time" in line:
                print("flow: " + line.rstrip(), flush=True)
        code = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow exited with {code} after {cpu:.0f} s of CPU; see {log_path}")
    return cpu


def main():
    parser = argparse.ArgumentParser()
    default_work = ROOT / "build" / "flow"
    if os.environ.get("SIGNOFF_DIR"):
        default_work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    parser.add_argument("--work", default=str(default_work))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()

    try:
        cpu = None
        if not args.reports_only:
            cpu = run_flow(work, args.cores, [])

        # Read the final reports
        print("flow: reading the final reports", flush=True)
        reports = work / "reports" / PLATFORM / DESIGN / VARIANT
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        figures = read_slacks(read_file(reports / "6_finish.rpt"))
        figures["route_violations"] = read_violations(
            read_file(logs / "5_2_route.log"), read_file(reports / "5_route_drc.rpt"))
        figures.update(read_design(read_file(logs / "6_report.json")))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name in sorted(figures):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
