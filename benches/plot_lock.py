#!/usr/bin/python3
# Lock transient plot
import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, out, title):
    path = pathlib.Path(folder) / "phase_error.csv"
    if not path.exists():
        sys.exit(f"plot_lock: {path} is missing; run the loop bench first")
    rows = list(csv.DictReader(path.open()))
    if not rows:
        sys.exit(f"plot_lock: {path} is empty")
    time = [float(r["ref_edge_s"]) * 1e9 for r in rows]
    error = [float(r["phase_error_ps"]) for r in rows]
    vctrl = [float(r["filter_after_v"]) * 1e3 for r in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(time, error, ".-", markersize=3)
    top.axhline(10, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-10, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(time, vctrl, ".-", markersize=3, color="tab:green")
    bottom.set_ylabel("filter voltage (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png TITLE")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
