#!/usr/bin/env python3
"""Bandgap loop phase margin"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402


def margins(frequency, gain_db, phase_deg):
    """Return (pm_deg, crossover_hz, peak_db) of a return ratio, negative feedback at 0 deg.

    The phase margin is the smallest distance from +-180 deg over every unity-gain crossing.
    A loop whose gain never reaches unity has no crossing; it gets 180 deg and a crossover of 0.
    A positive feedback of unity or more at DC gets 0 deg.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if frequency.size < 2 or gain_db.shape != frequency.shape or phase_deg.shape != frequency.shape:
        raise MeasureError("the loop record needs matching frequency, gain and phase columns")
    if not (np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase_deg))) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop record holds a value that is not finite or out of order")

    # A positive DC loop gain of one or more is no margin at all
    dc_phase = (phase_deg[0] + 180.0) % 360.0 - 180.0
    if gain_db[0] >= 0 and abs(dc_phase) > 90:
        return 0.0, float(frequency[0]), float(gain_db.max())

    # Find every crossing of 0 dB and interpolate its phase
    above = gain_db >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        return 180.0, 0.0, float(gain_db.max())
    margin, where = 180.0, 0.0
    for i in index:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        log_f = np.log10(frequency[i]) + share * (np.log10(frequency[i + 1]) - np.log10(frequency[i]))
        phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
        wrapped = (phase + 180.0) % 360.0 - 180.0
        if 180.0 - abs(wrapped) < margin:
            margin, where = 180.0 - abs(wrapped), 10 ** log_f
    return float(margin), float(where), float(gain_db.max())


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "loop.txt", ["frequency", "loop_db", "loop_deg"])
    pm, crossover, peak = margins(wave["frequency"], wave["loop_db"], wave["loop_deg"])
    if crossover == 0:
        print(f"bandgap_loop: the loop gain peaks at {peak:.2f} dB and never reaches unity", file=sys.stderr)
    else:
        print(f"bandgap_loop: unity gain at {crossover:.4g} Hz, phase margin {pm:.1f} deg", file=sys.stderr)
    print(f"pm_deg = {pm:.3f}")
    print(f"crossover_hz = {crossover:.6g}")
    print(f"loop_peak_db = {peak:.3f}")
    print(f"dc_loop_db = {wave['loop_db'][0]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"bandgap_loop: {error}", file=sys.stderr)
        sys.exit(1)
