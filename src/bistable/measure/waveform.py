"""Threshold crossings, delays and slews on sampled waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and values must be equal 1-D arrays of two samples or more")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise WaveformError("waveform has non-finite values or a non-increasing time axis")
    return time, values


def crossings(time, values, level, direction="either"):
    """Times at which `values` crosses `level`, linearly interpolated."""
    time, values = checked(time, values)
    above = values >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        changes = changes[above[changes + 1]]
    elif direction == "fall":
        changes = changes[~above[changes + 1]]
    elif direction != "either":
        raise WaveformError(f"unknown direction {direction}")
    before, after = changes, changes + 1
    fraction = (level - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])


def _between(found, after, before):
    if after is not None:
        found = found[found > after]
    if before is not None:
        found = found[found < before]
    return found


def last_crossing(time, values, level, direction, after=None, before=None):
    found = _between(crossings(time, values, level, direction), after, before)
    return float(found[-1]) if len(found) else None


def first_crossing(time, values, level, direction, after=None, before=None):
    found = _between(crossings(time, values, level, direction), after, before)
    return float(found[0]) if len(found) else None


def transition_time(time, values, low, high, direction, after=None):
    """Time between the low and high crossings of the last edge of `direction` after `after`.

    For a falling edge the high crossing comes first, so the result is always positive.
    """
    if direction == "rise":
        end = last_crossing(time, values, high, "rise", after=after)
        if end is None:
            return None
        start = last_crossing(time, values, low, "rise", after=after, before=end)
    elif direction == "fall":
        end = last_crossing(time, values, low, "fall", after=after)
        if end is None:
            return None
        start = last_crossing(time, values, high, "fall", after=after, before=end)
    else:
        raise WaveformError(f"unknown direction {direction}")
    if start is None:
        return None
    return end - start


def integrate(time, values, start, stop):
    """Trapezoidal integral of `values` between `start` and `stop`."""
    time, values = checked(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"integration window {start}..{stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid))
