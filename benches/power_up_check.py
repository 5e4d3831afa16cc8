#!/usr/bin/env python3
"""Power-up checkpoints"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

VECTORS = ["time", "v(vdd)", "v(reset_n)", "v(en)", "v(vout)", "i(vpin)", "i(vload)"]

# Reset levels
VALID_FROM = 1.2
RESET_LOW = 0.2

# Release window after the rising threshold, in seconds
DELAY_MIN = 50e-6
DELAY_MAX = 300e-6

# Range of the rising threshold with the fuses unburnt
# The falling threshold at code 0 lies within 3% of 2.90 V and the hysteresis is 40 to 100 mV, so the
# rising threshold lies between 2.85 and 3.09 V. The earliest release is timed from VDD crossing the
# top of that range and the latest from VDD crossing its bottom; on the 20 us ramp the two crossings
# lie within 1.5 us of each other.
RISING_LOW = 0.97 * 2.90 + 0.040
RISING_HIGH = 1.03 * 2.90 + 0.100

# Sense and switch-off limits
RATIO = 100
RATIO_LIMIT_PCT = 10.0
ISENSE_OFF = 1e-6
WINDOW = 20e-6
SETTLE_OFF = 5e-6

# Band of ISENSE against I_load/100 after enable
ENABLE_BAND = 0.10


def enable_edges(time, enable, vdd):
    """Return the times of EN's first rise, its fall and its second rise."""
    level = measure.value_at(time, vdd, time[-1]) / 2
    first = measure.first_crossing(time, enable, level, "rise")
    fall = measure.first_crossing(time, enable, level, "fall", first)
    second = measure.first_crossing(time, enable, level, "rise", fall)
    return first, fall, second


def sense_error(time, isense, iload, start, stop):
    """Return the error of ISENSE against I_load/100 over a window, in percent."""
    sensed = measure.average(time, isense, start, stop)
    load = measure.average(time, iload, start, stop)
    return measure.ratio_error_pct(sensed, load, RATIO), sensed, load


def sense_enable_time(time, isense, iload, start):
    """Return the time after start from which ISENSE stays within the band around I_load/100."""
    stop = float(time[-1])
    if not time[0] <= start < stop:
        raise MeasureError(f"{start:g} s lies outside the record")

    # Measure each sample's excess over the band
    moments = measure.window(time, time, start, stop)
    sensed = measure.window(time, isense, start, stop)
    target = measure.window(time, iload, start, stop) / RATIO
    if abs(target[-1]) < 1e-9:
        raise MeasureError("no load current at the end of the record")
    # Take the band in amperes, because the load resistor carries almost nothing while VOUT is low.
    excess = np.abs(sensed - target) - ENABLE_BAND * np.abs(target)

    # Find the last sample outside the band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= moments.size:
        raise MeasureError("ISENSE is still outside its band at the end of the record")

    # Interpolate the entry into the band
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(moments[last] + share * (moments[last + 1] - moments[last]) - start)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "power_up.txt", VECTORS)
    time, vdd, reset_n = wave["time"], wave["v(vdd)"], wave["v(reset_n)"]
    enable, vout, isense, iload = wave["v(en)"], wave["v(vout)"], wave["i(vpin)"], wave["i(vload)"]
    misses = []

    def check(name, passed, detail):
        print(f"power_up: {name}: {'ok' if passed else 'MISSED'} ({detail})", file=sys.stderr)
        if not passed:
            misses.append(name)

    # Find the release, if any
    vhigh = float(vdd.max())
    try:
        released = measure.first_crossing(time, reset_n, vhigh / 2, "rise")
    except MeasureError:
        released = None

    # Hold RESET_N low from VDD of 1.2 V until release
    valid = measure.first_crossing(time, vdd, VALID_FROM, "rise")
    held_until = time[-1] if released is None else released - 2e-6
    highest = float(measure.window(time, reset_n, valid, held_until).max())
    print(f"reset_n_max_v = {highest:.4f}")
    check("reset_low", highest < RESET_LOW, f"RESET_N at most {highest:.3f} V from VDD of {VALID_FROM} V")

    # Time the release from the rising threshold
    if vhigh < RISING_LOW:
        check("release", released is None,
              f"VDD stays at {vhigh:.2f} V, below the rising threshold, and RESET_N "
              + ("stays low" if released is None else f"rose at {released * 1e6:.1f} us"))
    elif vhigh < RISING_HIGH:
        check("release", False, f"VDD ends at {vhigh:.2f} V, inside the rising threshold's range")
    elif released is None:
        check("release", False, "RESET_N never rose")
    else:
        earliest = released - measure.first_crossing(time, vdd, RISING_HIGH, "rise")
        latest = released - measure.first_crossing(time, vdd, RISING_LOW, "rise")
        print(f"release_us = {latest * 1e6:.2f}")
        check("release", earliest >= DELAY_MIN and latest <= DELAY_MAX,
              f"released {earliest * 1e6:.1f} to {latest * 1e6:.1f} us after the rising threshold")

    # Sense at 60 mA before EN falls
    first, fall, second = enable_edges(time, enable, vdd)
    error, sensed, load = sense_error(time, isense, iload, fall - 1e-6 - WINDOW, fall - 1e-6)
    print(f"ratio_err_pct = {error:.3f}")
    check("sense_loaded", abs(error) <= RATIO_LIMIT_PCT,
          f"ISENSE {sensed * 1e6:.2f} uA at {load * 1e3:.2f} mA before EN falls, {error:+.2f}%")

    # Switch off while loaded
    off_end = second - 1e-6
    off = measure.window(time, isense, fall + SETTLE_OFF, off_end)
    highest_off = float(np.abs(off).max())
    vout_fall = measure.value_at(time, vout, fall)
    vout_low = measure.value_at(time, vout, off_end)
    print(f"isense_off_ua = {highest_off * 1e6:.4f}")
    check("switch_off", highest_off < ISENSE_OFF and vout_low < vout_fall / 2,
          f"ISENSE at most {highest_off * 1e6:.3f} uA, VOUT from {vout_fall:.2f} to {vout_low:.2f} V while EN is low")

    # Sense at 60 mA after the second rise
    if time[-1] - WINDOW <= second:
        raise MeasureError("the record ends before a window after EN's second rise")
    error, sensed, load = sense_error(time, isense, iload, time[-1] - WINDOW, time[-1])
    print(f"ratio_again_err_pct = {error:.3f}")
    check("sense_again", abs(error) <= RATIO_LIMIT_PCT,
          f"ISENSE {sensed * 1e6:.2f} uA at {load * 1e3:.2f} mA after EN rises again, {error:+.2f}%")

    # Time the sense from EN's second rise
    # A sense that never enters the band prints no figure, so that a row on it fails as missing.
    try:
        enable_us = sense_enable_time(time, isense, iload, second) * 1e6
    except MeasureError as error:
        print(f"power_up: sense_enable: no figure ({error})", file=sys.stderr)
    else:
        print(f"sense_enable_us = {enable_us:.2f}")
        print(f"power_up: sense_enable: ISENSE within {ENABLE_BAND:.0%} of I_load/100 from {enable_us:.1f} us "
              "after EN's second rise", file=sys.stderr)

    print(f"errors = {len(misses)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
