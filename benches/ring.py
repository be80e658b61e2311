# Ring oscillator bench
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
from measure import MeasureError, crossings, load_wrdata  # noqa: E402
import ring_figures as rf  # noqa: E402

BLOCKS = ["spice/bias.sp", "spice/ring.sp", "spice/track.sp", "spice/phase_buffer.sp", "spice/sampler.sp"]
HERE = pathlib.Path(__file__).resolve().parent
CLOCK_LOAD = HERE / "loads" / "sampler_clock_load.sp"
SAMPLER_LOADS = HERE / "loads" / "sampler_loads.sp"
LEGS_OP = HERE / "decks" / "ring_legs_op.sp"
NOISE = HERE / "decks" / "ring_noise.sp"
BIAS = HERE.parent / "spice" / "bias.sp"

# Band probe: a step into the window centre gives the band's frequency and the
# virtual ground's pole. It runs at 1.65 ps, because band 15 aborted at 3.3 ps at tt
# with this deck's KLU solver.
PROBE_LEVELS = [0.275, 0.325]
HIGH, CENTRE = 0.45, 0.325
START = 1.5e-9
STEP = 2.6e-9
SETTLE = 0.9e-9
PROBE_STEP = 1.65e-12
MAX_STEP = 1.65e-12
BANDS = 16
RATES = {14: 3.5, 16: 4.0, 18: 4.5}
# Probes of neighbouring bands a rate, after the first guess
SEARCH_PROBES = 4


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


def supply_levels():
    """Supply and logic nodes at their sources' levels, for the transients' initial conditions."""
    vdd, lane = ng.param("vdd"), ng.param("vdd_lane")
    return {"vddq": vdd, "vddb": vdd, "vddi": vdd, "en": vdd, "hold": vdd, "vddl": lane, "vdds": lane}


def deck(title, band, vctrl_source, load, stop, saves, initial, enable=None, klu=True, step=MAX_STEP):
    """Ring with taps, eight buffers and their 32 loads at one band, hold high."""
    lines = [f"* {title}", *ng.header_lines(), *ng.netlist_lines(BLOCKS)]
    if load == "clock":
        lines += [f".include {CLOCK_LOAD}", f".include {SAMPLER_LOADS}"]

    # supplies, measured apart
    lines += [
        "vq vddq 0 {vdd}",
        "vl vddl 0 {vdd_lane}",
        "vs vdds 0 {vdd_lane}",
        "vb vddb 0 {vdd}",
        "vi vddi 0 {vdd}",
        "vz vss 0 0",
    ]

    # bias block, band bits and control
    lines += ["ven en 0 {vdd}", "xbias vddb vss en nbias pbias vpre bias"]
    if enable is None:
        levels = [f"{{{b}*vdd}}" for b in bits(band)]
        lines += [f"vbit{k} b{k} 0 {levels[k]}" for k in range(4)]
    else:
        ramp = f"{enable:.4e} 0 {enable + 300e-12:.4e}"
        v = ng.param("vdd")
        lines += [f"vbit{k} b{k} 0 pwl(0 0 {ramp} {b * v:.4f})" for k, b in enumerate(bits(band))]
    lines += [
        "vhold hold 0 {vdd}",
        f"vctrls vcs 0 {vctrl_source}",
        "rctrl vcs vctrl {1k*rscale}",
    ]

    # ring and divider input load
    lines += [
        "xring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring",
        "xtrack vddq vss vctrl vpre hold nbias vtrk track",
        "Ndivp div tap vddq vddq pmos_lvt l=20n nfin=4",
        "Ndivn div tap vss vss nmos_lvt l=20n nfin=4",
        "cwdiv div vss {cwire*cscale}",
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
        lines.append(f"xbuf{k} vddi vddl vss p{k} ck{k} phase_buffer")
        lines.append(f"cwck{k} ck{k} vss {{cwire*cscale}}")
        if load != "clock":
            lines += [f"xs{k}{j} vdds vss ck{k} dp dn op{k}{j} on{k}{j} sampler" for j in range(4)]
    if load == "clock":
        lines.append("xloads vdds vss " + " ".join(f"ck{k}" for k in range(8)) + " sampler_loads")

    # The transient starts from the bias nodes' operating point instead of solving the
    # whole ring, whose operating point fails at the cold corners. The 100 Gohm shunt
    # on every node gives the stacks that are off a DC path.
    # The supplies and logic levels start at their sources' levels too. With uic an
    # unlisted node starts at 0 V, so the tracking capacitor on vddq took the supply's
    # step, held vtrk and pcopy near 0.9 V and starved the legs for tens of nanoseconds.
    start = {**supply_levels(), **initial}
    lines += [
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()),
        ".option method=trap rshunt=1e11 klu" if klu else ".option method=trap rshunt=1e11",
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e} uic",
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


def legs_point(folder, title, band=0, level=CENTRE):
    """Log of the legs' operating point at one band and control level."""
    lines = LEGS_OP.read_text().splitlines()
    index = lines.index("* The script puts the corner header and the ring netlist here.")
    lines[index + 1:index + 1] = [*ng.header_lines(), *ng.netlist_lines(BLOCKS)]
    values = " ".join(f"band{k}={b}" for k, b in enumerate(bits(band)))
    lines = [f".param {values} level={level} vground=0.3" if line.startswith(".param band0=") else line
             for line in lines]
    return ng.run(folder, title, "\n".join(lines) + "\n")


def leg_current(log, title):
    m = re.search(r"^i\(vg\) = ([-+0-9.eE]+)", log, re.M)
    if not m:
        raise MeasureError(f"{title} gives no leg current")
    return -float(m.group(1))


def fine_share_pct(folder, band=0):
    """Share of the fine legs in the ring current at the top of the window.

    Band 0 has the least current beside its fine leg, so its share is the largest. With
    vctrl at 0 V the fine legs carry nothing.
    """
    total = leg_current(legs_point(folder, "legs_top", band, HIGH), "legs_top")
    rest = leg_current(legs_point(folder, "legs_zero", band, 0.0), "legs_zero")
    if total <= 0 or rest <= 0:
        raise MeasureError("the legs carry no current")
    return 100.0 * (total - rest) / total


def bias_point(folder):
    """Operating point of the bias block and the legs' bias nodes, the transients' initial conditions."""
    log = legs_point(folder, "legs_op")
    names = {"nbias": "nbias", "xlegs.pcopy": "xring.xlegs.pcopy", "xlegs.nloc": "xring.xlegs.nloc",
             "xlegs.nf": "xring.xlegs.nf", "vtrk": "vtrk"}
    initial = {}
    for node, target in names.items():
        m = re.search(rf"^v\({re.escape(node)}\) = ([-+0-9.eE]+)", log, re.M)
        if not m:
            raise MeasureError(f"the legs' operating point gives no v({node})")
        initial[target] = float(m.group(1))
    # the tracking capacitor starts at its preset, tied to vtrk while hold is high
    initial["xtrack.ct"] = initial["vtrk"]
    for node, value in re.findall(r"^(xbias\.[A-Za-z0-9_.]+|pbias|vpre) = ([-+0-9.eE]+)$", log, re.M):
        initial[node] = float(value)
    if not any(node.startswith("xbias.") for node in initial) or "vpre" not in initial:
        raise MeasureError("the legs' operating point gives no vpre or no node of the bias block")
    return initial


def noise(folder, band, vground, quiet_level=None, input_level=None):
    """Leg current noise at 1 MHz and 100 MHz with the filter active, in A^2/Hz.

    quiet_level puts a noiseless source at nbias in place of the bias block, and input_level
    one at the filter's input. The result holds nbias, the filter input and both densities.
    """
    title = "noise_own" if quiet_level is not None else "noise_input" if input_level is not None else "noise_bias"
    lines = NOISE.read_text().splitlines()
    index = lines.index("* source at the filter's input.")
    lines[index + 1:index + 1] = [*ng.header_lines(), *ng.netlist_lines(BLOCKS), f".include {BIAS}"]
    values = " ".join(f"band{k}={b}" for k, b in enumerate(bits(band)))
    quiet = 0 if quiet_level is None else 1
    level = 0.33 if quiet_level is None else quiet_level
    held = 0 if input_level is None else 1
    input_value = 0.3 if input_level is None else input_level
    lines = [f".param {values} level={CENTRE} vground={vground:.4f} quiet={quiet} quiet_level={level:.6f} "
             f"quiet_input={held} input_level={input_value:.7f}"
             if line.startswith(".param band0=") else line for line in lines]
    log = ng.run(folder, title, "\n".join(lines) + "\n")
    spectra = [float(v) for v in re.findall(r"^onoise_spectrum = ([-+0-9.eE]+)", log, re.M)]
    levels = {node: re.search(rf"^v\({re.escape(node)}\) = ([-+0-9.eE]+)", log, re.M)
              for node in ("nbias", "xlegs.nloc")}
    if len(spectra) != 2 or not all(levels.values()):
        raise MeasureError(f"{title}: expected two noise points and the bias levels")
    return {"nbias": float(levels["nbias"].group(1)), "input": float(levels["xlegs.nloc"].group(1)),
            "1mhz": spectra[0] ** 2, "100mhz": spectra[1] ** 2}


def simulate(folder, title, build, columns, step=MAX_STEP):
    """Run a deck at the given largest step."""
    log = ng.run(folder, title, build(True, step), expect=[f"{title}.txt"])
    time, values = load_wrdata(folder / f"{title}.txt", columns, single_scale=True)
    return ng.cpu_seconds(log), time, values


def probe(folder, band, initial):
    """Frequency at the window centre and virtual-ground pole of one band, from a step into the centre."""
    title = f"probe{band:02d}"
    # run a little past the last level, so that rounding cannot end the run inside it
    stop = START + len(PROBE_LEVELS) * STEP + 20e-12
    steps = [(START + k * STEP, START + (k + 1) * STEP) for k in range(len(PROBE_LEVELS))]
    source = staircase(PROBE_LEVELS, START, STEP)
    level = ng.param("vdd") / 2 + 0.1

    def build(klu, step):
        return deck(title, band, source, "clock", stop, ["v(p0)", "v(xring.vgnd)"],
                    {**initial, "p0": ng.param("vdd"), "p4": 0.3}, klu=klu, step=step)

    cpu, time, (p0, vgnd) = simulate(folder, title, build, 2, PROBE_STEP)
    freq = rf.staircase_frequencies(time, p0, level, steps, SETTLE)[-1]
    edges = crossings(time, p0, level, "rise")
    edges = edges[(edges >= steps[0][0] + SETTLE) & (edges <= steps[1][1])]
    centres, means = rf.cycle_means(time, vgnd, edges)
    pole = 1.0 / (2 * np.pi * rf.time_constant(centres, means, steps[1][0]))
    print(f"band {band:2d}: {freq / 1e9:.4f} GHz at {CENTRE} V, virtual-ground pole {pole / 1e6:.0f} MHz",
          flush=True)
    return {"freq": freq, "pole": pole, "cpu": cpu}


def nearest_bands(folder, initial):
    """Band nearest each rate's clock at the window centre, from probes of bands 0 and 15 and their neighbours."""
    probes = {}

    def at(band):
        if band not in probes:
            probes[band] = probe(folder, band, initial)
        return probes[band]["freq"]

    low, high = at(0), at(BANDS - 1)
    if not high > low:
        raise MeasureError("band 15 is not faster than band 0")
    chosen = {}
    for divide, ghz in RATES.items():
        target = ghz * 1e9
        band = int(round((target - low) / (high - low) * (BANDS - 1)))
        band = min(max(band, 0), BANDS - 1)
        for _ in range(SEARCH_PROBES):
            step = 1 if at(band) < target else -1
            neighbour = band + step
            if not 0 <= neighbour < BANDS or abs(at(neighbour) - target) >= abs(at(band) - target):
                break
            band = neighbour
        else:
            raise MeasureError(f"no band nearest {ghz} GHz within {SEARCH_PROBES} probes")
        chosen[divide] = band
        print(f"N = {divide}: band {band} is nearest {ghz} GHz at {CENTRE} V ({at(band) / 1e9:.4f} GHz)",
              flush=True)
    return chosen, probes


def operating(folder, band, load, initial, stop=5.5e-9, start=2.5e-9, title=None):
    """Band at the window centre: ring edges, buffer delay and edges, supply currents."""
    title = title or f"centre_{load}"
    saves = [f"v(p{k})" for k in range(8)] + [f"v(ck{k})" for k in range(8)]
    saves += ["i(vq)", "i(vl)", "i(vi)", "i(vs)", "v(xring.vgnd)", "v(tap)"]

    def build(klu, step):
        return deck(title, band, f"dc {CENTRE}", load, stop, saves,
                    {**initial, "p0": ng.param("vdd"), "p4": 0.3}, klu=klu, step=step)

    cpu, time, values = simulate(folder, title, build, len(saves))
    nodes, clocks = values[:8], values[8:16]
    iq, il, iinput, isamp, vgnd, tap = values[16:]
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

    # the divider needs a full swing at the tap
    low, high = rf.swing(tap[window])
    tap_swing = (high - low) / vdd
    if tap_swing < 0.8:
        raise MeasureError(f"the tap swings {high - low:.3f} V of {vdd:.3f} V")

    return dict(
        cpu=cpu,
        tap_swing=tap_swing,
        frequency=(len(up) - 1) / (up[-1] - up[0]),
        ring_asym=ring_asym,
        buffer_asym=buffer_asym,
        delays=np.array(delays),
        edge=float(np.max(edges)),
        ring_power=mean(iq) * vdd,
        buffer_power=mean(il) * lane + mean(iinput) * vdd,
        sampler_power=mean(isamp) * lane,
        vgnd=float(np.mean(vgnd[span])),
    )


def startup(folder, band, initial, enable=0.5e-9, stop=8e-9, title="startup"):
    """Ring current ramped on from equal node pairs, with the bias running."""
    ramp = f"pwl(0 0 {enable:.4e} 0 {enable + 300e-12:.4e} {CENTRE})"
    saves = ["v(p0)", "v(p4)"]

    def build(klu, step):
        return deck(title, band, ramp, "clock", stop, saves, initial, enable=enable, klu=klu,
                    step=step)

    cpu, time, (p0, p4) = simulate(folder, title, build, 2)
    tail = time >= stop - 2e-9
    low, high = rf.swing(p0[tail])
    if high - low < 0.2:
        raise MeasureError(f"the ring did not start: p0 swings {high - low:.3f} V at the end")
    margin = 0.1 * (high - low)
    return cpu, rf.startup_time(time, p0, enable, low + margin, high - margin)


def main():
    folder = ng.run_folder()
    print(f"ring bench at {ng.corner_name()} in {folder}", flush=True)
    figures, cpu = {}, 0.0
    initial = bias_point(folder)

    # band nearest each rate, with its virtual-ground pole
    bands, probes = nearest_bands(folder, initial)
    cpu += sum(p["cpu"] for p in probes.values())
    figures["vground_pole_mhz"] = min(probes[b]["pole"] for b in bands.values()) / 1e6
    figures["band0_centre_ghz"] = probes[0]["freq"] / 1e9
    figures["band15_centre_ghz"] = probes[BANDS - 1]["freq"] / 1e9
    figures["vpre_mv"] = initial["vpre"] * 1e3

    # each rate's band with full samplers: edges, buffers, power, start-up
    worst = {"ring_edge_asymmetry_ps": 0.0, "buffer_edge_asymmetry_ps": 0.0, "buffer_delay_ps": 0.0,
             "buffer_edge_ps": 0.0, "startup_ns": 0.0}
    full_at = {}
    for divide, band in bands.items():
        full = operating(folder, band, "sampler", initial, title=f"centre_n{divide}")
        seconds, start = startup(folder, band, initial, title=f"startup_n{divide}")
        cpu += full["cpu"] + seconds
        full_at[divide] = full
        rate = {
            "ring_edge_asymmetry_ps": full["ring_asym"] * 1e12,
            "buffer_edge_asymmetry_ps": full["buffer_asym"] * 1e12,
            "buffer_delay_ps": full["delays"].max() * 1e12,
            "buffer_edge_ps": full["edge"] * 1e12,
            "startup_ns": start * 1e9,
        }
        print(f"N = {divide}, band {band}: {full['frequency'] / 1e9:.4f} GHz with full samplers, "
              f"virtual ground {full['vgnd']:.3f} V, samplers draw {full['sampler_power'] * 1e3:.3f} mW", flush=True)
        for name, value in rate.items():
            figures[f"{name}_n{divide}"] = value
            worst[name] = max(worst[name], value)
        figures[f"power_mw_n{divide}"] = full["ring_power"] * 1e3
        figures[f"buffers_power_mw_n{divide}"] = full["buffer_power"] * 1e3
    figures.update(worst)
    figures["tap_swing_pct"] = 100.0 * min(f["tap_swing"] for f in full_at.values())

    # clock-only loads against full samplers at 4.0 GHz, for the decks that use them
    centre = bands[16]
    full = full_at[16]
    clock = operating(folder, centre, "clock", initial, title="centre_clock")
    cpu += clock["cpu"]
    figures["clock_load_delay_diff_ps"] = np.abs(full["delays"] - clock["delays"]).max() * 1e12
    figures["clock_load_power_diff_pct"] = (
        100.0 * abs(full["buffer_power"] - clock["buffer_power"]) / full["buffer_power"])
    figures["clock_load_freq_diff_pct"] = (
        100.0 * abs(full["frequency"] - clock["frequency"]) / full["frequency"])
    figures["power_mw"] = full["ring_power"] * 1e3
    figures["buffers_power_mw"] = full["buffer_power"] * 1e3

    # leg current noise at 4.0 GHz, filter active, with the bias block and with a quiet gate bias
    bias = noise(folder, centre, full["vgnd"])
    own = noise(folder, centre, full["vgnd"], quiet_level=bias["nbias"])
    figures["leg_noise_bias_1mhz_a2hz"] = bias["1mhz"]
    figures["leg_noise_bias_100mhz_a2hz"] = bias["100mhz"]
    figures["leg_noise_own_1mhz_a2hz"] = own["1mhz"]
    figures["leg_noise_own_100mhz_a2hz"] = own["100mhz"]
    figures["fine_share_pct"] = fine_share_pct(folder)
    figures["cpu_s"] = cpu

    print("the figures below come from the schematic ring with the bias block, its taps, the eight phase "
          f"buffers and their sampler loads at {ng.corner_name()}; the tuning rows come from the model bench")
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
