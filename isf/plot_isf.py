#!/usr/bin/python3
# ISF plot of the ring
# Generates doc/isf_tt.png (make isf-tt) from the isf_*.csv and waveform.csv files of a
# `roavel_isf ring` run.
import csv
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"p0": "tab:blue", "p4": "tab:orange", "vgnd": "tab:green"}


def read(path, columns):
    if not path.exists():
        sys.exit(f"plot_isf: {path} is missing; run roavel_isf ring first")
    rows = list(csv.DictReader(path.open()))
    if len(rows) < 3:
        sys.exit(f"plot_isf: {path} holds {len(rows)} rows")
    try:
        return [[float(row[c]) for c in columns] for row in rows]
    except (KeyError, ValueError) as error:
        sys.exit(f"plot_isf: {path} is garbled ({error})")


def main(folder, out, title):
    folder = pathlib.Path(folder)
    isf = {name: read(folder / f"isf_{name}.csv", ["phase_rad", "gamma"]) for name in COLOURS}
    wave = read(folder / "waveform.csv", ["phase_rad", "p0", "p4", "vgnd"])

    # Draw the ring nodes' Gamma, the virtual ground's, then one cycle of the nodes
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.4, 2]})
    for panel, names in ((axes[0], ["p0", "p4"]), (axes[1], ["vgnd"])):
        for name in names:
            points = sorted(isf[name])
            panel.plot([p[0] / (2 * math.pi) for p in points], [p[1] for p in points], "o-",
                       color=COLOURS[name], markersize=3, linewidth=0.9, label=f"Gamma of {name}")
        panel.axhline(0, color="grey", linewidth=0.6)
        panel.set_ylabel("Gamma")
        panel.legend(fontsize=7, loc="best")
    axes[0].set_title(title, fontsize=7.5)
    cycles = [row[0] / (2 * math.pi) for row in wave]
    for column, name in enumerate(["p0", "p4", "vgnd"], start=1):
        axes[2].plot(cycles, [row[column] for row in wave], color=COLOURS[name], linewidth=0.9, label=name)
    axes[2].set_xlabel("phase (cycles from the rising crossing of p0)")
    axes[2].set_ylabel("node voltage (V)")
    axes[2].legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_isf: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_isf.py RUN_FOLDER OUT.png TITLE")
    main(*sys.argv[1:])
