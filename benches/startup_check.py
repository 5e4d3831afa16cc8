#!/usr/bin/env python3
"""Bandgap settling after the supply ramp"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# Designed reference and the window that a started core must reach
VBG_DESIGN = 1.20
VBG_WINDOW = 0.05
HOLD = 200e-6
BAND = 0.01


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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
