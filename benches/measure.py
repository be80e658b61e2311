# Waveform measurements
import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path, columns, single_scale=False):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...]).

    With single_scale the file was written under `set wr_singlescale`: one time
    column followed by the vectors.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    width = columns + 1 if single_scale else 2 * columns
    if data.shape[0] < 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    if single_scale:
        return time, [data[:, k + 1] for k in range(columns)]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, value, level, edge="rise"):
    """Interpolated times where value crosses level on rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if edge == "fall":
        value = -value
    idx = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    frac = -value[idx] / (value[idx + 1] - value[idx])
    return time[idx] + frac * (time[idx + 1] - time[idx])


def frequency(time, value, level, start, stop, minimum_cycles=3):
    """Mean frequency from rising crossings inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < minimum_cycles + 1:
        raise MeasureError(f"only {len(edges)} rising edges between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_error(ref_edges, fb_edges, period):
    """Feedback edge minus nearest reference edge, one value per reference edge."""
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no edges to compare")
    out = []
    for r in ref_edges:
        k = np.argmin(np.abs(fb_edges - r))
        d = fb_edges[k] - r
        if abs(d) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of {r:g} s")
        out.append(d)
    return np.array(out)


def correction_sign(error, vctrl, threshold):
    """Check that vctrl moves against each phase error of the detector.

    error[k] is the feedback edge minus the reference edge of cycle k. vctrl[k]
    is sampled half a period before reference edge k, where the pump is idle,
    and vctrl[n] half a period after the last edge, so vctrl[k + 1] - vctrl[k]
    holds the pump pulses of cycle k. A late feedback edge must raise vctrl.
    Returns the number of cycles whose error reaches the threshold and whether
    every one of them moved vctrl the right way.
    """
    error = np.asarray(error, float)
    vctrl = np.asarray(vctrl, float)
    if len(vctrl) != len(error) + 1 or len(error) < 1:
        raise MeasureError("correction check needs one more vctrl sample than errors")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(vctrl))):
        raise MeasureError("correction check got non-finite samples")
    step = np.diff(vctrl)
    judged = np.abs(error) >= threshold
    right = np.sign(step[judged]) == np.sign(error[judged])
    return int(np.sum(judged)), bool(np.all(right)) and int(np.sum(judged)) > 0


def count_in_window(edges, start, stop):
    """Edges inside [start, stop)."""
    edges = np.asarray(edges, float)
    if stop <= start:
        raise MeasureError("empty counting window")
    return int(np.sum((edges >= start) & (edges < stop)))
