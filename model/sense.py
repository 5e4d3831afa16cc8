"""Sense error against load"""

from dataclasses import dataclass

import numpy as np

from . import mismatch

RATIO = 100


@dataclass
class SensePoint:
    """The sense loop at one load: the pin current, the switch drop and the pin current's sigma."""

    load: float
    isense: float
    drop: float
    isense_sigma: float = 0.0

    @property
    def error_pct(self):
        """Systematic error of ISENSE against I_load/100, in percent."""
        return error_pct(self.isense, self.load)

    @property
    def three_sigma_pct(self):
        """Three sigma of the error over mismatch, in percent."""
        return 300.0 * self.isense_sigma * RATIO / self.load

    @property
    def on_resistance(self):
        """Switch resistance from VDD to VOUT."""
        return self.drop / self.load


def error_pct(isense, load):
    """Return the error of ISENSE against I_load/100, in percent."""
    if load <= 0:
        raise ValueError("the load must be positive")
    return 100.0 * (isense * RATIO / load - 1)


def isense_sigma(kit, groups):
    """Return the sigma of ISENSE from mismatch: the root sum of squares over every device.

    groups holds (kind, count, width, length, slope, gm_over_id): slope is the change of ISENSE per
    volt on one device's gate, so each MOS adds count slope^2 (sigma_Vth^2 + (sigma_beta / (gm/Id))^2).
    """
    variance = 0.0
    for kind, count, width, length, slope, gm_over_id in groups:
        vth, beta = mismatch.mos_sigmas(kit, kind, width, length)
        variance += count * slope ** 2 * (vth ** 2 + (beta / gm_over_id) ** 2)
    return float(np.sqrt(variance))


def detector_threshold(loads, isense, drops, share=0.5):
    """Return the switch drop and the lowest load of a sweep at which ISENSE reaches share of I_load/100."""
    loads = np.asarray(loads, dtype=float)
    isense = np.asarray(isense, dtype=float)
    drops = np.asarray(drops, dtype=float)
    order = np.argsort(loads)
    loads, isense, drops = loads[order], isense[order], drops[order]
    released = np.nonzero((loads > 0) & (isense * RATIO >= share * loads))[0]
    if released.size == 0 or released[0] == 0:
        raise ValueError("the sweep does not hold a load at which ISENSE turns on")
    return float(drops[released[0]]), float(loads[released[0]])


def curve(points, loads, detector_load):
    """Return the systematic error and its three sigma at each load, in percent, with ISENSE at zero below the
    drop detector's release.

    Between the fitted loads the systematic error is interpolated in load and held beyond them. The three
    sigma follows a + b / I_load: b is the amplifier offset's share, which grows as the drop shrinks, and a the
    share of the switch and replica, which does not; both come from the two outermost fitted loads.
    """
    fitted = sorted(points, key=lambda point: point.load)
    if len(fitted) < 2:
        raise ValueError("the sense curve needs two fitted loads")
    low, high = fitted[0], fitted[-1]
    slope = (low.three_sigma_pct - high.three_sigma_pct) / (1 / low.load - 1 / high.load)
    floor = high.three_sigma_pct - slope / high.load
    loads = np.asarray(loads, dtype=float)
    error = np.interp(loads, [point.load for point in fitted], [point.error_pct for point in fitted])
    spread = floor + slope / loads
    held = loads < detector_load
    return np.where(held, -100.0, error), np.where(held, 0.0, spread)
