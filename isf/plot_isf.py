#!/usr/bin/python3
# ISF plot of the ring
# Generates doc/isf_tt.png from the isf_*.csv files of a `roavel_isf ring` run.
import csv
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NODES = [("p0", "tab:blue"), ("p4", "tab:orange"), ("vgnd", "tab:green")]


def read(path):
    if not path.exists():
        sys.exit(f"plot_isf: {path} is missing; run roavel_isf ring first")
    rows = list(csv.DictReader(path.open()))
    if len(rows) < 3:
        sys.exit(f"plot_isf: {path} holds {len(rows)} rows")
    try:
        return [(float(r["phase_rad"]), float(r["gamma"]), float(r["node_v"])) for r in rows]
    except (KeyError, ValueError) as error:
        sys.exit(f"plot_isf: {path} is garbled ({error})")


def main(folder, out, title):
    folder = pathlib.Path(folder)
    data = {name: read(folder / f"isf_{name}.csv") for name, _ in NODES}

    # Draw Gamma above, node voltages below
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for name, colour in NODES:
        points = data[name]
        cycles = [p[0] / (2 * math.pi) for p in points]
        top.plot(cycles, [p[1] for p in points], "o-", color=colour, markersize=3, linewidth=0.9,
                 label=f"Gamma, {name}")
        bottom.plot(cycles, [p[2] for p in points], "-", color=colour, linewidth=0.9, label=name)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("Gamma (q_max dphi/dq)")
    top.legend(fontsize=7, loc="best")
    top.set_title(title, fontsize=7.5)
    bottom.set_xlabel("phase (cycles from the rising crossing of p0)")
    bottom.set_ylabel("node voltage (V)")
    bottom.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_isf: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_isf.py RUN_FOLDER OUT.png TITLE")
    main(*sys.argv[1:])
