#!/usr/bin/python3
# Phase-frequency detector check
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402
import pump_charge  # noqa: E402

CODE = 14
VCTRL = 0.325
# fb edge minus ref edge of each cycle at the detector; positive means ref leads
# The small errors come first, so that the pump and filter still sit near their
# aligned state when they are measured.
OFFSETS_PS = [0, 1, -1, 2, -2, 5, -5, 20, -20, 50, -50, 200, -200]
SMALL_PS = [1, 2]
COMPLEMENT_PS = 3.0
PULSE_MIN_PS = 40.0
PULSE_MAX_PS = 150.0
# net pulse change over the measured skew change for errors of +-1 and +-2 ps
GAIN_BAND = (0.5, 1.5)
# ref edges that find no fb edge, then fb edges that find no ref edge
MISSED = 3
LATE_S = 0.4e-9


def complement_lag_ps(found):
    """Largest gap between a switch signal and its complement's crossing, over both edges."""
    return max(max(c["up_lag_s"], c["dn_lag_s"]) for c in found) * 1e12


def aligned_pulses_ps(widths):
    return min(widths[0]["up"], widths[0]["dn"]), max(widths[0]["up"], widths[0]["dn"])


def small_gains(widths, skews):
    """Net pulse change over skew change between +s and -s, for each small error size.

    Taking the two signs together leaves out the detector's static offset, which
    is reported on its own. Raises when the leading side is not the wider one.
    """
    gains = {}
    for offset in SMALL_PS:
        nets = {}
        for key in (offset, -offset):
            nets[key] = widths[key]["up"] - widths[key]["dn"]
            if skews[key] == 0:
                raise measure.MeasureError(f"skew of {key:+d} ps reached the detector as zero")
            if nets[key] * skews[key] <= 0:
                raise measure.MeasureError(f"a {key:+d} ps error did not widen the leading side")
        gains[offset] = (nets[offset] - nets[-offset]) / ((skews[offset] - skews[-offset]) * 1e12)
    return gains


def offset_ps(widths):
    """Up less down pulse width with aligned inputs."""
    return widths[0]["up"] - widths[0]["dn"]


def missed_edges(spacing=pump_charge.SPACING, first=pump_charge.FIRST_EDGE, missed=MISSED, late=LATE_S):
    """Reference and feedback edges: one aligned pair, then each side runs ahead by missed edges."""
    ref = [first + k * spacing for k in range(missed + 1)]
    fb = [first, ref[-1] + late]
    start = ref[-1] + 2 * spacing
    fb += [start + k * spacing for k in range(missed)]
    ref += [fb[-1] + late]
    return ref, fb


def held(time, wave, level, start, stop, high):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasureError(f"no samples between {start:g} and {stop:g} s")
    values = wave[inside]
    return bool((values > level).all()) if high else bool((values < level).all())


def tri_state(time, waves, vdd, ref, fb, margin=50e-12):
    """Check that a side held high through its run of edges and fell only after the other side's edge.

    Returns the two hold spans in s. Raises when an output dropped, the other side
    rose outside its reset pulse, or the leading side did not clear.
    """
    spans = []
    sides = (("up", "dn", ref[1], fb[1]), ("dn", "up", fb[2], ref[-1]))
    for name, other, begin, catch in sides:
        rise = pump_charge.one_edge(time, waves[name], vdd / 2, "rise", begin - margin, begin + 0.3e-9, name)
        fall = pump_charge.one_edge(time, waves[name], vdd / 2, "fall", rise, catch + 0.3e-9, name)
        if not fall > catch:
            raise measure.MeasureError(f"{name} fell at {fall * 1e9:.3f} ns, before the other side's edge")
        if not held(time, waves[name], 0.9 * vdd, rise + 0.1e-9, catch, True):
            raise measure.MeasureError(f"{name} dropped before the other side's edge")
        if not held(time, waves[other], 0.1 * vdd, rise + 0.1e-9, catch, False):
            raise measure.MeasureError(f"{other} rose while {name} led")
        spans.append(fall - rise)
    return spans


def frequency_run(runs, vdd):
    ref, fb = missed_edges()
    pump_charge.run_deck(runs, "pfd_missed", pump_charge.deck(runs, CODE, VCTRL, ref, fb, vdd))
    time, waves = pump_charge.load(runs.folder / pump_charge.DATA_FILE)
    return tri_state(time, waves, vdd, ref, fb)


def main():
    runs = pll_blocks.Runs(ng.run_folder())
    vdd = ng.param("vdd")
    failures = []

    # Drive the detector and the pump through the reference drivers
    skews = [d * 1e-12 for d in OFFSETS_PS]
    print(f"pfd_check at {ng.corner_name()}: {len(skews)} skews", flush=True)
    found = pump_charge.pump_cycles(runs, CODE, VCTRL, skews, name="pfd_check")
    widths, measured = {}, {}
    for offset, cycle in zip(OFFSETS_PS, found):
        widths[offset] = {"up": cycle["up_s"] * 1e12, "dn": cycle["dn_s"] * 1e12}
        measured[offset] = cycle["skew"]
        print(f"  offset {offset:+d} ps: up {widths[offset]['up']:.1f} ps, dn {widths[offset]['dn']:.1f} ps, "
              f"charge {cycle['charge'] * 1e15:+.3f} fC", flush=True)

    # Check the sign of the error
    for offset in (50, 200):
        if not widths[offset]["up"] > widths[offset]["dn"] + 0.5 * offset:
            failures.append(f"ref leading by {offset} ps gave no wide up pulse")
        if not widths[-offset]["dn"] > widths[-offset]["up"] + 0.5 * offset:
            failures.append(f"fb leading by {offset} ps gave no wide down pulse")

    # Dead zone: largest tested error that moves the net pulse by less than half of itself
    dead_zone = 0.0
    for offset in sorted(o for o in widths if o > 0):
        net_lead = widths[offset]["up"] - widths[offset]["dn"]
        net_lag = widths[-offset]["dn"] - widths[-offset]["up"]
        if min(net_lead, net_lag) < 0.5 * offset:
            dead_zone = offset
    if dead_zone:
        failures.append(f"dead zone up to {dead_zone} ps")
    try:
        gains = small_gains(widths, measured)
    except measure.MeasureError as exc:
        failures.append(str(exc))
        gains = {}
    for key, gain in gains.items():
        if not GAIN_BAND[0] <= gain <= GAIN_BAND[1]:
            failures.append(f"errors of +-{key} ps moved the net pulse by {gain:.2f} of themselves")

    # Check the pulse limits and the complements
    shortest, longest = aligned_pulses_ps(widths)
    if shortest < PULSE_MIN_PS:
        failures.append(f"aligned pulse {shortest:.1f} ps is under {PULSE_MIN_PS:.0f} ps")
    if longest > PULSE_MAX_PS:
        failures.append(f"aligned pulse {longest:.1f} ps is over {PULSE_MAX_PS:.0f} ps")
    lag = complement_lag_ps(found)
    if lag > COMPLEMENT_PS:
        failures.append(f"a complement crossed {lag:.2f} ps from its signal")

    # Run each side ahead by several edges
    print("pfd_check: missed-edge run", flush=True)
    up_span, dn_span = frequency_run(runs, vdd)
    print(f"  up held {up_span * 1e9:.3f} ns, dn held {dn_span * 1e9:.3f} ns", flush=True)

    # Report
    figures = {
        "pfd_min_up_ps": widths[0]["up"],
        "pfd_min_dn_ps": widths[0]["dn"],
        "pfd_up_lead50_ps": widths[50]["up"],
        "pfd_dn_lead50_ps": widths[50]["dn"],
        "pfd_up_lag50_ps": widths[-50]["up"],
        "pfd_dn_lag50_ps": widths[-50]["dn"],
        "pfd_up_lead200_ps": widths[200]["up"],
        "pfd_dn_lead200_ps": widths[200]["dn"],
        "pfd_up_lag200_ps": widths[-200]["up"],
        "pfd_dn_lag200_ps": widths[-200]["dn"],
        "pfd_dead_zone_ps": dead_zone,
        "pfd_gain_5ps": (widths[5]["up"] - widths[5]["dn"] - widths[-5]["up"] + widths[-5]["dn"]) / 10,
        "pfd_gain_1ps": gains.get(1, float("nan")),
        "pfd_gain_2ps": gains.get(2, float("nan")),
        "pfd_offset_ps": offset_ps(widths),
        "pfd_complement_skew_max_ps": lag,
        "pfd_pulse_peak_min_frac": min(min(c["up_peak"], c["dn_peak"]) for c in found),
        "pfd_charge_aligned_fc": found[0]["charge"] * 1e15,
        "pfd_up_held_ns": up_span * 1e9,
        "pfd_dn_held_ns": dn_span * 1e9,
        "pfd_cpu_s": runs.total(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for failure in failures:
        print(f"pfd_check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, OSError) as exc:
        print(f"pfd_check failed: {exc}", file=sys.stderr)
        sys.exit(1)
