#!/usr/bin/python3
# Supply-induced jitter bench
import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_bench as pb  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = ROOT / "build" / "isf" / "roavel_isf"
FILES = ["spice/bias.sp", "spice/ring.sp", "spice/track.sp", "spice/div2.sp", "spice/phase_buffer.sp"]

RATES = {14: 3.5e9, 16: 4.0e9, 18: 4.5e9}
RIPPLE = 10e-3
TONES = [10e6, 100e6, 1e9]
STEPS_PER_CYCLE = 200

# Preset search
# The ISF tool places its pulses by the nominal period, and its figures move by several
# percent at 3.5 and 4 GHz and by about 60 % at 4.5 GHz when vctrl moves by 0.3 to 1 mV,
# as a 2 ps step moves the preset. So the ring runs keep the 1.5 ps step at which the
# bench's figures were set, below the loop's 2.5 ps, eight tap periods after 2 ns.
PRESET_STEP = 1.5e-12
# Band 4 runs 3.38 GHz at 0.325 V at ss, where nine tap edges after the 2 ns start could
# end past a 4.5 ns run, so every preset run is sized for 2.5 GHz
PRESET_STOP = 2e-9 + 10 / 2.5e9
ANCHOR_BANDS = [4, 13]
KVCO_OFFSET = 0.05
WINDOW = (0.225, 0.425)
RATE_TOLERANCE = 0.01

# Ripple run: start-up and a quiet stretch at the trough, then the tones joined at their extremes
QUIET = (2.0e-9, 3.5e-9)
FAST_PERIODS = 3
POINTS_PER_PERIOD = 64

# ISF pulse pairs on vddl, 40 pulses in the transient
PAIRS = 20
PULSE_AMPLITUDE = 10e-3
SWEEP = (10e6, 1e9)


class PsijError(RuntimeError):
    pass


# Ripple stimulus

def ripple_segments(tones=None, start=QUIET[1]):
    """Judged stretches of the ripple run: each tone from one extreme to the other, the fastest whole periods.

    Each tone is a cosine about the nominal lane supply. The lowest starts at its trough,
    where the quiet stretch holds the supply, and every later tone starts at the extreme
    where the one before ended, so the supply and its slope stay continuous. Half a period
    takes the supply through its whole swing, and below 1 GHz the buffers' delay follows
    it within their own delay of about 15 ps, so a longer stretch adds no larger change.
    """
    tones = sorted(TONES if tones is None else tones)
    segments = []
    t = start
    sign = -1.0
    for f in tones:
        if f == tones[-1]:
            length = FAST_PERIODS / f
        else:
            length = 0.5 / f
        segments.append({"tone": f, "start": t, "stop": t + length, "sign": sign})
        t += length
        if f != tones[-1]:
            sign = -sign
    return segments


def ripple_points(segments, amplitude=RIPPLE, points=POINTS_PER_PERIOD):
    """PWL corners (time, offset from the nominal lane supply) of the whole ripple."""
    first = segments[0]
    out = [(0.0, first["sign"] * amplitude)]
    for s in segments:
        step = 1.0 / (s["tone"] * points)
        count = int(round((s["stop"] - s["start"]) / step))
        for k in range(count + 1):
            t = s["start"] + k * step
            out.append((t, s["sign"] * amplitude * math.cos(2 * math.pi * s["tone"] * (t - s["start"]))))
    times = np.array([p[0] for p in out])
    keep = np.concatenate([[True], np.diff(times) > 1e-15])
    return times[keep], np.array([p[1] for p in out])[keep]


def pwl_source(name, node, times, offsets, level):
    body = "\n".join(f"+ {t:.6e} {level + v:.7f}" for t, v in zip(times, offsets))
    return f"{name} {node} 0 pwl(\n{body} )\n"


# Edge measurements

def refined_crossings(time, value, level, edge="rise"):
    """Crossings refined by the cubic through the two samples either side of each linear one.

    A clock edge spans only a few time steps at 200 steps a cycle, and the error of the
    linear crossing changes with where the steps fall, by tens of femtoseconds.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    out = []
    for x in measure.crossings(time, value, level, edge):
        k = int(np.searchsorted(time, x))
        if k < 2 or k + 1 >= len(time):
            out.append(x)
            continue
        span = time[k - 2:k + 2] - x
        roots = np.roots(np.polyfit(span, value[k - 2:k + 2] - level, 3))
        roots = roots[np.abs(roots.imag) < 1e-9 * (time[k] - time[k - 1])].real
        roots = roots[(roots >= time[k - 1] - x) & (roots <= time[k] - x)]
        out.append(x + roots[0] if len(roots) else x)
    return np.array(out)


def edge_delays(time, node, pin, node_level, pin_level):
    """Rising pin crossings and their delay from the ring node's rising crossing before each."""
    node_edges = refined_crossings(time, node, node_level, "rise")
    pin_edges = refined_crossings(time, pin, pin_level, "rise")
    if len(node_edges) < 2 or len(pin_edges) < 2:
        raise measure.MeasureError("too few rising edges at the ring node or the pin")
    period = float(np.median(np.diff(node_edges)))
    edges, delays = [], []
    for t in pin_edges:
        before = node_edges[node_edges <= t]
        if len(before) == 0:
            continue
        d = t - before[-1]
        if not 0 < d < period / 2:
            raise measure.MeasureError(f"pin edge at {t:g} s is {d:g} s after the ring node's edge")
        edges.append(t)
        delays.append(d)
    return np.array(edges), np.array(delays)


def spread(edges, values, start, stop, minimum=4):
    """Peak to peak of the values whose edges fall inside [start, stop)."""
    edges = np.asarray(edges, float)
    values = np.asarray(values, float)
    if edges.shape != values.shape:
        raise measure.MeasureError("edges and values differ in length")
    inside = (edges >= start) & (edges < stop)
    if np.sum(inside) < minimum:
        raise measure.MeasureError(f"only {int(np.sum(inside))} edges between {start:g} and {stop:g} s")
    chosen = values[inside]
    if not np.all(np.isfinite(chosen)):
        raise measure.MeasureError("non-finite values")
    return float(chosen.max() - chosen.min())


def predicted_shifts(edges, taus, response, width, ripple):
    """Edge shifts from the supply impulse response: sum of h(tau) v(t - tau) width at each edge.

    `taus` are the response's sample times before the edge (s), `width` their spacing, and
    `response` its values (s of shift per V s); `ripple` gives the supply offset (V) at
    any time.
    """
    taus = np.asarray(taus, float)
    response = np.asarray(response, float)
    if len(taus) < 3 or taus.shape != response.shape:
        raise measure.MeasureError("the impulse response needs three or more samples")
    if not (np.all(np.isfinite(taus)) and np.all(np.isfinite(response))):
        raise measure.MeasureError("non-finite impulse response")
    if np.any(np.diff(taus) <= 0):
        raise measure.MeasureError("impulse response times must increase")
    if not width > 0:
        raise measure.MeasureError("the impulse response needs a positive sample width")
    return np.array([np.sum(response * ripple(t - taus)) * width for t in np.asarray(edges, float)])


def agreement_pct(predicted, direct):
    if not direct > 0:
        raise measure.MeasureError(f"direct jitter {direct:g} is not positive")
    if not math.isfinite(predicted):
        raise measure.MeasureError("non-finite prediction")
    return 100.0 * abs(predicted - direct) / direct


def worst(values):
    """Largest of a mapping's values with its key; a missing or non-finite value fails."""
    if not values:
        raise measure.MeasureError("nothing to pick the worst of")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise measure.MeasureError(f"{key} has no finite value")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


# Tool output

def read_impulse(path):
    """tau_s, h_s_per_vs and width_s columns of the ISF tool's impulse response file."""
    try:
        rows = list(csv.DictReader(open(path, newline="")))
    except OSError as exc:
        raise measure.MeasureError(f"{path}: unreadable ({exc})") from exc
    if not rows or any(c not in rows[0] for c in ("tau_s", "h_s_per_vs", "width_s")):
        raise measure.MeasureError(f"{path}: no tau_s, h_s_per_vs and width_s columns")
    try:
        taus = np.array([float(r["tau_s"]) for r in rows])
        h = np.array([float(r["h_s_per_vs"]) for r in rows])
        widths = {float(r["width_s"]) for r in rows}
    except (TypeError, ValueError) as exc:
        raise measure.MeasureError(f"{path}: garbled number ({exc})") from exc
    if len(widths) != 1:
        raise measure.MeasureError(f"{path}: the samples differ in width")
    order = np.argsort(taus)
    return taus[order], h[order], widths.pop()


def read_tool_figures(text, names):
    out = {}
    for name in names:
        m = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)", text, re.M)
        if not m:
            raise measure.MeasureError(f"the ISF tool printed no {name}")
        out[name] = float(m.group(1))
        if not math.isfinite(out[name]):
            raise measure.MeasureError(f"the ISF tool gives {name} = {m.group(1)}")
    return out


# Preset

def find_band(bench, initial, targets):
    """Band and vctrl for each target from a few loop_osc runs.

    Two anchor bands at the window centre give a straight line of frequency over band. Each
    target takes the band nearest it on that line, measured at the centre and once more
    toward the target, and its vctrl comes from the slope of those two points. The ripple
    run checks the frequency that this gives.
    """
    measured = {}

    def at(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in measured:
            measured[key] = pb.ring_frequency(bench, band, vctrl, initial, max_step=PRESET_STEP,
                                              stop=PRESET_STOP)
        return measured[key]

    anchors = [at(b, pb.CENTRE) for b in ANCHOR_BANDS]
    fit = np.polyfit(ANCHOR_BANDS, anchors, 1)
    presets = {}
    for target in targets:
        curve = np.polyval(fit, np.arange(16))
        band = int(np.argmin(np.abs(curve - target)))
        for _ in range(3):
            f0 = at(band, pb.CENTRE)
            v1 = pb.CENTRE + (KVCO_OFFSET if target > f0 else -KVCO_OFFSET)
            f1 = at(band, v1)
            kvco = (f1 - f0) / (v1 - pb.CENTRE)
            if kvco <= 0:
                raise PsijError(f"ring frequency does not rise with vctrl in band {band}")
            vctrl = pb.CENTRE + (target - f0) / kvco
            if vctrl < WINDOW[0] and band > 0:
                band -= 1
            elif vctrl > WINDOW[1] and band < 15:
                band += 1
            else:
                break
        if not WINDOW[0] <= vctrl <= WINDOW[1]:
            raise PsijError(f"no band reaches {target / 1e9:.2f} GHz inside the control window")
        presets[target] = (band, vctrl, kvco)
        print(f"preset for {target / 1e9:.2f} GHz: band {band}, vctrl {vctrl:.4f} V, "
              f"Kvco {kvco / 1e9:.3f} GHz/V", flush=True)
    return presets


# Runs

def circuit(bench, band, vctrl):
    """The ring deck's body with its parameters, and its initial state file."""
    state = pb.operating_point(bench, vctrl, band)
    (bench.folder / "psij_initial.inc").write_text("\n".join(pb.oscillator_initial_lines(state)) + "\n")
    text = pb.set_params((pb.DECKS / "psij_ring.sp").read_text(), {"vtune": vctrl, **pb.bits("band", band, 4)})
    return text.split("\n", 1)


def ripple_run(bench, name, band, vctrl, rate, amplitude=RIPPLE, tones=None):
    """Ring node and pin waveforms with the tones on vddl."""
    title, body = circuit(bench, band, vctrl)
    segments = ripple_segments(tones)
    times, offsets = ripple_points(segments, amplitude)
    lane = ng.param("vdd_lane")
    step = 1.0 / (STEPS_PER_CYCLE * rate)
    stop = segments[-1]["stop"] + 50e-12
    lines = [title, *ng.header_lines(), *[f".include {p}" for p in bench.includes()], body,
             pwl_source("vddl", "vddl", times, offsets, lane),
             f".tran 1p {stop:.6e} 0 {step:.4e} uic",
             ".control", "set wr_singlescale", "run", "rusage all",
             f"wrdata {name}.txt v(p0) v(ck0)", "quit", ".endc", ".end"]
    bench.run(name, "\n".join(lines) + "\n", expect=[f"{name}.txt"])
    time, (p0, ck0) = measure.load_wrdata(bench.folder / f"{name}.txt", 2, single_scale=True)
    ripple = lambda t: np.interp(t, times, offsets)  # noqa: E731
    return time, p0, ck0, segments, ripple


def node_level(time, node):
    quiet = (time >= QUIET[0]) & (time <= QUIET[1])
    if np.sum(quiet) < 10:
        raise measure.MeasureError("the run holds no quiet stretch")
    low, high = node[quiet].min(), node[quiet].max()
    if high - low < 0.2:
        raise measure.MeasureError(f"the ring node swings only {high - low:.3f} V in the quiet stretch")
    return 0.5 * (low + high)


def isf_run(bench, name, band, vctrl, rate):
    """The ISF tool's supply command on the same ring and loads; its figures and impulse response."""
    if not TOOL.exists():
        raise PsijError(f"{TOOL} is missing; build it with `make isf`")
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = str(bench.folder / "psij_header.sp")
        pathlib.Path(header).write_text("\n".join(ng.header_lines()) + "\n")
    netlists = [line.split(None, 1)[1] for line in ng.netlist_lines(FILES)]
    netlists += [str(path) for path in pb.pll_blocks.CHAIN_FILES]
    work = bench.folder / name
    work.mkdir(exist_ok=True)
    command = [str(TOOL), "supply", "--header", header, *sum((["--netlist", n] for n in netlists), []),
               "--work", str(work), "--band", str(band), "--vctrl", f"{vctrl:.6f}", "--frequency", f"{rate:.6e}",
               "--level", f"{ng.param('vdd_lane'):.6f}", "--pairs", str(PAIRS),
               "--amplitude", f"{PULSE_AMPLITUDE:.4e}", "--ripple", f"{RIPPLE:.4e}",
               "--tones", ",".join(f"{f:.4e}" for f in TONES), "--sweep", f"{SWEEP[0]:.4e},{SWEEP[1]:.4e}"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise PsijError(f"isf supply exit {result.returncode}: {result.stderr.strip()[-2000:]}")
    figures = read_tool_figures(result.stdout, ["cpu_s", "worst_pp_ps", "ring_shift_s_per_vs", "ring_pp_10mhz_ps"]
                                + [f"pp_{int(round(f / 1e6))}mhz_ps" for f in TONES])
    bench.cpu.append((name, figures["cpu_s"]))
    return figures, read_impulse(work / "supply_impulse.csv")


# Bench

def judge_rate(bench, rate, band, vctrl, isf, tones):
    """Direct ripple run at one rate against the ISF prediction of that rate."""
    ghz = rate / 1e9
    tag = f"{ghz:.1f}".replace(".", "p")
    time, p0, ck0, segments, ripple = ripple_run(bench, f"ripple_{tag}", band, vctrl, rate, tones=tones)
    edges, delays = edge_delays(time, p0, ck0, node_level(time, p0), ng.param("vdd_lane") / 2)
    node_edges = refined_crossings(time, p0, node_level(time, p0), "rise")
    running = measure.frequency(time, p0, node_level(time, p0), QUIET[0], QUIET[1])
    if abs(running / rate - 1) > RATE_TOLERANCE:
        raise PsijError(f"the ring runs at {running / 1e9:.4f} GHz for the {ghz:.1f} GHz rate")
    quiet = spread(edges, delays, *QUIET)
    print(f"{ghz:.1f} GHz: ring at {running / 1e9:.4f} GHz, buffer delay {np.median(delays) * 1e12:.2f} ps, "
          f"{quiet * 1e15:.1f} fs of delay spread with no ripple", flush=True)

    figures, (taus, h, width) = isf
    shifts = predicted_shifts(edges, taus, h, width, ripple)
    out = {"quiet_fs": quiet * 1e15, "isf_worst_ps": figures["worst_pp_ps"], "frequency_ghz": running / 1e9,
           "ring_shift": figures["ring_shift_s_per_vs"], "node_edges": node_edges, "ripple": ripple}
    for s in segments:
        label = f"{int(round(s['tone'] / 1e6))}mhz"
        direct = spread(edges, delays, s["start"], s["stop"]) - quiet
        at_edges = spread(edges, shifts, s["start"], s["stop"])
        envelope = figures[f"pp_{label}_ps"]
        out[label] = {"direct": direct * 1e12, "edges": at_edges * 1e12, "isf": envelope,
                      "agreement": agreement_pct(at_edges, direct)}
        print(f"{ghz:.1f} GHz, {s['tone'] / 1e6:.0f} MHz: direct {direct * 1e12:.3f} ps pp, ISF estimate "
              f"{envelope:.3f} ps pp (worst phase), {at_edges * 1e12:.3f} ps pp at the run's edges, "
              f"agreement {out[label]['agreement']:.1f} %", flush=True)
    return out


def ring_motion(bench, rate, band, vctrl, moved, shift, ripple):
    """Ring-node edge movement with the ripple against a run at the nominal lane supply.

    The ISF's lasting ring shift `shift` (s per V s) predicts the movement as the shift
    times the integral of the supply offset.
    """
    ghz = rate / 1e9
    tag = f"{ghz:.1f}".replace(".", "p")
    time, p0, _, segments, _ = ripple_run(bench, f"still_{tag}", band, vctrl, rate, amplitude=0.0)
    still = refined_crossings(time, p0, node_level(time, p0), "rise")
    count = min(len(still), len(moved))
    if count < 10 or np.max(np.abs(still[:count] - moved[:count])) > 0.25 / rate:
        raise measure.MeasureError("the ring node's edges of the two runs do not pair up")
    difference = moved[:count] - still[:count]
    grid = np.linspace(0.0, still[count - 1], 200001)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (ripple(grid[1:]) + ripple(grid[:-1])) * np.diff(grid))])
    predicted = shift * np.interp(still[:count], grid, integral)
    out = {}
    for s in segments:
        out[s["tone"]] = spread(still[:count], difference, s["start"], s["stop"]) * 1e12
        estimate = spread(still[:count], predicted, s["start"], s["stop"]) * 1e12
        print(f"{ghz:.1f} GHz, {s['tone'] / 1e6:.0f} MHz: the ring node's edges move {out[s['tone']]:.3f} ps pp "
              f"against the run at the nominal lane supply (open loop); the ISF's lasting shift gives "
              f"{estimate:.3f} ps pp (estimate)", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply-induced jitter bench")
    parser.add_argument("--rates", default="14,16,18", help="divide ratios, comma-separated")
    parser.add_argument("--ring-motion", action="store_true",
                        help="also run each rate without ripple and report how far the ring node moves")
    parser.add_argument("--all-tones", action="store_true",
                        help="run the 10 MHz tone at every rate, not only at the rate that the ISF finds worst")
    args = parser.parse_args(argv)
    divides = [int(n) for n in args.rates.split(",")]
    corner = ng.corner_name()
    folder = ng.run_folder()
    print(f"psij bench at {corner} in {folder}", flush=True)
    bench = pb.Bench(folder, FILES)

    bias = pb.operating_point(bench, pb.CENTRE, 8)
    presets = find_band(bench, pb.oscillator_initial_lines(bias), [RATES[n] for n in divides])

    # ISF of every rate first, to choose where the slow tone runs
    # Half a 10 MHz period is 50 ns of transient, two thirds of a rate's CPU, and the
    # response is flat from 10 to 100 MHz, so CI runs it at the worst rate alone.
    isf = {}
    for n in divides:
        rate = RATES[n]
        band, vctrl, _ = presets[rate]
        tag = f"{rate / 1e9:.1f}".replace(".", "p")
        isf[n] = isf_run(bench, f"isf_{tag}", band, vctrl, rate)
    slowest = worst({n: isf[n][0]["worst_pp_ps"] for n in divides})[0]
    if not args.all_tones:
        print(f"the {TONES[0] / 1e6:.0f} MHz tone runs at N = {slowest}, where the ISF predicts the most jitter; "
              f"the other rates run {', '.join(f'{f / 1e6:.0f} MHz' for f in TONES[1:])}", flush=True)

    results = {}
    for n in divides:
        rate = RATES[n]
        band, vctrl, _ = presets[rate]
        tones = TONES if args.all_tones or n == slowest else TONES[1:]
        results[n] = judge_rate(bench, rate, band, vctrl, isf[n], tones)
        if args.ring_motion:
            ring_motion(bench, rate, band, vctrl, results[n]["node_edges"], results[n]["ring_shift"],
                        results[n]["ripple"])

    label = f"schematic transistors, {corner}"
    for n in divides:
        r = results[n]
        cells = ", ".join(f"{k}: {r[k]['direct']:.3f} direct, {r[k]['edges']:.3f} ISF at the edges, "
                          f"{r[k]['agreement']:.1f} %" for k in r if k.endswith("mhz"))
        print(f"divide {n} ({RATES[n] / 1e9:.1f} GHz): {cells}")
        print(f"divide {n}: ring at {r['frequency_ghz']:.4f} GHz, {r['quiet_fs']:.1f} fs of delay spread with no ripple; "
              f"ISF estimate of the worst over {SWEEP[0] / 1e6:.0f} MHz to {SWEEP[1] / 1e9:.0f} GHz "
              f"{r['isf_worst_ps']:.3f} ps pp; lasting ring shift {r['ring_shift']:.4g} s per V s (estimate)")
    jitter = worst({n: results[n]["isf_worst_ps"] for n in divides})
    agreement = worst({(n, k): results[n][k]["agreement"] for n in divides for k in results[n]
                       if k.endswith("mhz")})
    print(f"jitter_pp_ps is the ISF tool's estimate, worst at N = {jitter[0]}; agreement_pct is worst at "
          f"N = {agreement[0][0]}, {agreement[0][1]} ({label})")
    pushing = worst({n: isf[n][0]["ring_pp_10mhz_ps"] for n in divides})
    print(f"ring_pushing_pp_ps is the ISF tool's estimate of the ring's own edges, open loop, for a whole "
          f"10 MHz period of the ripple through the buffers' input stage, worst at N = {pushing[0]}")
    print(f"jitter_pp_ps = {jitter[1]:.4f}")
    print(f"ring_pushing_pp_ps = {pushing[1]:.4f}")
    print(f"agreement_pct = {agreement[1]:.4f}")
    print(f"cpu_s = {bench.cpu_total():.1f}")
    for name, cpu in bench.cpu:
        print(f"run {name}: {cpu:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (PsijError, pb.BenchError, ng.SimError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"psij bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
