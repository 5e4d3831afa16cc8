#!/usr/bin/env python3
"""Bandgap response to a supply step"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# Step edges of the deck and the bands that judge them
EDGES = (150e-6, 250e-6)
SPAN = 99e-6
SETTLE_BAND = 1e-3
RING_BAND = 0.2e-3


def step_response(time, vbg, start, span):
    """Return (peak_mv, settle_us, reversals) of VBG after an edge at start.

    The final value is the mean of the last tenth of the span. Reversals count the sign changes of
    the deviation outside a 0.2 mV band, so an overdamped edge gives 0 and a ringing one gives more.
    """
    time = np.asarray(time, dtype=float)
    vbg = np.asarray(vbg, dtype=float)
    if time.size < 3 or vbg.shape != time.shape or not np.all(np.isfinite(vbg)):
        raise MeasureError("the step record needs matching, finite time and VBG columns")
    inside = (time >= start) & (time <= start + span)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples after the edge at {start:g} s")
    t, v = time[inside], vbg[inside]
    final = float(np.mean(v[t >= start + 0.9 * span]))
    deviation = v - final

    # Take the peak, the last exit from the settling band and the reversals
    peak = float(np.max(np.abs(deviation)))
    outside = np.nonzero(np.abs(deviation) > SETTLE_BAND)[0]
    settle = 0.0 if outside.size == 0 else float(t[min(outside[-1] + 1, t.size - 1)] - start)
    signs = np.sign(deviation[np.abs(deviation) > RING_BAND])
    reversals = int(np.count_nonzero(signs[1:] != signs[:-1])) if signs.size > 1 else 0
    return peak * 1e3, settle * 1e6, reversals


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "step.txt", ["time", "v(vdd)", "v(vbg)"])
    results = [step_response(wave["time"], wave["v(vbg)"], edge, SPAN) for edge in EDGES]
    for edge, (peak, settle, reversals) in zip(EDGES, results):
        print(f"bandgap_step: edge at {edge * 1e6:.0f} us: peak {peak:.2f} mV, settled in {settle:.2f} us, "
              f"{reversals} reversals", file=sys.stderr)
    print(f"step_peak_mv = {max(r[0] for r in results):.4f}")
    print(f"step_settle_us = {max(r[1] for r in results):.3f}")
    print(f"step_reversals = {max(r[2] for r in results)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"bandgap_step: {error}", file=sys.stderr)
        sys.exit(1)
