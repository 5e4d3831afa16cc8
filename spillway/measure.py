"""Waveform measurements"""

import numpy as np


class MeasureError(ValueError):
    """A waveform does not hold the event that a measurement asks for."""


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time must be finite and non-decreasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a value that is not finite")
        arrays.append(signal)
    return time, arrays


def crossings(time, signal, level, edge):
    """Return the interpolated times at which signal crosses level on a 'rise' or 'fall' edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, (signal,) = _check(time, signal)

    # Find samples on either side of the level
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # Interpolate between them
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, signal, level, edge, after=None):
    """Return the first crossing time, at or after 'after' when given."""
    times = crossings(time, signal, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        where = "" if after is None else f" after {after:g} s"
        raise MeasureError(f"no {edge} edge through {level:g}{where}")
    return float(times[0])


def value_at(time, signal, moment):
    """Return the signal interpolated at one moment inside the record."""
    time, (signal,) = _check(time, signal)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the record")
    return float(np.interp(moment, time, signal))


def threshold_from_ramp(time, supply, output, level, edge, after=None):
    """Return the supply at the first edge of output through level (a trip point on a ramp)."""
    moment = first_crossing(time, output, level, edge, after)
    return value_at(time, supply, moment)


def edge_delay(time, first, first_level, first_edge, second, second_level, second_edge, after=None):
    """Return the time from an edge of first to the next edge of second."""
    start = first_crossing(time, first, first_level, first_edge, after)
    stop = first_crossing(time, second, second_level, second_edge, start)
    return stop - start


def window(time, signal, start, stop):
    """Return the samples of signal from start to stop."""
    time, (signal,) = _check(time, signal)
    if stop <= start:
        raise MeasureError("a window must end after it starts")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return signal[inside]


def average(time, signal, start, stop):
    """Return the time average of signal from start to stop."""
    time, (signal,) = _check(time, signal)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def ratio_error_pct(measured, reference, ratio):
    """Return the error of measured against reference divided by ratio, in percent."""
    if ratio <= 0:
        raise MeasureError("the ratio must be positive")
    if reference == 0:
        raise MeasureError("the reference is zero")
    return 100.0 * (measured * ratio / reference - 1.0)


def worst(values, target):
    """Return the value farthest from target, keeping its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


def settle_time(time, signal, final, band, start):
    """Return the time after start at which signal last leaves a relative band around final, or 0."""
    if final == 0 or band <= 0:
        raise MeasureError("settling needs a non-zero final value and a positive band")
    time, (signal,) = _check(time, signal)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"{start:g} s lies outside the record")

    # Find the first sample after the last one outside the band
    outside = np.nonzero(np.abs(signal / final - 1) > band)[0]
    if outside.size and outside[-1] + 1 >= time.size:
        raise MeasureError("the signal is still outside its band at the end of the record")
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return max(0.0, float(settled - start))
