"""Trim search as the trim logic runs it"""

import numpy as np

from .threshold import BITS, FULL_SCALE

TARGET = 2.90
TESTER_LSB = 7.5e-3
FORCED_SUPPLY = TARGET - TESTER_LSB / 2
SAMPLES = 3


def search(threshold_at, dies, rng, noise_rms, supply=FORCED_SUPPLY, samples=SAMPLES):
    """Return the DAC code that the search finds on each die.

    threshold_at(codes) gives each die's falling threshold at its trial code. From the MSB, each
    bit is set, BELOW is sampled samples times with the threshold noise added, and the bit is
    kept when the majority says VDD is still below the threshold (more DAC current lowers it).
    """
    codes = np.zeros(dies, dtype=int)
    for bit in reversed(range(BITS)):
        trial = codes | (1 << bit)
        threshold = np.asarray(threshold_at(trial), dtype=float)
        if threshold.shape != (dies,):
            raise ValueError("the threshold function must give one value per die")

        # Vote on noisy comparisons
        noise = rng.standard_normal((samples, dies)) * noise_rms
        below = np.sum(supply < threshold + noise, axis=0)
        codes = np.where(2 * below > samples, trial, codes)
    return codes


def spare(codes, threshold_at, supply=FORCED_SUPPLY):
    """Return the codes left between each die's code and the nearer end of the range.

    A die is beyond the range, with none left (-1), when its threshold at full scale still lies
    more than one step above the forced supply, or at code 0 already at or below it.
    """
    codes = np.asarray(codes, dtype=int)
    dies = codes.size
    top = np.asarray(threshold_at(np.full(dies, FULL_SCALE)), dtype=float)
    below_top = np.asarray(threshold_at(np.full(dies, FULL_SCALE - 1)), dtype=float)
    bottom = np.asarray(threshold_at(np.zeros(dies, dtype=int)), dtype=float)
    left = np.minimum(codes, FULL_SCALE - codes)
    beyond = (top - supply > below_top - top) | (bottom <= supply)
    return np.where(beyond, -1, left)
