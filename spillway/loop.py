"""Loop gain from a voltage and a current injection"""

import numpy as np


class LoopError(ValueError):
    """A loop-gain record is missing, garbled or has no unity-gain crossing."""


def return_ratio(voltage_ratio, current_ratio):
    """Return the loop gain T from the two injection ratios at one break point.

    voltage_ratio is -V_return / V_forward with the series source driving, and current_ratio
    is I_return / I_forward with the shunt source driving. T is positive at low frequency for
    a negative feedback loop.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape or voltage_ratio.size == 0:
        raise LoopError("the two injection records differ in length or are empty")
    if not (np.all(np.isfinite(voltage_ratio)) and np.all(np.isfinite(current_ratio))):
        raise LoopError("an injection record holds a value that is not finite")
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Return (phase margin in degrees, crossover frequency) of a loop gain record.

    Every downward crossing of unity magnitude is taken and the smallest margin is kept.
    The loop must be negative feedback at the lowest frequency, with a gain above one.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or gain.shape != frequency.shape:
        raise LoopError("a loop gain record needs a frequency and a gain of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("a loop gain record holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must be positive and rising")

    # Check the loop at low frequency
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: the loop is open")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 135:
        raise LoopError(f"phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")

    # Find the unity-gain crossings on a log frequency scale
    level = np.log10(magnitude)
    index = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if index.size == 0:
        raise LoopError("the loop gain never falls through one")
    share = level[index] / (level[index] - level[index + 1])
    log_frequency = np.log10(frequency)
    crossover = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])

    # Keep the worst crossing
    margins = 180.0 + crossing_phase
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(crossover[worst])


def worst_case(results):
    """Return the (label, margin, crossover) with the smallest margin from a dict of results."""
    if not results:
        raise LoopError("no loop gain results")
    label = min(results, key=lambda key: results[key][0])
    return label, results[label][0], results[label][1]


def step_ringing(time, signal, start, stop, final, band):
    """Return (overshoot beyond final, count of turning points further than band from final).

    Only the record from start to stop is used, and the overshoot is taken in the direction
    of the step. Turning points count from the first time the signal reaches final, so a
    step that settles without ringing gives 0 and one that overshoots once and settles gives 1.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise LoopError("a step record needs a time and a signal of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise LoopError("a step record holds a value that is not finite")
    if band <= 0:
        raise LoopError("the band must be positive")
    inside = (time >= start) & (time <= stop)
    time, signal = time[inside], signal[inside]
    if time.size < 10:
        raise LoopError("the step record holds fewer than 10 points")
    rising = final >= signal[0]
    overshoot = max(0.0, (np.max(signal) - final) if rising else (final - np.min(signal)))

    # Count the turning points outside the band once the signal has reached its final value
    reached = np.nonzero(signal >= final if rising else signal <= final)[0]
    if reached.size == 0:
        return float(overshoot), 0
    tail = signal[reached[0]:]
    slope = np.sign(np.diff(tail))
    moving = np.nonzero(slope)[0]
    turns = moving[1:][slope[moving[1:]] != slope[moving[:-1]]]
    return float(overshoot), int(np.sum(np.abs(tail[turns] - final) > band))
