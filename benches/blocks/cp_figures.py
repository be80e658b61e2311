# Figures for the pump and bias checks
import numpy as np


class FigureError(ValueError):
    pass


def _arrays(*columns):
    out = [np.asarray(c, float) for c in columns]
    n = len(out[0])
    if n < 2 or any(len(c) != n for c in out):
        raise FigureError("columns are empty or of unequal length")
    if not all(np.all(np.isfinite(c)) for c in out):
        raise FigureError("non-finite samples")
    return out


def mismatch_pct(i_up, i_dn):
    """Up minus down over their mean, in percent, point by point."""
    i_up, i_dn = _arrays(i_up, i_dn)
    mean = 0.5 * (i_up + i_dn)
    if np.any(mean <= 0):
        raise FigureError("pump current is not positive")
    return 100.0 * (i_up - i_dn) / mean


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FigureError("nothing to compare")
    return float(values[np.argmax(np.abs(values))])


def within_range(x, values, limit):
    """Widest span of x around the middle of the sweep where |values| <= limit."""
    x, values = _arrays(x, values)
    ok = np.abs(values) <= limit
    mid = len(x) // 2
    if not ok[mid]:
        raise FigureError("limit is missed at the middle of the sweep")
    lo = mid
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = mid
    while hi < len(x) - 1 and ok[hi + 1]:
        hi += 1
    return float(x[lo]), float(x[hi])


def linearity(codes, currents):
    """LSB of a least-squares line through zero, and the worst deviation from
    it in percent of each code's ideal current."""
    codes, currents = _arrays(codes, currents)
    if np.any(codes <= 0):
        raise FigureError("codes must be positive")
    lsb = float(np.sum(codes * currents) / np.sum(codes * codes))
    if lsb <= 0:
        raise FigureError("pump current does not grow with the code")
    error = 100.0 * (currents - lsb * codes) / (lsb * codes)
    return lsb, worst(error)


def settle_time(time, value, start, final, band):
    """Time after start at which value last enters final +- band."""
    time, value = _arrays(time, value)
    if band <= 0:
        raise FigureError("band must be positive")
    after = time >= start
    t, v = time[after], value[after]
    if len(t) < 2:
        raise FigureError("no samples after start")
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(t) - 1:
        raise FigureError("value never settles inside the band")
    # interpolate the last entry into the band
    edge = final + np.sign(v[k] - final) * band
    frac = (edge - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + frac * (t[k + 1] - t[k]) - start)


def phase_margin(freq, loop_real, loop_imag):
    """Unity-gain frequency and phase margin of a loop gain T (negative
    feedback positive at low frequency). Fails without a single crossing."""
    freq, re, im = _arrays(freq, loop_real, loop_imag)
    t = re + 1j * im
    if t[0].real <= 1:
        raise FigureError("loop gain is not above one and positive at the lowest frequency")
    mag = np.abs(t)
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise FigureError("loop gain never falls below one")
    k = below[0]
    phase = np.unwrap(np.angle(t))
    lm = np.log(mag[k - 1:k + 1])
    frac = lm[0] / (lm[0] - lm[1])
    f_unity = float(np.exp(np.log(freq[k - 1]) + frac * (np.log(freq[k]) - np.log(freq[k - 1]))))
    ph = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    return f_unity, float(180.0 + np.degrees(ph))
