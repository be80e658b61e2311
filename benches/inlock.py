#!/usr/bin/python3
# In-lock bench
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit_cells  # noqa: E402
import measure  # noqa: E402
import netlist_stats  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_bench as pb  # noqa: E402
import pll_blocks  # noqa: E402

REF_HZ = 250e6
# Divide select of div79 (pins s0 and s1) for each overall divide
SELECTS = {14: {"sel0": 0, "sel1": 0}, 16: {"sel0": 1, "sel1": 0}, 18: {"sel0": 0, "sel1": 1}}
BEFORE_CYCLES = pb.BEFORE_CYCLES
AFTER_CYCLES = pb.SHORT_AFTER_CYCLES

# Preset search: band and Kvco from ring runs at a coarse step, vctrl from runs at the loop's step.
# The coarse step is the loop's own, so no step correction applies.
# The band step is 3.6 % of the anchor band's frequency, the mean over the corners of the line
# from band 4 to band 12 in the CI run of 9bed51a (3.39 % at ss, 3.69 % at tt, 3.71 % at ff).
# It places the first band to measure and sets how far the target may lie from a band before
# its neighbour is tried.
ANCHOR_BAND = 4
# The anchor band can lie far below the target. Band 4 runs 3.13 GHz at 0.325 V at ss_cold,
# where a run sized for 4.5 GHz ended before its nine tap periods, so the anchor run is
# sized for 2.5 GHz and the other coarse runs for the anchor's frequency or the target.
ANCHOR_LOWEST_HZ = 2.5e9
BAND_STEP = 0.036
BAND_MOVES = 4
KVCO_OFFSET = 0.025
WINDOW = (0.2, 0.45)
COARSE_STEP = 2.5e-12
FINE_RUNS = 3
# With a 2 ps coarse step and the loop at 1.5 ps, the CI run of 9bed51a read the ring 0.010 to
# 0.021 % higher at the loop's step at every corner and rate, so the first run at a finer loop
# step aims at the middle of that and often needs no second.
COARSER_STEP_OFFSET = 1.55e-4

# Whole loop at the loop's step. Against reltol=1e-4 (1.5 ps steps) at tt and N = 16, 1e-3 moved
# the phase errors by under 0.1 ps and model_error_pct by 0.06 and saved 5 % of the step run.
RELTOL = 1e-3
DECK_OPTION = ".option method=trap reltol=1e-4"

# Start run: the loop without reference edges up to its first feedback edge after the
# divider's power-up glitch. The counter enters its cycle within 6 clocks of ckdiv2
# after the ring starts, and then counts up to 9 more, so its first edge can come
# about 8.5 ns after the start.
START_IGNORE = pb.START_IGNORE
START_STOP = 12e-9


class InlockError(RuntimeError):
    pass


# Measurements

def load_record(path, columns):
    """Time and `columns` vectors of a wrdata record written under wr_singlescale."""
    try:
        return measure.load_wrdata(path, columns, single_scale=True)
    except measure.MeasureError as exc:
        raise InlockError(str(exc)) from exc


def fourier_amplitude(time, value, start, frequency, points=4096):
    """Amplitude of the component at `frequency` over one whole period from `start`.

    The record is resampled on a uniform grid of `points` over exactly one period,
    so the mean and every other harmonic drop out of the sum.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise InlockError("the record needs matching time and value columns")
    if not frequency > 0:
        raise InlockError("the frequency must be positive")
    period = 1.0 / frequency
    if start < time[0] or start + period > time[-1]:
        raise InlockError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s does not hold one period "
                          f"from {start:.4g} s")
    grid = start + period * np.arange(points) / points
    samples = np.interp(grid, time, value)
    if not np.all(np.isfinite(samples)):
        raise InlockError("non-finite samples in the record")
    phasor = np.sum(samples * np.exp(-2j * np.pi * np.arange(points) / points))
    return 2.0 * abs(phasor) / points


def spur_dbc(amplitude, kvco, ref_hz=REF_HZ):
    """Narrowband FM sideband of a control ripple of `amplitude` volts at the reference frequency."""
    if not (amplitude > 0 and kvco > 0 and ref_hz > 0):
        raise InlockError(f"spur from amplitude {amplitude:g} V and Kvco {kvco:g} Hz/V")
    return 20 * math.log10(kvco * amplitude / (2 * ref_hz))


def mean_power(time, supplies, start, stop):
    """Mean power drawn from voltage sources over [start, stop].

    supplies holds (voltage, source current) pairs. ngspice gives a source's
    current into its positive terminal, so a supply that delivers power has a
    negative current.
    """
    time = np.asarray(time, float)
    if not stop > start:
        raise InlockError("empty power window")
    if start < time[0] or stop > time[-1]:
        raise InlockError(f"the power window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = np.zeros_like(grid)
    for voltage, current in supplies:
        current = np.asarray(current, float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise InlockError("a supply current does not match the record")
        total -= voltage * np.interp(grid, time, current)
    return float(np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(grid)) / (stop - start))


# Preset

def find_rate_preset(bench, divide, initial):
    """Band, vctrl and Kvco for 250 MHz x divide.

    The anchor band at the window centre and the band step give the first band to
    measure. The search moves to a neighbour while the target lies more than half a
    band step from the band's centre frequency and the neighbour is nearer at the
    centre. The chosen band is then measured 25 mV toward the target, all at the
    coarse step. vctrl comes from secant steps at the loop's own step, because a
    coarser step reads the ring low (about 0.015 % at 2 against 1.5 ps), which would
    hold a few picoseconds of drift a cycle in the loop.
    """
    target = REF_HZ * divide
    # nine tap periods after the ring run's 2 ns of start-up
    stop = max(4.5e-9, 2e-9 + 10 / target)
    coarse, fine = {}, {}

    def coarse_at(band, vctrl, lowest=None):
        if lowest is None:
            lowest = min(target, anchor)
        key = (band, round(vctrl, 5))
        if key not in coarse:
            length = max(stop, 2e-9 + 10 / lowest)
            coarse[key] = pb.ring_frequency(bench, band, vctrl, initial, max_step=COARSE_STEP, stop=length)
        return coarse[key]

    # first band from the anchor and the band step
    anchor = coarse_at(ANCHOR_BAND, pb.CENTRE, min(target, ANCHOR_LOWEST_HZ))
    step = BAND_STEP * anchor
    band = int(np.clip(np.floor(ANCHOR_BAND + (target - anchor) / step + 0.5), 0, 15))

    # Move to the neighbour while it is nearer the target at the window centre. Kvco is
    # measured only in the band that is kept, since the move depends on the centre alone.
    visited = set()
    for _ in range(BAND_MOVES):
        visited.add(band)
        f0 = coarse_at(band, pb.CENTRE)
        offset = target - f0
        move = 1 if offset > 0.5 * step else -1 if offset < -0.5 * step else 0
        if move == 0 or not 0 <= band + move <= 15 or band + move in visited:
            break
        neighbour = coarse_at(band + move, pb.CENTRE)
        if abs(neighbour - target) >= abs(f0 - target):
            break
        band += move

    # Kvco in the chosen band, 25 mV toward the target
    f0 = coarse_at(band, pb.CENTRE)
    v1 = pb.CENTRE + (KVCO_OFFSET if target > f0 else -KVCO_OFFSET)
    f1 = coarse_at(band, v1)
    kvco = (f1 - f0) / (v1 - pb.CENTRE)
    if not kvco > 0:
        raise InlockError(f"ring frequency does not rise with vctrl in band {band}")
    guess = pb.CENTRE + (target - f0) / kvco
    if not WINDOW[0] <= guess <= WINDOW[1]:
        raise InlockError(f"no band reaches {target / 1e9:.2f} GHz inside {WINDOW[0]} to {WINDOW[1]} V")
    print(f"band {band} from the coarse runs, Kvco {kvco / 1e9:.3f} GHz/V, first guess {guess:.4f} V", flush=True)

    # vctrl at the loop's step, first aimed where the loop's step is expected to read the target
    coarser = COARSE_STEP > pb.MAX_STEP
    vctrl = pb.CENTRE + (target / (1 + COARSER_STEP_OFFSET * coarser) - f0) / kvco
    for _ in range(FINE_RUNS):
        freq = pb.ring_frequency(bench, band, vctrl, initial, stop=stop)
        fine[round(vctrl, 5)] = freq
        if abs(freq / target - 1) < pb.PRESET_TOLERANCE:
            break
        vctrl += (target - freq) / kvco
        if not WINDOW[0] <= vctrl <= WINDOW[1]:
            raise InlockError(f"vctrl for {target / 1e9:.2f} GHz in band {band} left the window")
    else:
        raise InlockError(f"band {band} is not within {pb.PRESET_TOLERANCE:g} of {target / 1e9:.2f} GHz "
                          f"after {FINE_RUNS} runs at the loop's step")

    # coarse points of the band scaled to the fine step for the model's ring row
    first = min(fine, key=lambda v: abs(v - guess))
    ratio = fine[first] / (f0 + kvco * (first - pb.CENTRE)) if coarser else 1.0
    points = sorted([(v, f * ratio) for (b, v), f in coarse.items() if b == band] + list(fine.items()))
    print(f"the loop's step reads the ring {100 * (ratio - 1):+.3f} % from the coarse step", flush=True)
    return band, vctrl, freq, kvco * ratio, points, ratio


# Closed loop

def start_run(bench, band, code, vctrl, initial, select, reltol):
    """First feedback edge and the tap to feedback delay of the loop with no reference edge.

    The run is the closed-loop deck itself, so until the reference's first edge the
    step run repeats it exactly, and it stops at the first feedback edge after the
    divider's power-up glitch.
    """
    (bench.folder / "loop_reference.inc").write_text(pb.reference_source([], START_STOP))
    (bench.folder / "loop_initial.inc").write_text("\n".join(initial) + "\n")
    deck = loop_deck(bench, band, code, vctrl, START_STOP, select, reltol)
    # the driver delay measure has no edge to find in this run
    deck = deck.replace("\n.meas tran driver_delay", "\n* .meas tran driver_delay")
    half = ng.param("vdd") / 2
    deck = deck.replace("\nrun\n", f"\nstop when time > {START_IGNORE:.4g} when v(fb) > {half:.4f}\nrun\n")
    bench.run("inlock_start", deck, expect=["loop.txt", "supply.txt"])
    time, values = load_record(bench.folder / "loop.txt", 7)
    feedback = measure.crossings(time, values[1], half, "rise")
    feedback = feedback[feedback > START_IGNORE]
    if len(feedback) == 0:
        raise InlockError(f"the divider gave no feedback edge in {START_STOP * 1e9:.1f} ns")
    first = feedback[0]
    tap_time, (_, _, tap) = load_record(bench.folder / "supply.txt", 3)
    taps = measure.crossings(tap_time, tap, half, "rise")
    taps = taps[(taps > START_IGNORE) & (taps < first)]
    if len(taps) == 0:
        raise InlockError("the start run holds no ring tap edge before the feedback edge")
    delay = first - taps[-1]
    print(f"first feedback edge at {first * 1e9:.4f} ns, {delay * 1e12:.1f} ps after the ring tap's "
          f"last rising edge", flush=True)
    return first, delay


def loop_deck(bench, band, code, vctrl, stop, select, reltol):
    deck = bench.deck("loop_closed.sp", pb.loop_values(band, code, vctrl, stop, select=select))
    if DECK_OPTION not in deck:
        raise InlockError("loop_closed.sp has no solver option line to set")
    return deck.replace(DECK_OPTION, f".option method=trap reltol={reltol:g}")


def step_run(bench, band, code, vctrl, initial, select, reltol, first, delay):
    """Whole transistor loop in lock: four cycles, the 100 ps step, six cycles."""
    edges = pb.step_edges(first, delay, BEFORE_CYCLES, AFTER_CYCLES)
    stop = edges[-1] + pb.REF_EDGE + delay + 0.5 * pb.REF_PERIOD + 50e-12
    (bench.folder / "loop_reference.inc").write_text(pb.reference_source(edges, stop))
    (bench.folder / "loop_initial.inc").write_text("\n".join(initial) + "\n")
    deck = loop_deck(bench, band, code, vctrl, stop, select, reltol)
    print(f"whole transistor loop at {ng.corner_name()}: {BEFORE_CYCLES} cycles in lock, a "
          f"{pb.STEP * 1e12:.0f} ps step, {AFTER_CYCLES} cycles, {stop * 1e9:.1f} ns at "
          f"{pb.MAX_STEP * 1e12:.1f} ps steps, reltol {reltol:g}", flush=True)
    log = bench.run("inlock_step", deck, expect=["loop.txt", "supply.txt"])
    run = pb.loop_trajectory(bench.folder / "loop.txt", len(edges))
    measured = ng.measures(log, ["driver_delay"])["driver_delay"]
    print(f"driver delay {measured * 1e12:.2f} ps in the run, {delay * 1e12:.2f} ps alone", flush=True)
    top = re.sub(r"\n\+", " ", deck).splitlines()
    devices = netlist_stats.count_in_deck(
        "\n".join(pathlib.Path(p).read_text() for p in bench.includes()),
        [line for line in top if line[:1].lower() in ("x", "n")])
    print(f"{devices} transistors in the run, {ng.iterations(log)} iterations", flush=True)
    return run


def in_lock_figures(bench, run, kvco):
    """Spur from vctrl over the last cycle before the step, and power over the four before it."""
    edges = run["ref_edges"]
    period = pb.REF_PERIOD
    amplitude = fourier_amplitude(run["time"], run["vctrl"], edges[BEFORE_CYCLES - 1], REF_HZ)
    spur = spur_dbc(amplitude, kvco)
    print(f"vctrl ripple at {REF_HZ / 1e6:.0f} MHz: {amplitude * 1e6:.2f} uV over the cycle from "
          f"{edges[BEFORE_CYCLES - 1] * 1e9:.3f} ns", flush=True)

    time, (vddq, vddl, _) = load_record(bench.folder / "supply.txt", 3)
    start = edges[0]
    stop = start + BEFORE_CYCLES * period
    supplies = [(ng.param("vdd"), vddq), (ng.param("vdd_lane"), vddl)]
    power = mean_power(time, supplies, start, stop)
    core = mean_power(time, supplies[:1], start, stop)
    print(f"power from {start * 1e9:.3f} to {stop * 1e9:.3f} ns: vddq {core * 1e3:.3f} mW, "
          f"vddl {(power - core) * 1e3:.3f} mW", flush=True)
    if not power > 0:
        raise InlockError(f"the supplies deliver {power * 1e3:.3f} mW")
    return {"ref_spur_dbc": spur, "vctrl_ripple_uv": amplitude * 1e6, "power_mw": power * 1e3,
            "power_vddq_mw": core * 1e3, "power_vddl_mw": (power - core) * 1e3}


def bench_inlock(bench, divide, reltol):
    corner = ng.corner_name()
    select = SELECTS[divide]
    figures, runs = {}, {}
    preset_runs = f"the loop_osc runs of the preset search (ring with its loads, schematic transistors, {corner})"

    # preset
    bias = pb.operating_point(bench, pb.CENTRE, 8)
    band, vctrl, freq, kvco, points, ratio = find_rate_preset(bench, divide, pb.oscillator_initial_lines(bias))
    code = pb.pump_code(kvco)
    print(f"preset band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, Kvco {kvco / 1e9:.3f} GHz/V, "
          f"pump code {code}", flush=True)
    preset = {"preset_band": band, "preset_vctrl_v": vctrl, "kvco_ghz_per_v": kvco / 1e9, "pump_code": code,
              "coarse_step_offset_pct": 100 * (1 / ratio - 1)}
    figures.update(preset)
    runs.update({name: preset_runs for name in preset})

    # operating points, driver and start
    state = pb.operating_point(bench, vctrl, band)
    state.update(pb.pump_state(bench, code, vctrl))
    initial = pb.initial_lines(state, "xpll.") + pb.divider_start_lines(SELECTS[divide])
    delay = pb.driver_delay(bench)
    first, divider = start_run(bench, band, code, vctrl, initial, select, reltol)
    figures["driver_delay_ps"] = delay * 1e12
    runs["driver_delay_ps"] = f"loop_driver (reference driver into the detector, schematic transistors, {corner})"
    figures["divider_delay_ps"] = divider * 1e12
    runs["divider_delay_ps"] = f"inlock_start (whole loop without reference edges, schematic transistors, {corner})"

    # model parameters, before the long run so that a fault shows early
    fit = pb.tuning_fit(points, vctrl)
    values, blocks_cpu = pb.step_parameters(bench.folder, band, vctrl, code, fit, divider)
    bench.cpu.append(("blocks", blocks_cpu))
    params = pb.write_step_parameters(bench.folder, values, band, f"inlock (N = {divide})")

    # ten cycles in lock across the step
    label = f"inlock_step (whole loop, schematic transistors, ten reference cycles, N = {divide}, {corner})"
    run = step_run(bench, band, code, vctrl, initial, select, reltol, first, delay)
    lock = pb.loop_figures(run, BEFORE_CYCLES, AFTER_CYCLES)
    error = run["error"] * 1e12
    named = {"count_error": lock["count_error"], "correction_ok": lock["correction_ok"],
             **in_lock_figures(bench, run, kvco),
             "phase_error_first_ps": error[0],
             "phase_error_before_step_ps": error[BEFORE_CYCLES - 1],
             "phase_error_largest_before_step_ps": lock["phase_error_before_step_ps"],
             "phase_error_at_step_ps": error[BEFORE_CYCLES],
             "phase_error_last_ps": error[-1],
             "step_at_detector_ps": lock["step_at_detector_ps"]}
    figures.update(named)
    runs.update({name: label for name in named})
    model = pb.model_comparison(bench, params, band, code, run, AFTER_CYCLES, figures, runs, label, divide=divide)
    pb.write_trajectory(bench.folder / "phase_error.csv", run, model)

    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise InlockError(f"{name} is not finite")
    for part, cpu in cpu_parts(bench.cpu).items():
        figures[f"cpu_{part}_s"] = cpu
        runs[f"cpu_{part}_s"] = f"the CPU time of each run of this bench ({corner}, N = {divide})"
    figures["cpu_s"] = bench.cpu_total()
    runs["cpu_s"] = f"every run of this bench ({corner}, N = {divide})"
    pb.print_figures(figures, runs)


def cpu_parts(cpu):
    """CPU time of the preset search, the operating points and driver, the start, the blocks and the step."""
    parts = dict.fromkeys(["preset", "setup", "start", "blocks", "step"], 0.0)
    for name, seconds in cpu:
        if name.startswith("loop_osc"):
            parts["preset"] += seconds
        elif name == "inlock_start":
            parts["start"] += seconds
        elif name == "inlock_step":
            parts["step"] += seconds
        elif name == "blocks":
            parts["blocks"] += seconds
        else:
            parts["setup"] += seconds
    return parts


def divide_from_environment():
    text = os.environ.get("SIGNOFF_DIVIDE", "16")
    try:
        divide = int(float(text))
    except ValueError:
        raise InlockError(f"SIGNOFF_DIVIDE is '{text}'") from None
    if divide not in SELECTS or float(text) != divide:
        raise InlockError(f"SIGNOFF_DIVIDE is {text}, not 14, 16 or 18")
    return divide


def main(argv=None):
    parser = argparse.ArgumentParser(description="PLL in lock on transistors at one rate")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="solver reltol of the loop runs")
    args = parser.parse_args(argv)
    divide = divide_from_environment()
    folder = ng.run_folder()
    print(f"inlock bench at {ng.corner_name()}, N = {divide}, in {folder}", flush=True)
    bench = pb.Bench(folder, pb.block_files())
    bench_inlock(bench, divide, args.reltol)
    for name, cpu in bench.cpu:
        print(f"run {name}: {cpu:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (InlockError, pb.BenchError, ng.SimError, measure.MeasureError, netlist_stats.NetlistError,
            kit_cells.KitError, pll_blocks.ParamError, ValueError, OSError) as exc:
        print(f"inlock failed: {exc}", file=sys.stderr)
        sys.exit(1)
