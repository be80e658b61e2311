# Ring and phase buffer figures
import numpy as np

from measure import MeasureError, crossings, frequency


def _checked(time, value):
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, value


def staircase_frequencies(time, value, level, steps, settle):
    """Frequency in each step of a staircase; steps are (start, stop) times."""
    time, value = _checked(time, value)
    if not steps:
        raise MeasureError("no steps")
    out = []
    for start, stop in steps:
        if stop - start <= settle:
            raise MeasureError(f"step {start:g} to {stop:g} s is shorter than its settling time")
        if stop > time[-1] or start < time[0]:
            raise MeasureError(f"step {start:g} to {stop:g} s lies outside the waveform")
        out.append(frequency(time, value, level, start + settle, stop))
    return np.array(out)


def _curve(curves, band, vctrl):
    try:
        return curves[band][vctrl]
    except KeyError as exc:
        raise MeasureError(f"no frequency for band {band} at {vctrl} V") from exc


def overlap_min_pct(curves, low=0.20, high=0.45):
    """Least overlap of adjacent bands, 100 (f_k(high) - f_k+1(low)) / f_k+1(low)."""
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError("need two or more consecutive bands")
    values = []
    for k in bands[:-1]:
        top = _curve(curves, k, high)
        bottom = _curve(curves, k + 1, low)
        if bottom <= 0:
            raise MeasureError(f"band {k + 1} frequency is not positive")
        values.append(100.0 * (top - bottom) / bottom)
    return min(values)


def local_kvco(vctrl, freq):
    """Slopes between adjacent points of one tuning curve, in frequency units per volt."""
    vctrl = np.asarray(vctrl, float)
    freq = np.asarray(freq, float)
    if vctrl.shape != freq.shape or len(vctrl) < 2:
        raise MeasureError("a tuning curve needs two or more points")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("control voltages must increase")
    return np.diff(freq) / np.diff(vctrl)


def kvco_spread_pct(curves, low=0.225, high=0.425, fmin=3.5, fmax=4.5):
    """Largest deviation of local Kvco from its band's mean, over bands reaching fmin..fmax."""
    worst = None
    for band in sorted(curves):
        points = sorted(v for v in curves[band] if low - 1e-9 <= v <= high + 1e-9)
        if len(points) < 3:
            raise MeasureError(f"band {band} has fewer than three points in the window")
        freq = [curves[band][v] for v in points]
        if freq[-1] < fmin or freq[0] > fmax:
            continue
        slopes = local_kvco(points, freq)
        mean = slopes.mean()
        if mean <= 0:
            raise MeasureError(f"band {band} does not tune upwards")
        spread = 100.0 * np.max(np.abs(slopes - mean)) / mean
        worst = spread if worst is None else max(worst, spread)
    if worst is None:
        raise MeasureError(f"no band reaches {fmin} to {fmax}")
    return worst


def nearest_band(curves, vctrl, target):
    """Band whose frequency at vctrl is nearest the target."""
    if not curves:
        raise MeasureError("no bands")
    return min(sorted(curves), key=lambda band: abs(_curve(curves, band, vctrl) - target))


def swing(value):
    """Low and high levels of a settled clock from its 2nd and 98th percentiles."""
    value = np.asarray(value, float)
    if len(value) < 3 or not np.all(np.isfinite(value)):
        raise MeasureError("no samples for the swing")
    low, high = np.percentile(value, [2, 98])
    if high - low <= 0:
        raise MeasureError("the waveform does not switch")
    return low, high


def edge_times(time, value, low, high, start, stop):
    """20-80 % rise and fall times inside [start, stop], each edge paired in order."""
    time, value = _checked(time, value)
    if high <= low:
        raise MeasureError("high level must exceed low level")
    lo = low + 0.2 * (high - low)
    hi = low + 0.8 * (high - low)
    rise, fall = [], []
    for first, second, edge, out in ((lo, hi, "rise", rise), (hi, lo, "fall", fall)):
        begin = crossings(time, value, first, edge)
        end = crossings(time, value, second, edge)
        begin = begin[(begin >= start) & (begin <= stop)]
        for t0 in begin:
            later = end[end > t0]
            if len(later) and later[0] <= stop:
                out.append(later[0] - t0)
    if not rise or not fall:
        raise MeasureError("no complete rising and falling edges in the window")
    return np.array(rise), np.array(fall)


def edge_asymmetry(rise, fall):
    """|mean rise time - mean fall time|."""
    rise = np.asarray(rise, float)
    fall = np.asarray(fall, float)
    if len(rise) == 0 or len(fall) == 0:
        raise MeasureError("no edges")
    return abs(rise.mean() - fall.mean())


def delay(time, source, target, source_level, target_level, start, stop, edge="rise"):
    """Mean delay from source crossings in [start, stop] to the next target crossing."""
    time, source = _checked(time, source)
    time, target = _checked(time, target)
    begin = crossings(time, source, source_level, edge)
    end = crossings(time, target, target_level, edge)
    begin = begin[(begin >= start) & (begin <= stop)]
    out = []
    for t0 in begin:
        later = end[end > t0]
        if len(later):
            out.append(later[0] - t0)
    if not out:
        raise MeasureError("no edge pairs for the delay")
    return float(np.mean(out))


def startup_time(time, value, enable, low, high, cycles=5):
    """Time from enable to the rising mid-level crossing of the n-th full-swing cycle.

    A full-swing cycle goes below low and then above high.
    """
    time, value = _checked(time, value)
    if high <= low:
        raise MeasureError("high level must exceed low level")
    mid = 0.5 * (low + high)
    count = 0
    seen_low = False
    for k in range(len(time)):
        if time[k] < enable:
            continue
        if value[k] <= low:
            seen_low = True
        elif seen_low and value[k] >= high:
            count += 1
            seen_low = False
            if count == cycles:
                up = crossings(time[: k + 1], value[: k + 1], mid, "rise")
                return float(up[-1] - enable)
    raise MeasureError(f"fewer than {cycles} full-swing cycles after {enable:g} s")


def cycle_means(time, value, edges):
    """Mean of value over each cycle between consecutive edges, at the cycle centres."""
    time, value = _checked(time, value)
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasureError("need two or more edges for cycle means")
    centres, means = [], []
    for t0, t1 in zip(edges[:-1], edges[1:]):
        inside = (time >= t0) & (time <= t1)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"too few samples in the cycle at {t0:g} s")
        centres.append(0.5 * (t0 + t1))
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(centres), np.array(means)


def time_constant(centres, means, step, final_points=3):
    """Time from a step to 63 % of the settled change of cycle means."""
    centres = np.asarray(centres, float)
    means = np.asarray(means, float)
    before = means[centres < step]
    after = centres > step
    if len(before) == 0 or np.count_nonzero(after) < final_points + 2:
        raise MeasureError("too few cycles around the step")
    start = before[-1]
    final = means[after][-final_points:].mean()
    change = final - start
    if abs(change) <= 0 or not np.isfinite(change):
        raise MeasureError("the step made no change")
    progress = (means[after] - start) / change
    times = centres[after]
    k = np.nonzero(progress >= 1 - np.exp(-1))[0]
    if len(k) == 0:
        raise MeasureError("the response never reached 63 %")
    k = k[0]
    if k == 0:
        return float(times[0] - step)
    frac = (1 - np.exp(-1) - progress[k - 1]) / (progress[k] - progress[k - 1])
    return float(times[k - 1] + frac * (times[k] - times[k - 1]) - step)


def kvco_at(vctrl, freq, points):
    """Slope of a tuning curve at each point, from its neighbours inside the points' span.

    Inside the span the slope is the central difference, and at either end it is the
    one-sided difference towards the inside.
    """
    vctrl = np.asarray(vctrl, float)
    freq = np.asarray(freq, float)
    if vctrl.shape != freq.shape or len(vctrl) < 2 or not np.all(np.isfinite(freq)):
        raise MeasureError("a tuning curve needs two or more finite points")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("control voltages must increase")
    if len(points) < 2:
        raise MeasureError("need two or more points")
    low, high = min(points), max(points)
    out = []
    for point in points:
        matches = np.nonzero(np.abs(vctrl - point) < 1e-9)[0]
        if len(matches) != 1:
            raise MeasureError(f"no tuning point at {point} V")
        k = matches[0]
        before = k - 1 if k > 0 and vctrl[k - 1] >= low - 1e-9 else k
        after = k + 1 if k + 1 < len(vctrl) and vctrl[k + 1] <= high + 1e-9 else k
        if before == after:
            raise MeasureError(f"no neighbour of {point} V inside {low} to {high} V")
        out.append((freq[after] - freq[before]) / (vctrl[after] - vctrl[before]))
    return np.array(out)
