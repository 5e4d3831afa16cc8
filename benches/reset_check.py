#!/usr/bin/env python3
"""Reset level and release delay"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# RESET_N is specified low from this VDD on
VALID_FROM = 1.2
# BOR and RESET_N edges are read at this level
LOGIC_LEVEL = 1.45
# The dip starts once VDD falls this far below its level after the first ramp
DIP_DEPTH = 0.1
# The slow rise starts once VDD is this far above the bottom of the dip
RISE_MARGIN = 0.05
# The rising threshold must lie inside the deck's slow window
WINDOW = (2.84, 3.08)
# Range of the rising threshold with the fuses unburnt: the falling threshold at code 0 lies within
# 3% of 2.90 V and the hysteresis is 40 to 100 mV
RISING_RANGE = (0.97 * 2.90 + 0.040, 1.03 * 2.90 + 0.100)
# A power-up-alone record times the delay from the middle of that range, within this much of
# the crossing of any threshold inside it
CROSSING_BOUND = 1e-6


def measure_reset(time, vdd, reset_n, bor):
    """Return the rising threshold, release delay and RESET_N level of one record.

    The record holds a 0 to VDD ramp, the release, a dip below the falling threshold and a
    slow rise through the rising threshold, which is read there with the DAC reference settled.
    The delay runs from the first ramp's crossing of that threshold to the release.
    """
    time, (vdd, reset_n, bor) = measure._check(time, vdd, reset_n, bor)

    # Time the release on the first ramp
    released = measure.first_crossing(time, reset_n, LOGIC_LEVEL, "rise")
    vhigh = float(vdd.max())

    # Find the dip after the release and the start of the slow rise from its bottom
    dip = measure.first_crossing(time, vdd, vhigh - DIP_DEPTH, "fall", released)
    lowest = float(vdd[time >= dip].min())
    rising = measure.first_crossing(time, vdd, lowest + RISE_MARGIN, "rise", dip)
    if measure.value_at(time, reset_n, rising) > LOGIC_LEVEL:
        raise MeasureError("RESET_N did not assert in the dip")
    if measure.value_at(time, bor, rising) < LOGIC_LEVEL:
        raise MeasureError("BOR was not high at the bottom of the dip")

    # Read the rising threshold on the slow rise
    crossed_slow = measure.first_crossing(time, bor, LOGIC_LEVEL, "fall", rising)
    vth_rise = measure.value_at(time, vdd, crossed_slow)
    if not WINDOW[0] < vth_rise < WINDOW[1]:
        raise MeasureError(f"BOR fell at {vth_rise:.3f} V, outside the slow window")

    # Time the first ramp's crossing of that threshold
    crossed = measure.first_crossing(time, vdd, vth_rise, "rise")
    if crossed > released:
        raise MeasureError("RESET_N was released before VDD reached the rising threshold")

    # Take the highest RESET_N from VDD of 1.2 V until release
    valid = measure.first_crossing(time, vdd, VALID_FROM, "rise")
    level = measure.window(time, reset_n, valid, released - 2e-6).max()
    return {"vth_rise_v": vth_rise, "crossed_s": crossed, "released_s": released,
            "delay_us": (released - crossed) * 1e6, "vol_v": float(level)}


def measure_power_up(time, vdd, reset_n):
    """Return the release delay and RESET_N level of a record that holds the power-up alone.

    The delay is timed from VDD crossing the middle of the rising threshold's range, which lies
    within CROSSING_BOUND of the crossing of any threshold inside that range on a fast ramp.
    """
    time, (vdd, reset_n) = measure._check(time, vdd, reset_n)
    released = measure.first_crossing(time, reset_n, LOGIC_LEVEL, "rise")

    # Bound the crossing of the whole rising range
    low = measure.first_crossing(time, vdd, RISING_RANGE[0], "rise")
    high = measure.first_crossing(time, vdd, RISING_RANGE[1], "rise")
    if high - low > 2 * CROSSING_BOUND:
        raise MeasureError(f"the ramp crosses the rising range in {(high - low) * 1e6:.1f} us, "
                           "too slow to time the delay without the slow rise")
    crossed = measure.first_crossing(time, vdd, sum(RISING_RANGE) / 2, "rise")
    if released < high:
        raise MeasureError("RESET_N was released before VDD crossed the rising range")

    # Take the highest RESET_N from VDD of 1.2 V until release
    valid = measure.first_crossing(time, vdd, VALID_FROM, "rise")
    level = measure.window(time, reset_n, valid, released - 2e-6).max()
    return {"crossed_s": crossed, "released_s": released, "delay_us": (released - crossed) * 1e6,
            "vol_v": float(level), "bound_us": (high - low) / 2 * 1e6}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "reset.txt", ["time", "v(vdd)", "v(reset_n)", "v(bor)"])
    phases = int(float(os.environ.get("SIGNOFF_PHASES", "2")))

    # Measure the power-up alone
    if phases == 1:
        result = measure_power_up(wave["time"], wave["v(vdd)"], wave["v(reset_n)"])
        print(f"reset: power-up alone, VDD crossed the middle of the rising range at "
              f"{result['crossed_s'] * 1e6:.2f} us (+-{result['bound_us']:.2f} us for any threshold in it), "
              f"RESET_N released at {result['released_s'] * 1e6:.1f} us", file=sys.stderr)
        print(f"delay_us = {result['delay_us']:.2f}")
        print(f"vol_v = {result['vol_v']:.5f}")
        return 0

    # Measure the power-up, the dip and the slow rise
    result = measure_reset(wave["time"], wave["v(vdd)"], wave["v(reset_n)"], wave["v(bor)"])
    print(f"reset: rising threshold {result['vth_rise_v']:.4f} V on the slow rise", file=sys.stderr)
    print(f"reset: VDD crossed it at {result['crossed_s'] * 1e6:.1f} us, "
          f"RESET_N released at {result['released_s'] * 1e6:.1f} us", file=sys.stderr)
    print(f"vth_rise_v = {result['vth_rise_v']:.4f}")
    print(f"delay_us = {result['delay_us']:.2f}")
    print(f"vol_v = {result['vol_v']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
