#!/usr/bin/python3
# Ring table at one corner
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_bench  # noqa: E402
import pll_blocks  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring table and tuning figures at the environment's corner")
    parser.add_argument("--level-ns", type=float, help="length of each staircase level in ns "
                        f"(default {pll_blocks.RING_STEP * 1e9:g})")
    args = parser.parse_args(argv)
    folder = ng.run_folder()
    print(f"ring table at {ng.corner_name()} in {folder}", flush=True)

    # Lengthen the levels where the slowest band needs it. At ss and -20 C band 0 runs near
    # 2.1 GHz at 0.2 V, so two periods after the 1 ns settling ran past a 1.95 ns level.
    if args.level_ns is not None:
        if args.level_ns * 1e-9 < pll_blocks.RING_STEP:
            raise ng.SimError(f"levels of {args.level_ns:g} ns are shorter than the table's own")
        pll_blocks.RING_STEP = args.level_ns * 1e-9
        print(f"staircase levels of {args.level_ns:g} ns", flush=True)

    # Run every band at the seven levels, then the model bench's tuning figures
    runs = pll_blocks.Runs(folder)
    table = pll_blocks.ring_table(runs)
    pll_bench.tuning_figures(table, folder)
    print(f"cpu_s = {runs.total():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, pll_bench.BenchError) as exc:
        print(f"ring table failed: {exc}", file=sys.stderr)
        sys.exit(1)
