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
    argparse.ArgumentParser(description="ring table and tuning figures at the environment's corner").parse_args(argv)
    folder = ng.run_folder()
    print(f"ring table at {ng.corner_name()} in {folder}", flush=True)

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
