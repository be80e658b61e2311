#!/usr/bin/env python3
# Controller synthesis check

import argparse
import gzip
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent

LIBRARIES = [
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
]

CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)")
LATCH = re.compile(r"^\s*(latch|latch_bank)\s*\(|clock_gating_integrated_cell")


class SynthError(Exception):
    pass


def library_folder():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise SynthError("FLOW_HOME is not set, so the ASAP7 Liberty files can't be found")
    folder = pathlib.Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"
    if not folder.is_dir():
        raise SynthError(f"no Liberty folder {folder}")
    return folder


def unpack_libraries(work):
    """Copy the typical RVT Liberty files into the run folder, decompressed."""
    source = library_folder()
    target = work / "lib"
    target.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in LIBRARIES:
        path = source / name
        if not path.is_file():
            raise SynthError(f"missing Liberty file {path}")
        out = target / name.removesuffix(".gz")
        if not out.exists() or out.stat().st_mtime < path.stat().st_mtime:
            print(f"unpacking {name}", flush=True)
            opener = gzip.open if name.endswith(".gz") else open
            with opener(path, "rb") as src, open(out, "wb") as dst:
                shutil.copyfileobj(src, dst)
        paths.append(out)
    return paths


def latch_cells(paths):
    """Names of Liberty cells that hold a latch, clock gates included."""
    names = set()
    for path in paths:
        current = None
        with open(path) as lib:
            for line in lib:
                match = CELL.match(line)
                if match:
                    current = match.group(1)
                elif current and LATCH.search(line):
                    names.add(current)
    if not names:
        raise SynthError("no latch cell found in the Liberty files, so the check can't tell them")
    return names


def check(rtl_dir, work):
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not on PATH")
    script = pathlib.Path(rtl_dir) / "synth.tcl"
    if not script.is_file():
        raise SynthError(f"missing {script}")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    latches = latch_cells(unpack_libraries(work))
    print(f"{len(latches)} latch cells in the Liberty files", flush=True)

    # Synthesise
    stat_file = work / "mapped_stat.json"
    stat_file.unlink(missing_ok=True)
    log = work / "yosys.log"
    print(f"synthesising {rtl_dir} with yosys, log in {log}", flush=True)
    env = dict(os.environ, SYNTH_WORK=str(work), TMPDIR="/tmp")
    with open(log, "w") as out:
        result = subprocess.run(["yosys", "-c", str(script)], stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    errors = [line for line in text.splitlines() if "ERROR" in line]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[-5:]) or text[-2000:]
        raise SynthError(f"yosys exited with {result.returncode}:\n{detail}")
    if not stat_file.is_file():
        raise SynthError(f"yosys wrote no {stat_file}")

    # Count cells and look for latches
    modules = json.loads(stat_file.read_text())["modules"]
    if len(modules) != 1:
        raise SynthError(f"expected one flattened module, found {len(modules)}")
    stat = next(iter(modules.values()))
    by_type = stat["num_cells_by_type"]
    found = {name: n for name, n in by_type.items() if name in latches or "latch" in name.lower()}
    generic = {name: n for name, n in by_type.items() if name.startswith("$")}
    flops = sum(n for name, n in by_type.items() if name.startswith("DFF"))
    figures = {
        "synth_cells": stat["num_cells"],
        "synth_area_um2": round(stat["area"], 2),
        "synth_flops": flops,
        "synth_latches": sum(found.values()),
        "synth_unmapped": sum(generic.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    if found:
        raise SynthError(f"latch cells in the netlist: {found}")
    if generic:
        raise SynthError(f"unmapped cells in the netlist: {generic}")
    if stat["num_cells"] == 0 or flops == 0:
        raise SynthError("empty netlist")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Synthesise the controller to ASAP7 and refuse latches")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL and synth.tcl")
    parser.add_argument("--work", default=str(ROOT / "build" / "rtl" / "synth"), help="run folder")
    args = parser.parse_args()
    try:
        check(args.rtl, args.work)
    except SynthError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("synthesis check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
