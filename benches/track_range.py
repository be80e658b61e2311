#!/usr/bin/python3
# Tracking range of the ring
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
import pll_blocks as pb  # noqa: E402

BANDS = (0, 8, 15)
GAIN_BAND = 8
# Absolute tracking-gate levels, near the ends the track block reaches
ENDS = (0.10, 0.62)
# Small steps around the preset for the gain on vtrk, and around vpre for Kvco
TRACK_STEP = 0.01
CONTROL_STEP = 0.025

START, STEP, LONG_STEP = pb.RING_START, 2.6e-9, 4.0e-9
SETTLE, PERIODS = pb.RING_SETTLE, pb.RING_PERIODS
MAX_STEP = 1.65e-12
TAP_FILE = pb.RING_TAP_FILE


def printed_values(log, name):
    """Every value that ngspice's print gave for one vector, in order."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)
    return [float(v) for v in pattern.findall(log)]


def operating_point(runs):
    """vpre and the copy's diode at the preset, and vtrk at both ends of its reach."""
    runs.measure("track_op", "track_range_op.sp", {}, pb.RING_BLOCKS, [])
    log = (runs.folder / "track_op.log").read_text(errors="replace")
    vpre = printed_values(log, "v(vpre)")
    pcopy = printed_values(log, "v(xlegs.pcopy)")
    vtrk = printed_values(log, "v(vtrk)")
    if len(vpre) != 1 or len(pcopy) != 1 or len(vtrk) != 3:
        raise ng.SimError("track_op: expected vpre and pcopy once and vtrk three times")
    return {"vpre": vpre[0], "pcopy": pcopy[0], "vtrk_preset": vtrk[0],
            "vtrk_low_end": vtrk[1], "vtrk_high_end": vtrk[2]}


def frequencies(runs, name, band, levels, vtrk, pcopy):
    """Tap frequency at each control level with the tracking gate and the copy's diode forced."""
    padded = list(levels) + [levels[-1]] * (3 - len(levels))
    values = {f"bit{k}": b for k, b in enumerate(pb.bits(band, 4))}
    values.update({f"level{k}": float(v) for k, v in enumerate(padded)})
    values.update(count=len(levels), vtrk=float(vtrk), pcopy=float(pcopy), start=START, maxstep=MAX_STEP)

    for step in (STEP, LONG_STEP):
        values["step"] = step
        got = runs.measure(name, "track_range.sp", values, pb.RING_BLOCKS, ["supply"], [TAP_FILE])
        record = runs.folder / f"{name}_tap.txt"
        (runs.folder / TAP_FILE).replace(record)
        edges = pb.tap_edges(record, got["supply"] / 2, START + len(levels) * step)
        try:
            return pb.staircase_frequencies(edges, len(levels), START, step, SETTLE, PERIODS)
        except pb.LevelTooShort as exc:
            if step == LONG_STEP:
                raise
            print(f"{name}: {exc}, again with {LONG_STEP * 1e9:g} ns levels", flush=True)


def percent(frequency, preset):
    return 100.0 * (frequency / preset - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", type=int, nargs="+", default=list(BANDS))
    parser.add_argument("--ends", choices=("fixed", "reach", "both"), default="both",
                        help="vtrk at 0.10 and 0.62 V, at the ends the track block reaches, or both")
    args = parser.parse_args(argv)
    runs = pb.Runs(ng.run_folder())
    corner = ng.corner_name()
    print(f"tracking range at {corner} in {runs.folder}", flush=True)
    figures = {}

    # preset and reach
    point = operating_point(runs)
    vpre, pcopy = point["vpre"], point["pcopy"]
    figures.update(point)
    print(f"vpre {vpre:.4f} V, pcopy {point['pcopy']:.4f} V, vtrk reaches "
          f"{point['vtrk_low_end']:.4f} to {point['vtrk_high_end']:.4f} V", flush=True)

    # levels of vtrk: fixed, and the ends the integrator reaches with vctrl at the window's ends
    ends = []
    if args.ends in ("fixed", "both"):
        ends += [(f"{round(end * 1000):03d}mv", end) for end in ENDS]
    if args.ends in ("reach", "both"):
        ends += [("low_end", point["vtrk_low_end"]), ("high_end", point["vtrk_high_end"])]

    # each band at the preset and at each level
    for band in args.bands:
        if band == GAIN_BAND and args.ends != "reach":
            levels = [vpre, vpre - CONTROL_STEP, vpre + CONTROL_STEP]
            preset, low, high = frequencies(runs, f"b{band:02d}_preset", band, levels, pcopy, pcopy)
            kvco = (high - low) / (2 * CONTROL_STEP)
            figures[f"kvco_b{band:02d}_ghz_v"] = kvco / 1e9
        else:
            (preset,) = frequencies(runs, f"b{band:02d}_preset", band, [vpre], pcopy, pcopy)
        figures[f"f_b{band:02d}_preset_ghz"] = preset / 1e9
        print(f"band {band}: {preset / 1e9:.4f} GHz at the preset", flush=True)
        for tag, end in ends:
            (frequency,) = frequencies(runs, f"b{band:02d}_{tag}", band, [vpre], end, pcopy)
            figures[f"f_b{band:02d}_{tag}_ghz"] = frequency / 1e9
            figures[f"change_b{band:02d}_{tag}_pct"] = percent(frequency, preset)
            print(f"band {band}: {frequency / 1e9:.4f} GHz at vtrk {end:.4f} V, "
                  f"{percent(frequency, preset):+.2f} %", flush=True)

        # gain on vtrk around the preset
        if band == GAIN_BAND and args.ends != "reach":
            (below,) = frequencies(runs, f"b{band:02d}_below", band, [vpre], pcopy - TRACK_STEP, pcopy)
            (above,) = frequencies(runs, f"b{band:02d}_above", band, [vpre], pcopy + TRACK_STEP, pcopy)
            gain = (above - below) / (2 * TRACK_STEP)
            figures[f"track_gain_b{band:02d}_ghz_v"] = gain / 1e9
            figures[f"track_over_kvco_b{band:02d}"] = abs(gain) / kvco
            print(f"band {band}: {gain / 1e9:.3f} GHz/V on vtrk, Kvco {kvco / 1e9:.3f} GHz/V on vctrl, "
                  f"ratio {abs(gain) / kvco:.3f}", flush=True)

    figures["cpu_s"] = runs.total()
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (runs.folder / "track_range.txt").write_text(text)
    print(f"schematic figures at {corner}:\n{text}", end="", flush=True)


if __name__ == "__main__":
    main()
