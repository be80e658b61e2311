#!/usr/bin/env python3
# Icarus runs of the controller testbenches

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent

BENCHES = {
    "reset": ("tb_reset", "reset_unknown_outputs"),
    "sequence": ("tb_sequence", "failures"),
    "gain": ("tb_gain", "failures"),
}


class BenchError(Exception):
    pass


def cell_models():
    """Verilog models of the typical RVT cells that synthesis maps to."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BenchError("FLOW_HOME is not set, so the ASAP7 cell models can't be found")
    models = sorted((pathlib.Path(flow) / "platforms" / "asap7" / "verilog" / "stdcell").glob(
        "asap7sc7p5t_*_RVT_TT_*.v"))
    if len(models) != 5:
        raise BenchError(f"expected five RVT TT cell models under {flow}, found {len(models)}")
    return models


def run(bench, rtl_dir, work_dir, netlist=None):
    top, figure = BENCHES[bench]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    defines = []
    if netlist:
        if not pathlib.Path(netlist).is_file():
            raise BenchError(f"missing netlist {netlist}")
        sources = [pathlib.Path(netlist)] + cell_models()
        defines = ["-DGATE_LEVEL"]
        rtl_dir = netlist
    else:
        sources = sorted(pathlib.Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl_dir}")
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / f"{top}.vvp"
    log = work_dir / f"{top}.log"

    # Compile the testbench with the RTL
    print(f"compiling {top} with {len(sources)} files from {rtl_dir}", flush=True)
    command = ["iverilog", "-g2012", *defines, "-o", str(image), "-s", top, str(HERE / f"{top}.sv")]
    compiled = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Run it and keep the log
    print(f"running {top}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stderr}")

    # Take the figure from its one line
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{figure} = N' in {log}, found {len(values)}")
    return figure, int(values[0])


def main():
    parser = argparse.ArgumentParser(description="Run a controller testbench in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--work", default=str(ROOT / "build" / "rtl"), help="run folder")
    parser.add_argument("--netlist", help="mapped netlist to run instead of the RTL, with the kit's cell models")
    args = parser.parse_args()
    try:
        figure, value = run(args.bench, args.rtl, args.work, args.netlist)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.bench} bench: {figure} = {value}")
    return 0 if value == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
