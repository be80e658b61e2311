# Ring oscillator bench
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
from measure import MeasureError, crossings, load_wrdata  # noqa: E402
import ring_figures as rf  # noqa: E402

BLOCKS = ["spice/ring.sp", "spice/phase_buffer.sp", "spice/sampler.sp"]
CLOCK_LOAD = pathlib.Path(__file__).resolve().parent / "loads" / "sampler_clock_load.sp"

LEVELS = [0.20, 0.225, 0.275, 0.325, 0.375, 0.425, 0.45]
LOW, HIGH, CENTRE = 0.20, 0.45, 0.325
REACH_LOW, REACH_HIGH = 0.225, 0.425
START = 2.0e-9
STEP = 2.3e-9
SETTLE = 0.9e-9
MAX_STEP = 1.65e-12
BANDS = 16


def bits(band):
    return [(band >> k) & 1 for k in range(4)]


def staircase(levels, start, step):
    """PWL source holding levels[k] from start + k step, with 20 ps ramps."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = start + k * step
        points += [(t, levels[k - 1]), (t + 20e-12, levels[k])]
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"pwl({text})"


def deck(title, band, vctrl_source, load, stop, saves, enable=None, klu=True, step=MAX_STEP):
    """Ring with taps, eight buffers and their 32 loads at one band."""
    lines = [f"* {title}", *ng.header_lines(), *ng.netlist_lines(BLOCKS)]
    if load == "clock":
        lines.append(f".include {CLOCK_LOAD}")

    # supplies, measured apart
    lines += [
        "vq vddq 0 {vdd}",
        "vl vddl 0 {vdd_lane}",
        "vs vdds 0 {vdd_lane}",
        "vb vddb 0 {vdd}",
        "vz vss 0 0",
    ]

    # bias stand-in, band bits and control
    if enable is None:
        lines.append("ibias vddb nbias 4.5u")
        levels = [f"{{{b}*vdd}}" for b in bits(band)]
        lines += [f"vbit{k} b{k} 0 {levels[k]}" for k in range(4)]
    else:
        ramp = f"{enable:.4e} 0 {enable + 300e-12:.4e}"
        lines.append(f"ibias vddb nbias pwl(0 0 {ramp} 4.5u)")
        v = ng.param("vdd")
        lines += [f"vbit{k} b{k} 0 pwl(0 0 {ramp} {b * v:.4f})" for k, b in enumerate(bits(band))]
    lines += [
        "Nbias nbias nbias vss vss nmos_lvt l=40n nfin=2",
        f"vctrls vcs 0 {vctrl_source}",
        "rctrl vcs vctrl {1k*rscale}",
    ]

    # ring and divider input load
    lines += [
        "xring vddq vss vctrl b0 b1 b2 b3 nbias p0 p1 p2 p3 p4 p5 p6 p7 tap ring",
        "Ndivp div tap vddq vddq pmos_lvt l=20n nfin=1",
        "Ndivn div tap vss vss nmos_lvt l=20n nfin=2",
        "cwdiv div vss {cwire*cscale}",
        "cwnbias nbias vss {cwire*cscale}",
        "cwvctrl vctrl vss {cwire*cscale}",
    ]

    # buffers and samplers, data inputs at mid-level with a small offset
    lines += [
        "vdp dps 0 {vdd_lane/2+0.01}",
        "vdn dns 0 {vdd_lane/2-0.01}",
        "rdp dps dp {1k*rscale}",
        "rdn dns dn {1k*rscale}",
    ]
    for k in range(8):
        lines.append(f"xbuf{k} vddl vss p{k} ck{k} phase_buffer")
        lines.append(f"cwck{k} ck{k} vss {{cwire*cscale}}")
        for j in range(4):
            if load == "clock":
                lines.append(f"xs{k}{j} vdds vss ck{k} sampler_clock_load")
            else:
                lines.append(f"xs{k}{j} vdds vss ck{k} dp dn op{k}{j} on{k}{j} sampler")

    # The 1 Tohm shunt on every node gives the gate-only bias nodes a DC path, without
    # which the solver stalls on nbias at some bands.
    lines += [
        ".option method=trap rshunt=1e12 klu" if klu else ".option method=trap rshunt=1e12",
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage all",
        f"wrdata {title}.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, title, build, columns):
    """Run a deck at the bench's fixed step and solver."""
    log = ng.run(folder, title, build(True, MAX_STEP), expect=[f"{title}.txt"])
    time, values = load_wrdata(folder / f"{title}.txt", columns, single_scale=True)
    return ng.cpu_seconds(log), time, values


def tuning(folder, bands, load):
    """Frequency of every band over the control staircase, and each band's vgnd response."""
    stop = START + len(LEVELS) * STEP
    steps = [(START + k * STEP, START + (k + 1) * STEP) for k in range(len(LEVELS))]
    source = staircase(LEVELS, START, STEP)
    curves, poles, cpu = {}, {}, 0.0
    level = ng.param("vdd") / 2 + 0.1
    for band in bands:
        title = f"tuning{band:02d}"

        def build(klu, step):
            return deck(title, band, source, load, stop, ["v(p0)", "v(xring.vgnd)"], klu=klu,
                        step=step)

        seconds, time, (p0, vgnd) = simulate(folder, title, build, 2)
        cpu += seconds
        freq = rf.staircase_frequencies(time, p0, level, steps, SETTLE)
        curves[band] = {v: f / 1e9 for v, f in zip(LEVELS, freq)}
        text = " ".join(f"{curves[band][v]:.3f}" for v in LEVELS)
        print(f"band {band:2d}: {text} GHz", flush=True)

        # virtual-ground time constant on the step into the window centre
        k = LEVELS.index(CENTRE)
        edges = crossings(time, p0, level, "rise")
        edges = edges[(edges >= steps[k - 1][0] + SETTLE) & (edges <= steps[k][1])]
        centres, means = rf.cycle_means(time, vgnd, edges)
        poles[band] = 1.0 / (2 * np.pi * rf.time_constant(centres, means, steps[k][0]))
    return curves, poles, cpu


def write_tuning(folder, curves):
    rows = ["band,vctrl,ghz"]
    for band in sorted(curves):
        rows += [f"{band},{v:.3f},{curves[band][v]:.5f}" for v in LEVELS]
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")


def operating(folder, band, load, stop=6e-9, start=3e-9):
    """Band at the window centre: ring edges, buffer delay and edges, supply currents."""
    title = f"centre_{load}"
    saves = [f"v(p{k})" for k in range(8)] + [f"v(ck{k})" for k in range(8)]
    saves += ["i(vq)", "i(vl)", "i(vs)", "v(xring.vgnd)"]

    def build(klu, step):
        return deck(title, band, f"dc {CENTRE}", load, stop, saves, klu=klu, step=step)

    cpu, time, values = simulate(folder, title, build, len(saves))
    nodes, clocks = values[:8], values[8:16]
    iq, il, isamp, vgnd = values[16:]
    window = (time >= start) & (time <= stop)
    vdd, lane = ng.param("vdd"), ng.param("vdd_lane")

    ring_asym = 0.0
    for v in nodes:
        low, high = rf.swing(v[window])
        rise, fall = rf.edge_times(time, v, low, high, start, stop)
        ring_asym = max(ring_asym, rf.edge_asymmetry(rise, fall))
    buffer_asym, delays, edges = 0.0, [], []
    for node, clock in zip(nodes, clocks):
        low, high = rf.swing(node[window])
        rise, fall = rf.edge_times(time, clock, 0.0, lane, start, stop)
        buffer_asym = max(buffer_asym, rf.edge_asymmetry(rise, fall))
        edges.append(max(rise.mean(), fall.mean()))
        delays.append(rf.delay(time, node, clock, 0.5 * (low + high), lane / 2, start,
                               stop - 0.5e-9))

    # whole cycles only for the supply averages
    up = crossings(time, nodes[0], 0.5 * sum(rf.swing(nodes[0][window])), "rise")
    up = up[(up >= start) & (up <= stop)]
    if len(up) < 3:
        raise MeasureError("too few cycles for the power average")
    span = (time >= up[0]) & (time <= up[-1])

    def mean(i):
        return -np.trapezoid(i[span], time[span]) / (up[-1] - up[0])

    return dict(
        cpu=cpu,
        frequency=(len(up) - 1) / (up[-1] - up[0]),
        ring_asym=ring_asym,
        buffer_asym=buffer_asym,
        delays=np.array(delays),
        edge=float(np.max(edges)),
        ring_power=mean(iq) * vdd,
        buffer_power=mean(il) * lane,
        sampler_power=mean(isamp) * lane,
        vgnd=float(np.mean(vgnd[span])),
    )


def startup(folder, band, enable=0.5e-9, stop=8e-9):
    """Ring current ramped on from a symmetric power-up state."""
    title = "startup"
    ramp = f"pwl(0 0 {enable:.4e} 0 {enable + 300e-12:.4e} {CENTRE})"
    saves = ["v(p0)", "v(p4)"]

    def build(klu, step):
        return deck(title, band, ramp, "clock", stop, saves, enable=enable, klu=klu, step=step)

    cpu, time, (p0, p4) = simulate(folder, title, build, 2)
    tail = time >= stop - 2e-9
    low, high = rf.swing(p0[tail])
    if high - low < 0.2:
        raise MeasureError(f"the ring did not start: p0 swings {high - low:.3f} V at the end")
    margin = 0.1 * (high - low)
    return cpu, rf.startup_time(time, p0, enable, low + margin, high - margin)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", default=None, help="comma-separated bands, default all")
    parser.add_argument("--tuning-load", default="clock", choices=["sampler", "clock"])
    args = parser.parse_args()
    bands = list(range(BANDS)) if args.bands is None else [int(b) for b in args.bands.split(",")]

    folder = ng.run_folder()
    print(f"ring bench at {ng.corner_name()} in {folder}", flush=True)
    figures, cpu = {}, 0.0

    # tuning curves
    # The sweep runs with the clock-only sampler loads, which halve its time. The
    # centre runs below compare them with the full samplers, and the ring frequency
    # of the centre band is checked against its tuning run.
    curves, poles, seconds = tuning(folder, bands, args.tuning_load)
    cpu += seconds
    write_tuning(folder, curves)
    if bands == list(range(BANDS)):
        figures["f_min_ghz"] = curves[0][LOW]
        figures["f_max_ghz"] = curves[BANDS - 1][HIGH]
        figures["overlap_min_pct"] = rf.overlap_min_pct(curves, LOW, HIGH)
        figures["reach_low_ghz"] = curves[0][REACH_LOW]
        figures["reach_high_ghz"] = curves[BANDS - 1][REACH_HIGH]
    centre = rf.nearest_band(curves, CENTRE, 4.0)
    slopes = rf.local_kvco(LEVELS, [curves[centre][v] for v in LEVELS])
    figures["kvco_ghz_per_v"] = float(np.mean(slopes[2:4]))
    figures["kvco_spread_pct"] = rf.kvco_spread_pct(curves, REACH_LOW, REACH_HIGH)
    figures["vground_pole_mhz"] = min(poles.values()) / 1e6
    print(f"band {centre} is nearest 4 GHz at {CENTRE} V", flush=True)

    # centre band with full samplers and with clock-only loads
    full = operating(folder, centre, "sampler")
    clock = operating(folder, centre, "clock")
    cpu += full["cpu"] + clock["cpu"]
    print(f"centre band runs at {full['frequency'] / 1e9:.3f} GHz with full samplers against "
          f"{curves[centre][CENTRE]:.3f} GHz in its tuning run, "
          f"virtual ground {full['vgnd']:.3f} V, samplers draw "
          f"{full['sampler_power'] * 1e3:.3f} mW", flush=True)
    figures["ring_edge_asymmetry_ps"] = full["ring_asym"] * 1e12
    figures["buffer_edge_asymmetry_ps"] = full["buffer_asym"] * 1e12
    figures["buffer_delay_ps"] = full["delays"].max() * 1e12
    figures["buffer_edge_ps"] = full["edge"] * 1e12
    figures["clock_load_delay_diff_ps"] = np.abs(full["delays"] - clock["delays"]).max() * 1e12
    figures["clock_load_power_diff_pct"] = (
        100.0 * abs(full["buffer_power"] - clock["buffer_power"]) / full["buffer_power"])
    # the sweep and the start-up run use the clock-only loads, so print what that costs in frequency
    figures["clock_load_freq_diff_pct"] = (
        100.0 * abs(full["frequency"] - clock["frequency"]) / full["frequency"])
    figures["power_mw"] = full["ring_power"] * 1e3
    figures["buffers_power_mw"] = full["buffer_power"] * 1e3

    # start-up from a symmetric state
    seconds, figures["startup_ns"] = startup(folder, centre)
    cpu += seconds
    figures["startup_ns"] *= 1e9
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimError, MeasureError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
