import math

import numpy as np


def _arrays(scale, *values, name="time"):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size < 2:
        raise ValueError(f"{name} must be a 1-D array of at least 2 points")
    arrays = [scale]
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != scale.shape:
            raise ValueError(f"signal has {value.size} points, {name} has {scale.size}")
        arrays.append(value)
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ValueError("data holds a value that is not finite")
    if np.any(np.diff(scale) <= 0):
        index = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise ValueError(f"{name} is not increasing at point {index} ({scale[index]:g})")
    return arrays


def _number(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def _from(t, y, start):
    # window from start onwards, beginning with an interpolated point at start
    if start > t[-1]:
        raise ValueError(f"start {start:g} is after the end of the record ({t[-1]:g})")
    start = max(start, t[0])
    keep = t > start
    return np.concatenate(([start], t[keep])), np.concatenate(([np.interp(start, t, y)], y[keep]))


def _direction(initial, final):
    if final == initial:
        raise ValueError("initial and final values are equal, the step has no direction")
    return 1.0 if final > initial else -1.0


def crossing_time(t, y, level, after, direction):
    t, y = _arrays(t, y)
    level = _number(level, "level")
    after = _number(after, "after")
    if direction not in (1, -1):
        raise ValueError("direction must be +1 (rising) or -1 (falling)")

    window_t, window_y = _from(t, y, after)
    distance = direction * (window_y - level)
    hits = np.nonzero((distance[:-1] < 0) & (distance[1:] >= 0))[0]
    if hits.size == 0:
        edge = "rising" if direction > 0 else "falling"
        raise ValueError(f"no {edge} crossing of {level:g} after {after:g}")
    i = hits[0]
    share = distance[i] / (distance[i] - distance[i + 1])
    return float(window_t[i] + share * (window_t[i + 1] - window_t[i]))


def step_time_constant(t, y, t_step, initial, final, fraction=1 - math.exp(-1)):
    t, y = _arrays(t, y)
    t_step = _number(t_step, "t_step")
    direction = _direction(_number(initial, "initial"), _number(final, "final"))
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")

    target = initial + fraction * (final - initial)
    if direction * (np.interp(t_step, t, y) - target) >= 0:
        return 0.0
    try:
        return crossing_time(t, y, target, t_step, int(direction)) - t_step
    except ValueError:
        raise ValueError(f"signal never reaches {target:g} ({fraction:.1%} of the step) after {t_step:g}") from None


def overshoot_pct(t, y, t_step, initial, final):
    t, y = _arrays(t, y)
    direction = _direction(_number(initial, "initial"), _number(final, "final"))
    _, window_y = _from(t, y, _number(t_step, "t_step"))
    peak = np.max(direction * (window_y - final))
    return max(0.0, float(100 * peak / abs(final - initial)))


def settling_time(t, y, t_start, final, tolerance):
    t, y = _arrays(t, y)
    final = _number(final, "final")
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")

    window_t, window_y = _from(t, y, _number(t_start, "t_start"))
    outside = np.nonzero(np.abs(window_y - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    unsettled = f"signal is still outside {final:g} +- {tolerance:g} in the last 5 % of the record, not settled"
    if last == window_t.size - 1:
        raise ValueError(unsettled)

    # enter through the edge of the band on the side it comes from
    edge = final + tolerance if window_y[last] > final else final - tolerance
    share = (window_y[last] - edge) / (window_y[last] - window_y[last + 1])
    settled = window_t[last] + share * (window_t[last + 1] - window_t[last])
    if settled > t[-1] - 0.05 * (t[-1] - t[0]):
        raise ValueError(unsettled)
    return float(settled - window_t[0])


def average(t, y, t_from, t_to):
    """Time average, weighting each sample by its step as ngspice's meas avg does."""
    t, y = _arrays(t, y)
    t_from = _number(t_from, "t_from")
    t_to = _number(t_to, "t_to")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:g} to {t_to:g} is not inside the record ({t[0]:g} to {t[-1]:g})")

    inside = (t > t_from) & (t < t_to)
    window_t = np.concatenate(([t_from], t[inside], [t_to]))
    window_y = np.interp(window_t, t, y)
    area = np.sum((window_y[1:] + window_y[:-1]) / 2 * np.diff(window_t))
    return float(area / (t_to - t_from))


def _covered(f, low, high):
    # ngspice builds its log sweep by repeated multiplication, so the last
    # frequency can fall a few ppm short of the stop value: accept that much
    slack = 1e-6
    if f[0] > low * (1 + slack) or f[-1] < high * (1 - slack):
        raise ValueError(f"frequency grid {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    return max(low, f[0]), min(high, f[-1])


def _loglog(f, density, frequency):
    i = int(np.clip(np.searchsorted(f, frequency) - 1, 0, f.size - 2))
    f0, f1 = f[i], f[i + 1]
    d0, d1 = density[i], density[i + 1]
    if d0 > 0 and d1 > 0:
        return float(d0 * (d1 / d0) ** (math.log(frequency / f0) / math.log(f1 / f0)))
    return float(d0 + (d1 - d0) * (frequency - f0) / (f1 - f0))


def _spectral(f, density):
    f, density = _arrays(f, density, name="frequency")
    if f[0] <= 0:
        raise ValueError("frequency must be positive for a log-log density")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    return f, density


def density_at(f, density, frequency):
    f, density = _spectral(f, density)
    frequency = _number(frequency, "frequency")
    _covered(f, frequency, frequency)
    frequency = min(max(frequency, f[0]), f[-1])
    return _loglog(f, density, frequency)


def integrated_rms(f, density, f_low, f_high):
    """Each interval is integrated exactly as a power law between its end
    points, so white and 1/f densities come out without grid error."""
    f, density = _spectral(f, density)
    f_low = _number(f_low, "f_low")
    f_high = _number(f_high, "f_high")
    if not 0 < f_low < f_high:
        raise ValueError("band must satisfy 0 < f_low < f_high")
    f_low, f_high = _covered(f, f_low, f_high)

    inside = (f > f_low) & (f < f_high)
    band_f = np.concatenate(([f_low], f[inside], [f_high]))
    band_d = np.concatenate(([_loglog(f, density, f_low)], density[inside], [_loglog(f, density, f_high)]))

    power = 0.0
    for i in range(band_f.size - 1):
        f0, f1 = band_f[i], band_f[i + 1]
        s0, s1 = band_d[i] ** 2, band_d[i + 1] ** 2
        if s0 <= 0 or s1 <= 0:
            power += (s0 + s1) / 2 * (f1 - f0)
            continue
        ratio = f1 / f0
        exponent = math.log(s1 / s0) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            power += s0 * f0 * math.log(ratio)
        else:
            power += s0 * f0 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(power)
