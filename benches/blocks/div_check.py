#!/usr/bin/python3
# Divider check
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit_cells  # noqa: E402
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402

EDGE = 17e-12
# select pins (s1, s0) and the ratio of each setting
SETTINGS = {(0, 0): 7, (0, 1): 8, (1, 0): 9, (1, 1): 9}
# Ring taps at both ends of the band search's trials, so ck runs from 1.3 to 3.2 GHz
TAPS = {"2g6": 2.6e9, "6g4": 6.4e9}
# True stage states y1..y5 forced at the start: both uniform states, the state that
# needs the most clocks to enter every cycle, and one of the next slowest
STATES = [(0, 0, 0, 0, 0), (1, 1, 1, 1, 1), (1, 0, 0, 1, 1), (0, 1, 0, 0, 0)]
ENTRY_CLOCKS = 6
CLOCKS = ENTRY_CLOCKS + 2 * 9 + 4
START = 300e-12
TAP_TO_FB_LIMIT = 200e-12
# fb must stay within this share of vdd of its rail while it holds a level, well clear of
# the detector clock pin's threshold, and it must reach it within SETTLE of each edge
HOLD_SHARE = 0.1
SETTLE = 60e-12
# ck stops for a whole reference period in the stopped-clock run
STOPPED = 4e-9
# Load qb with the six clock pins that q drives (0.47 fF each in the kit library) as one
# capacitor, so that both outputs see the same load without a second counter.
QB_LOAD = "3f"
# counter nets that hold the true states, and the inverse of each
STAGE_NETS = ["xdiv79.qn1", "fb", "xdiv79.qn3", "xdiv79.qn4", "xdiv79.qn5"]
STAGE_INVERSE = ["xdiv79.qb1", "xdiv79.qb2", "xdiv79.qn3b", "xdiv79.qb4", "xdiv79.qn5b"]
INVERTED = [False, True, False, True, False]


class CheckError(RuntimeError):
    pass


def next_state(state, s1, s0):
    y1, y2, y3, y4, y5 = state
    first = (not y3 and not y4) or (s0 and y1 and not y4) or (s1 and y1 and not y5)
    return (int(bool(first)), y1, y2, y3, y4)


def cycle_of(s1, s0):
    """The states of the counter's cycle, in order, from the all-zero start."""
    state = (0,) * 5
    for _ in range(32):
        state = next_state(state, s1, s0)
    cycle = [state]
    for _ in range(32):
        state = next_state(state, s1, s0)
        if state == cycle[0]:
            return cycle
        cycle.append(state)
    raise CheckError(f"setting {s1}{s0} has no cycle within 32 states")


def entry_clock(states, s1, s0):
    """Clocks until the sampled states stay on the setting's cycle; raise if they never do."""
    cycle = cycle_of(s1, s0)
    follows = [next_state(a, s1, s0) == b for a, b in zip(states[:-1], states[1:])]
    for k, state in enumerate(states):
        if state in cycle and all(follows[k:]):
            if len(states) - k < 2 * len(cycle) + 1:
                raise CheckError(f"only {len(states) - k - 1} clocks on the cycle after clock {k}")
            return k
    raise CheckError("the states never settle on the cycle")


def stage_levels(time, nets, at, vdd):
    """True stage states at each time in `at`; a net between 20 % and 80 % of vdd fails."""
    states = []
    for t in at:
        bits = []
        for k, value in enumerate(nets):
            v = float(np.interp(t, time, value))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise CheckError(f"stage {k + 1} is at {v:.3f} V at {t:g} s")
            bit = int(v > vdd / 2)
            bits.append(1 - bit if INVERTED[k] else bit)
        states.append(tuple(bits))
    return states


def ratio_edges(fast, slow):
    """Fast edges between each pair of consecutive slow edges."""
    counts = []
    for a, b in zip(slow[:-1], slow[1:]):
        counts.append(int(np.count_nonzero((fast > a) & (fast <= b))))
    return counts


def preceding(edges, t):
    before = edges[edges < t]
    if len(before) == 0:
        raise measure.MeasureError(f"no edge before {t:g} s")
    return before[-1]


def hold_dips(time, value, vdd, start, settle=SETTLE, lead=25e-12):
    """Largest distance from the rail while the signal holds high, and while it holds low.

    A hold runs from `settle` after a mid-rail crossing to `lead` before the next one.
    """
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    edges = sorted([(t, 1) for t in rises if t > start] + [(t, 0) for t in falls if t > start])
    if len(edges) < 3:
        raise CheckError(f"only {len(edges)} edges after {start:g} s")
    worst = {1: 0.0, 0: 0.0}
    for (t0, level), (t1, _) in zip(edges[:-1], edges[1:]):
        inside = (time >= t0 + settle) & (time <= t1 - lead)
        if not np.any(inside):
            raise CheckError(f"a hold from {t0:g} s to {t1:g} s is shorter than the settling time")
        held = value[inside]
        dip = vdd - held.min() if level else held.max()
        worst[level] = max(worst[level], float(dip))
    return worst[1], worst[0]


def ic_lines(state, vdd):
    """Initial levels of every stage's nets for the true states `state`."""
    lines = []
    for k, bit in enumerate(state):
        high = bit != INVERTED[k]
        node = f"xdiv79.xstage{k + 1}"
        level = vdd if high else 0.0
        lines.append(f".ic v({STAGE_NETS[k]})={level:g} v({node}.s)={level:g} "
                     f"v({STAGE_INVERSE[k]})={vdd - level:g} v({node}.b)={vdd:g}")
    return lines


def divider_start_lines(vdd):
    """div2 settled with q low while the tap is high, before the ring's first edge."""
    high = f"{vdd:g}"
    return [f".ic v(tap)={high} v(q)=0 v(qb)={high} v(xdiv2.s)=0 v(xdiv2.sb)={high} v(xdiv2.t)=0",
            f".ic v(xdiv2.a)=0 v(xdiv2.b)={high} v(xdiv2.x1)={high} v(xdiv2.x2)=0 v(xdiv2.x3)=0"]


def deck(folder, name, tap_hz, setting, state, vdd):
    s1, s0 = setting
    period = 1 / tap_hz
    stop = START + 2 * CLOCKS * period
    record = " ".join(f"v({n})" for n in STAGE_NETS)
    lines = [
        f"{name}",
        *ng.header_lines(),
        *kit_cells.include_lines(["spice/div2.sp", "spice/div79.sp"], folder, name,
                                 ["INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]),
        "* shunt every node by 1 nS, because floating device nodes otherwise stall Newton at femtosecond steps",
        ".option method=trap rshunt=1e9",
        "vsupply vddq 0 {vdd}",
        "vground vss 0 0",
        "* ring tap: a kit inverter driven with real edges",
        f"vring ring 0 pulse(0 {{vdd}} {START:.3e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "xtap vss vddq ring tap INVx2_ASAP7_75t_R",
        "xdiv2 vddq vss tap q qb div2",
        f"xdiv79 vddq vss q {'vddq' if s0 else 'vss'} {'vddq' if s1 else 'vss'} fb div79",
        "cwfb fb vss {cwire*cscale}",
        "* controller counter pin on q, and the detector clock pin on fb",
        "xcount vss vddq q vss countn DFFHQNx1_ASAP7_75t_R",
        "xpfdpin vss vddq fb vddq vddq vddq pfdn DFFASRHQNx1_ASAP7_75t_R",
        f"cqb qb vss {QB_LOAD}",
        "* counter state forced at the start, held while ck is low",
        *ic_lines(state, vdd),
        "* div2 starts settled, because from zero its q rose to mid-rail within 20 ps, which at",
        "* ff, 105 C and 0.665 V clocked div79 out of its forced state before the first counted edge",
        *divider_start_lines(vdd),
        f".tran 1p {stop:.4e} 0 2p uic",
        ".control",
        "run",
        "rusage all",
        f"wrdata {name}.dat v(tap) v(q) {record} v(xdiv79.xstage2.s)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(folder, name, tap_hz, setting, state, vdd):
    log = ng.run(folder, name, deck(folder, name, tap_hz, setting, state, vdd), expect=[f"{name}.dat"])
    time, (tap, q, *nets) = measure.load_wrdata(folder / f"{name}.dat", 8)
    stored = nets.pop()
    fb = nets[1]
    half = vdd / 2
    tap_up = measure.crossings(time, tap, half, "rise")
    q_up = measure.crossings(time, q, half, "rise")
    if len(q_up) < CLOCKS - 2:
        raise CheckError(f"{name}: ck has only {len(q_up)} rising edges")

    # Sample the stages at each ck edge, the first one before any edge
    states = stage_levels(time, nets, q_up, vdd)
    if states[0] != state:
        raise CheckError(f"{name}: the stages start in {states[0]}, not in {state}")
    entry = entry_clock(states, *setting)
    settled = q_up[entry]

    # Count edges per output period
    fb_up = measure.crossings(time, fb, half, "rise")
    fb_up = fb_up[fb_up > settled]
    if len(fb_up) < 2:
        raise CheckError(f"{name}: fb has only {len(fb_up)} rising edges on the cycle")
    result = {"entry": entry, "div79_ratio": ratio_edges(q_up, fb_up),
              "div2_ratio": ratio_edges(tap_up, q_up[q_up > START + 4 / tap_hz])}

    # Time each fb edge back to the tap edge that caused it
    result["tap_to_fb"] = [t - preceding(tap_up, preceding(q_up, t)) for t in fb_up]
    result["ck_to_fb"] = [t - preceding(q_up, t) for t in fb_up]

    # Hold levels of fb, and the stored node behind it while ck is low
    result["fb_dips"] = hold_dips(time, fb, vdd, settled)
    result["stored_dips"] = low_clock_drift(time, q, stored, vdd, settled)
    result["cpu"] = ng.cpu_seconds(log)
    return result


def low_clock_drift(time, ck, stored, vdd, start):
    """Largest change of a stored node over each low phase of ck after `start`."""
    falls = measure.crossings(time, ck, vdd / 2, "fall")
    rises = measure.crossings(time, ck, vdd / 2, "rise")
    drift = 0.0
    for t0 in falls[falls > start]:
        later = rises[rises > t0]
        if len(later) == 0:
            break
        inside = (time >= t0 + SETTLE / 2) & (time <= later[0])
        if not np.any(inside):
            raise CheckError(f"ck low phase at {t0:g} s holds no sample")
        held = stored[inside]
        drift = max(drift, float(held.max() - held.min()))
    return drift


def stopped_deck(folder, name):
    """Six clocks at 1.3 GHz, then ck held low and high for one reference period each."""
    period = 1 / 1.3e9
    edge = 20e-12
    points, t = [(0.0, 0)], START
    for _ in range(6):
        points += [(t, 0), (t + edge, 1), (t + period / 2, 1), (t + period / 2 + edge, 0)]
        t += period
    points += [(t + STOPPED, 0), (t + STOPPED + edge, 1), (t + 2 * STOPPED, 1), (t + 2 * STOPPED + edge, 0)]
    source = " ".join(f"{a:.5e} {{{b}*vdd}}" for a, b in points)
    record = " ".join(f"v(xdiv79.xstage{k}.s)" for k in range(1, 6))
    lines = [
        f"{name}",
        *ng.header_lines(),
        *kit_cells.include_lines(["spice/div79.sp", "benches/loads/reference_driver.sp"], folder, name,
                                 ["DFFASRHQNx1_ASAP7_75t_R"]),
        "* 2 ps steps, because at 5 ps the driver's input node stalled the run at ff",
        ".option method=trap rshunt=1e9",
        "vsupply vddq 0 {vdd}",
        "vground vss 0 0",
        "* ck through the reference driver, so that it has real edges",
        f"vcks cks 0 pwl({source})",
        "xckdrv vddq vss cks ck reference_driver",
        "xdiv79 vddq vss ck vss vddq fb div79",
        "cwfb fb vss {cwire*cscale}",
        "xpfdpin vss vddq fb vddq vddq vddq pfdn DFFASRHQNx1_ASAP7_75t_R",
        f".tran 1p {t + 2 * STOPPED + 0.5e-9:.4e} 0 2p uic",
        ".control",
        "run",
        "rusage all",
        f"wrdata {name}.dat v(ck) v(fb) {record}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t


def run_stopped(folder, vdd):
    """Drift of fb and of the stored nodes while ck stops low, then high."""
    name = "div_stopped"
    text, stop_at = stopped_deck(folder, name)
    log = ng.run(folder, name, text, expect=[f"{name}.dat"])
    time, (ck, fb, *stored) = measure.load_wrdata(folder / f"{name}.dat", 7)
    fb_drift, stored_drift = 0.0, 0.0
    for start in (stop_at, stop_at + STOPPED):
        inside = (time >= start + SETTLE) & (time <= start + STOPPED)
        if np.count_nonzero(inside) < 10:
            raise CheckError(f"{name}: too few samples while ck is stopped")
        level = float(np.interp(start + SETTLE, time, fb))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise CheckError(f"{name}: fb is at {level:.3f} V when ck stops")
        rail = vdd if level > vdd / 2 else 0.0
        fb_drift = max(fb_drift, float(np.max(np.abs(fb[inside] - rail))))
        for node in stored:
            held = node[inside]
            stored_drift = max(stored_drift, float(held.max() - held.min()))
    return fb_drift, stored_drift, ng.cpu_seconds(log)


def main():
    folder = ng.run_folder()
    vdd = ng.param("vdd")
    corner = ng.corner_name()
    figures = {"div79_entry_max_clocks": 0, "div_tap_to_fb_max_ps": 0.0, "div79_ck_to_fb_max_ps": 0.0,
               "div79_fb_high_dip_mv": 0.0, "div79_fb_low_dip_mv": 0.0, "div79_stored_drift_mv": 0.0}
    failures = []
    cpu = 0.0
    print(f"div_check at {corner}: {len(TAPS) * len(SETTINGS) * len(STATES)} runs", flush=True)
    for label, tap_hz in TAPS.items():
        for setting, ratio in SETTINGS.items():
            for state in STATES:
                name = f"div_{label}_s{setting[0]}{setting[1]}_y{''.join(map(str, state))}"
                result = run_one(folder, name, tap_hz, setting, state, vdd)
                cpu += result["cpu"]
                what = f"tap {tap_hz / 1e9:g} GHz, s1 s0 = {setting[0]}{setting[1]}, start {state}"

                # Check the ratios, the entry and the delay
                if not result["div2_ratio"] or any(c != 2 for c in result["div2_ratio"]):
                    failures.append(f"div2 at {what} counted {result['div2_ratio']}")
                if any(c != ratio for c in result["div79_ratio"]):
                    failures.append(f"div79 at {what} counted {result['div79_ratio']}")
                if result["entry"] > ENTRY_CLOCKS:
                    failures.append(f"div79 at {what} entered its cycle after {result['entry']} clocks")
                high, low = result["fb_dips"]
                print(f"{name}: entry {result['entry']} clocks, ratio {result['div79_ratio']}, "
                      f"tap to fb {max(result['tap_to_fb']) * 1e12:.1f} ps, fb dips {high * 1e3:.1f} "
                      f"and {low * 1e3:.1f} mV, {result['cpu']:.1f} s", flush=True)
                figures["div79_entry_max_clocks"] = max(figures["div79_entry_max_clocks"], result["entry"])
                figures["div_tap_to_fb_max_ps"] = max(figures["div_tap_to_fb_max_ps"],
                                                      max(result["tap_to_fb"]) * 1e12)
                figures["div79_ck_to_fb_max_ps"] = max(figures["div79_ck_to_fb_max_ps"],
                                                       max(result["ck_to_fb"]) * 1e12)
                figures["div79_fb_high_dip_mv"] = max(figures["div79_fb_high_dip_mv"], high * 1e3)
                figures["div79_fb_low_dip_mv"] = max(figures["div79_fb_low_dip_mv"], low * 1e3)
                figures["div79_stored_drift_mv"] = max(figures["div79_stored_drift_mv"],
                                                       result["stored_dips"] * 1e3)

    # Hold fb with ck stopped
    fb_drift, stored_drift, stopped_cpu = run_stopped(folder, vdd)
    cpu += stopped_cpu
    figures["div79_stopped_fb_drift_mv"] = fb_drift * 1e3
    figures["div79_stopped_stored_drift_mv"] = stored_drift * 1e3

    # Report
    figures["div_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if figures["div_tap_to_fb_max_ps"] > TAP_TO_FB_LIMIT * 1e12:
        failures.append(f"tap to fb {figures['div_tap_to_fb_max_ps']:.1f} ps exceeds 200 ps")
    for key in ("div79_fb_high_dip_mv", "div79_fb_low_dip_mv", "div79_stopped_fb_drift_mv"):
        if figures[key] > HOLD_SHARE * vdd * 1e3:
            failures.append(f"{key} {figures[key]:.1f} mV exceeds {HOLD_SHARE * vdd * 1e3:.0f} mV")
    if failures:
        for f in failures:
            print(f"failed: {f}", file=sys.stderr)
        return 1
    print("div_check passed", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, kit_cells.KitError, CheckError) as exc:
        print(f"div_check failed: {exc}", file=sys.stderr)
        sys.exit(1)
