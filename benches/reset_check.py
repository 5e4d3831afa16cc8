#!/usr/bin/env python3
"""Reset level and release delay"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# Phase times of the deck's supply, in seconds
SLOW_RAMP = 100e-6
POWER_DOWN = 270e-6
RAMP_START = 400e-6
VALID_FROM = 1.2


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "reset.txt", ["time", "v(vdd)", "v(reset_n)", "v(bor)"])
    time, vdd, reset_n, bor = wave["time"], wave["v(vdd)"], wave["v(reset_n)"], wave["v(bor)"]

    # Find the rising threshold on the slow ramp
    vth_rise = measure.threshold_from_ramp(time, vdd, bor, 1.45, "fall", SLOW_RAMP)
    if measure.first_crossing(time, bor, 1.45, "fall", SLOW_RAMP) > POWER_DOWN:
        raise MeasureError("BOR did not fall on the slow ramp")
    print(f"reset: rising threshold {vth_rise:.4f} V on the slow ramp", file=sys.stderr)
    print(f"vth_rise_v = {vth_rise:.4f}")

    # Time the release on the fast ramp
    crossed = measure.first_crossing(time, vdd, vth_rise, "rise", RAMP_START)
    vhigh = vdd[-1]
    released = measure.first_crossing(time, reset_n, vhigh / 2, "rise", RAMP_START)
    delay = released - crossed
    print(f"reset: VDD crossed it at {crossed * 1e6:.1f} us, RESET_N released at {released * 1e6:.1f} us",
          file=sys.stderr)
    print(f"delay_us = {delay * 1e6:.2f}")

    # Take the highest RESET_N from VDD of 1.2 V until release
    valid = measure.first_crossing(time, vdd, VALID_FROM, "rise", RAMP_START)
    levels = measure.window(time, reset_n, valid, released - 2e-6)
    print(f"vol_v = {levels.max():.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
