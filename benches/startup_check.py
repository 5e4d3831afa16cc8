#!/usr/bin/env python3
"""Bandgap settling after the supply ramp"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# Designed reference and the window that a started core must reach
VBG_DESIGN = 1.20
VBG_WINDOW = 0.05
HOLD = 200e-6
BAND = 0.01

# READY is judged from the last time that VDD rose through this level, or through the bottom of
# a shallower dip plus the margin below
READY_FROM_VDD = 1.2
READY_DIP_MARGIN = 0.1


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "startup.txt", ["time", "v(vdd)", "v(vbg)", "v(ready)"])
    time, vdd, vbg, ready = wave["time"], wave["v(vdd)"], wave["v(vbg)"], wave["v(ready)"]
    ramp_end = time[-1] - HOLD

    # Refuse a core that settled in a wrong state or never reported READY
    final = measure.average(time, vbg, time[-1] - 20e-6, time[-1])
    print(f"startup: VBG settles at {final:.4f} V, READY at {ready[-1]:.3f} V", file=sys.stderr)
    print(f"vbg_v = {final:.5f}")
    if abs(final / VBG_DESIGN - 1) > VBG_WINDOW:
        raise MeasureError(f"VBG of {final:.4f} V lies outside {VBG_DESIGN} V +-{VBG_WINDOW:.0%}: the core did not start")
    if ready[-1] < 0.8 * vdd[-1]:
        raise MeasureError("READY is not high at the end of the run")

    # Count from the end of the ramp until VBG stays within 1% of its final value
    settle = measure.settle_time(time, vbg, final, BAND, ramp_end)
    print(f"startup: settled {settle * 1e6:.2f} us after the ramp ended at {ramp_end * 1e6:.2f} us", file=sys.stderr)
    print(f"settle_us = {settle * 1e6:.3f}")

    # Take the largest VBG error while READY is high on the last rise
    error = ready_error_pct(time, vdd, vbg, ready, final)
    print(f"startup: largest VBG error while READY is high {error:.3f}%", file=sys.stderr)
    print(f"ready_err_pct = {error:.4f}")
    return 0


def ready_error_pct(time, vdd, vbg, ready, final):
    """Return the largest |VBG / final - 1| in percent while READY is high, after VDD last rose through 1.2 V
    or out of a shallower dip."""
    level = READY_FROM_VDD
    bottom = vdd[np.argmax(vdd > 0.9 * vdd[-1]):].min()
    if bottom < 0.9 * vdd[-1]:
        level = max(READY_FROM_VDD, bottom + READY_DIP_MARGIN)
    low = np.nonzero(vdd < level)[0]
    if low.size == 0:
        raise MeasureError(f"VDD never lies below {level:.2f} V, so the last rise is unknown")
    after = np.arange(time.size) > low[-1]
    high = after & (ready > 0.5 * vdd)
    if not np.any(high):
        raise MeasureError("READY is never high after the last rise")
    return float(np.max(np.abs(vbg[high] / final - 1)) * 100)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
