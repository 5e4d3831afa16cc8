"""Loop gain tests"""

import numpy as np
import pytest

from spillway import loop
from spillway.loop import LoopError

FREQUENCY = np.logspace(0, 8, 161)


def two_pole(gain, first, second, frequency=FREQUENCY):
    """Return a two-pole loop gain."""
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    """Return the exact phase margin and crossover of a two-pole loop by bisection."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(gain, first, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    phase = np.degrees(np.arctan(low / first) + np.arctan(low / second))
    return 180 - phase, low


def injections(gain, forward, backward):
    """Return the two injection ratios of a loop gain split between two admittances.

    The loop is a transconductance into node a (admittance forward) feeding node b
    (admittance backward) through the probe, as in the derivation of the return ratio.
    """
    transfer = gain * (forward + backward)
    voltage_ratio = (transfer + backward) / forward
    current_ratio = (forward + transfer) / backward
    return voltage_ratio, current_ratio


def test_return_ratio_recovers_a_known_gain():
    gain = two_pole(1000, 100, 1e5)
    forward = 1e-3 + 1j * FREQUENCY * 1e-9
    backward = 1e-5 + 1j * FREQUENCY * 1e-11
    result = loop.return_ratio(*injections(gain, forward, backward))
    assert np.allclose(result, gain, rtol=1e-9)


def test_margin_of_a_two_pole_loop():
    expected_margin, expected_crossover = two_pole_margin(1000, 100, 1e5)
    margin, crossover = loop.margin(FREQUENCY, two_pole(1000, 100, 1e5))
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_margin_halves_when_the_second_pole_comes_down():
    wide, _ = loop.margin(FREQUENCY, two_pole(1000, 100, 1e6))
    narrow, _ = loop.margin(FREQUENCY, two_pole(1000, 100, 3e4))
    assert wide > 80
    assert narrow < 50


def test_positive_feedback_is_refused():
    with pytest.raises(LoopError):
        loop.margin(FREQUENCY, -two_pole(1000, 100, 1e5))


def test_open_loop_is_refused():
    with pytest.raises(LoopError):
        loop.margin(FREQUENCY, two_pole(0.5, 100, 1e5))


def test_garbled_records_are_refused():
    gain = two_pole(1000, 100, 1e5)
    gain[40] = np.nan
    with pytest.raises(LoopError):
        loop.margin(FREQUENCY, gain)
    with pytest.raises(LoopError):
        loop.margin(FREQUENCY[:-1], two_pole(1000, 100, 1e5))
    with pytest.raises(LoopError):
        loop.return_ratio(np.ones(3), np.ones(4))


def test_worst_case_in_both_orders():
    first = {"a": (60.0, 1e5), "b": (48.0, 2e5)}
    second = {"b": (48.0, 2e5), "a": (60.0, 1e5)}
    assert loop.worst_case(first) == ("b", 48.0, 2e5)
    assert loop.worst_case(second) == ("b", 48.0, 2e5)
    with pytest.raises(LoopError):
        loop.worst_case({})


def step_record(damping, frequency=50e3, final=600e-6):
    """Return a second-order step response from 0 to final starting at 0."""
    time = np.linspace(0, 100e-6, 2001)
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(max(1 - damping ** 2, 1e-9))
    response = 1 - np.exp(-damping * omega * time) * (
        np.cos(damped * time) + damping * omega / damped * np.sin(damped * time))
    return time, final * response


def test_clean_step_has_no_ringing():
    time, signal = step_record(0.99)
    overshoot, extrema = loop.step_ringing(time, signal, 0, 100e-6, 600e-6, 6e-6)
    assert overshoot < 0.001 * 600e-6
    assert extrema == 0


def test_ringing_step_is_counted():
    # A damping of 0.2 overshoots by 53% and rings through several turning points
    time, signal = step_record(0.2)
    overshoot, extrema = loop.step_ringing(time, signal, 0, 100e-6, 600e-6, 6e-6)
    assert overshoot / 600e-6 == pytest.approx(0.527, abs=0.01)
    assert extrema >= 4
    _, fewer = loop.step_ringing(time, signal, 0, 100e-6, 600e-6, 180e-6)
    assert fewer < extrema


def test_falling_step_rings_the_same():
    time, signal = step_record(0.2)
    overshoot, extrema = loop.step_ringing(time, 600e-6 - signal, 0, 100e-6, 0.0, 6e-6)
    assert overshoot / 600e-6 == pytest.approx(0.527, abs=0.01)
    assert extrema >= 4


def test_wiggles_before_the_step_are_not_ringing():
    time, signal = step_record(0.99)
    signal[time < 20e-6] = 1e-9 * np.sin(time[time < 20e-6] * 1e7)
    signal[time >= 20e-6] = step_record(0.99, final=600e-6)[1][: np.sum(time >= 20e-6)]
    _, extrema = loop.step_ringing(time, signal, 0, 100e-6, 600e-6, 6e-6)
    assert extrema == 0


def test_garbled_step_is_refused():
    time, signal = step_record(0.5)
    with pytest.raises(LoopError):
        loop.step_ringing(time[:-1], signal, 0, 100e-6, 600e-6, 6e-6)
    with pytest.raises(LoopError):
        loop.step_ringing(time, signal, 200e-6, 300e-6, 600e-6, 6e-6)
    signal[10] = np.inf
    with pytest.raises(LoopError):
        loop.step_ringing(time, signal, 0, 100e-6, 600e-6, 6e-6)
