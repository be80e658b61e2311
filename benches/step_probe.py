#!/usr/bin/python3
# Largest-step probe
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit_cells  # noqa: E402
import pll_bench as pb  # noqa: E402
import ngspice_run as ng  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
BLOCKS = ["bias", "ring", "track", "div2", "div79", "phase_buffer", "pfd"]
LOADS = ["benches/loads/sampler_clock_load.sp", "benches/loads/sampler_loads.sp",
         "benches/loads/ring_pll_loads.sp", "benches/loads/reference_driver.sp"]
RING_PLL_LOADS = ROOT / "benches" / "loads" / "ring_pll_loads.sp"

# The ring cases are the preset search's loop_osc deck, less its first divider or
# with the counter added, so that they start as the loop runs do.
CASES = ["ring", "ring_div2", "ring_dividers", "detector"]
# The band nearest 4 GHz at 0.325 V at each corner, from the model bench's ring table
BANDS = {"tt": 5, "ss": 8, "ss_cold": 11, "ss_lowrc": 1, "ff_hot": 0, "ff": 2}
SIGN_OFF_CORNERS = ["tt", "ss", "ss_cold", "ss_lowrc", "ff_hot"]
VCTRL = 0.325
RING_STOP = 6e-9
# The counter may take 3 ns to enter its cycle, and a cycle is 4 ns
DIVIDER_STOP = 10e-9
DETECTOR_STOP = 12.5e-9
STEPS = [2.5e-12, 5e-12]
# ring rate out of this window means the ring did not run
RING_HZ = (2.5e9, 6.5e9)

ABORT = re.compile(r"timestep too small;?\s*time\s*=\s*([-+0-9.eE]+)", re.I)


class ProbeError(RuntimeError):
    pass


class ProbeBench(pb.Bench):
    """The loop bench's runs with a chosen counter netlist."""

    def __init__(self, folder, div79=None):
        self.div79 = pathlib.Path(div79).resolve() if div79 else ROOT / "spice" / "div79.sp"
        files = [str(self.div79) if b == "div79" else str(ROOT / "spice" / f"{b}.sp") for b in BLOCKS]
        super().__init__(folder, files)

    def includes(self):
        if self._includes is None:
            paths = list(self.files) + [str(ROOT / f) for f in LOADS]
            # A counter netlist under trial may still name kit cells
            cells = kit_cells.cells_in_spice(paths)
            kit = kit_cells.kit_cells_netlist(cells, self.folder / "kit_cells.sp")
            self._includes = [str(kit)] + paths
        return self._includes


def stop_of(case):
    return {"detector": DETECTOR_STOP, "ring_dividers": DIVIDER_STOP}.get(case, RING_STOP)


def undivided_chain(source, folder):
    """The ring with its PLL loads less its first divider and that divider's wire, as ring_pll_loads_undivided."""
    lines = [line for line in pathlib.Path(source).read_text().splitlines() if not line.startswith("*")]
    kept = [line for line in lines if not line.startswith(("xdiv2 ", "cw_ckdiv2 ", "cw_ckdiv2b "))]
    if len(kept) != len(lines) - 3:
        raise ProbeError(f"{source} has no first divider with its two wire loads")
    title = f"* Ring with its PLL loads less its first divider, written by benches/step_probe.py from {source}"
    text = "\n".join([title, *kept]) + "\n"
    renamed = re.sub(r"^(\.subckt|\.ends)\s+ring_pll_loads\b", r"\1 ring_pll_loads_undivided", text, flags=re.M | re.I)
    if renamed.count("ring_pll_loads_undivided") != 2:
        raise ProbeError(f"{source} does not hold the subcircuit ring_pll_loads")
    path = folder / "ring_pll_loads_undivided.sp"
    path.write_text(renamed)
    return path


def ring_deck(bench, case, step, band):
    """loop_osc at the step, cut down or extended for the case."""
    values = {"vtune": VCTRL, "tmax": step, "tstop": stop_of(case), **pb.bits("band", band, 4)}
    lines = bench.deck("loop_osc.sp", values).splitlines()
    chain = [k for k, line in enumerate(lines) if re.search(r"\sring_pll_loads\s*$", line)]
    if len(chain) != 1:
        raise ProbeError("loop_osc.sp does not hold the ring with its PLL loads once")

    # Swap in the chain without its first divider
    if case == "ring":
        lines[chain[0]] = re.sub(r"ring_pll_loads\s*$", "ring_pll_loads_undivided", lines[chain[0]])
        lines.insert(1, f".include {undivided_chain(RING_PLL_LOADS, bench.folder)}")
    if case == "ring_dividers":
        at = next((k for k, line in enumerate(lines) if line.startswith(".option")), None)
        if at is None:
            raise ProbeError("loop_osc.sp has no .option line")
        lines[at:at] = (DECKS / "step_div79.sp").read_text().splitlines()[1:] + [""]
    return "\n".join(lines) + "\n"


def detector_deck(bench, step):
    return bench.deck("step_detector.sp", {"tmax": step, "tstop": DETECTOR_STOP})


def read_log(log, stop):
    """Outcome of one run: simulated time, CPU, abort time or None, and the measures."""
    aborted = ABORT.search(log)
    for pattern in ng.FATAL:
        match = pattern.search(log)
        if match and not (aborted and re.search(r"timestep too small|aborted", match.group(0), re.I)):
            raise ProbeError(f"ngspice reported '{match.group(0).strip()}'")
    cpu = ng.cpu_seconds(log)
    reached = float(aborted.group(1)) if aborted else stop
    if not 0 < reached <= stop:
        raise ProbeError(f"the run reached {reached:g} s of {stop:g} s")
    equations = re.search(r"Circuit Equations\s*=\s*(\d+)", log)
    measures = {}
    for key, value in re.findall(r"^\s*(span|fb_first|fb_span|up_width)\s*=\s*([-+0-9.eE]+)", log, re.M):
        measures[key.lower()] = float(value)
    return {"reached_s": reached, "cpu_s": cpu, "cpu_per_ns": cpu / (reached * 1e9),
            "abort_s": reached if aborted else None, "measures": measures,
            "equations": int(equations.group(1)) if equations else None}


def check_running(case, result):
    """A run that held must show its clocks running; raise if one stalled."""
    if result["abort_s"] is not None:
        return
    got = result["measures"]
    if case == "detector":
        width = got.get("up_width")
        if width is None or not 50e-12 < width < 400e-12:
            raise ProbeError(f"detector up pulse {width} s is not plausible")
        return
    span = got.get("span")
    if span is None or not RING_HZ[0] < 8 / span < RING_HZ[1]:
        raise ProbeError(f"tap span {span} s is not eight periods of a running ring")
    if case == "ring_dividers":
        period = got.get("fb_span")
        if period is None or abs(period / (16 * span / 8) - 1) > 0.05:
            raise ProbeError(f"feedback period {period} s is not 16 tap periods")


def run_one(bench, case, step, corner):
    name = f"step_{case}_{corner}_{int(round(step * 1e14)):03d}"
    stop = stop_of(case)
    if case == "detector":
        text = detector_deck(bench, step)
    else:
        text = ring_deck(bench, case, step, BANDS[corner])
    folder = bench.folder
    ng.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    print(f"ngspice {name}", flush=True)
    proc = subprocess.run(["ngspice", "-b", "-o", str(log_path), f"{name}.sp"], cwd=folder,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if not log_path.exists():
        raise ProbeError(f"{name}: ngspice wrote no log")
    log = log_path.read_text(errors="replace") + proc.stdout
    try:
        result = read_log(log, stop)
        check_running(case, result)
    except (ProbeError, ng.SimError) as exc:
        raise ProbeError(f"{name}: {exc}") from exc
    if proc.returncode != 0 and result["abort_s"] is None:
        raise ProbeError(f"{name}: ngspice exit {proc.returncode}")
    return result


def line_of(case, corner, step, result):
    outcome = "held" if result["abort_s"] is None else f"aborted at {result['abort_s'] * 1e9:.3f} ns"
    extra = ""
    if result.get("equations"):
        extra += f", {result['equations']} equations"
    if "span" in result["measures"]:
        extra += f", tap {8 / result['measures']['span'] / 1e9:.3f} GHz"
    return (f"{case:14s} {corner} {step * 1e12:4.1f} ps  {outcome:22s} "
            f"{result['cpu_per_ns']:6.2f} s/ns ({result['cpu_s']:.1f} s){extra}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest time step that each part of the loop holds.")
    parser.add_argument("--cases", nargs="+", default=CASES, choices=CASES)
    parser.add_argument("--corners", nargs="+", default=SIGN_OFF_CORNERS, choices=list(BANDS))
    parser.add_argument("--steps", nargs="+", type=float, default=[s * 1e12 for s in STEPS],
                        help="largest steps in ps")
    parser.add_argument("--div79", help="counter netlist to use in place of spice/div79.sp")
    parser.add_argument("--out", default="build/step_probe", help="run folder")
    args = parser.parse_args(argv)
    if args.div79 and not pathlib.Path(args.div79).is_file():
        print(f"step_probe: {args.div79} is missing", file=sys.stderr)
        return 1

    # Run every case at every corner and step
    rows = []
    for corner in args.corners:
        os.environ["SIGNOFF_CORNER"] = corner
        folder = pathlib.Path(args.out).resolve() / corner
        folder.mkdir(parents=True, exist_ok=True)
        bench = ProbeBench(folder, args.div79)
        try:
            state = pb.operating_point(bench, VCTRL, BANDS[corner])
            (folder / "osc_initial.inc").write_text("\n".join(pb.oscillator_initial_lines(state)) + "\n")
            for case in args.cases:
                for step in args.steps:
                    result = run_one(bench, case, step * 1e-12, corner)
                    rows.append(line_of(case, corner, step * 1e-12, result))
                    print(rows[-1], flush=True)
        except (ProbeError, pb.BenchError, kit_cells.KitError, ng.SimError) as exc:
            print(f"step_probe failed: {exc}", file=sys.stderr)
            return 1

    # Report
    report = pathlib.Path(args.out).resolve() / "results.txt"
    report.write_text("\n".join(rows) + "\n")
    print(f"step_probe: wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
