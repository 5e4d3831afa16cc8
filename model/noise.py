"""Threshold noise from .noise runs"""

import numpy as np


class NoiseError(ValueError):
    """Noise spectra that cannot be integrated."""


def integrate(frequency, density):
    """Return the rms of a density in units per root hertz over its frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise NoiseError("a spectrum needs two or more points on its frequency grid")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a spectrum needs rising frequencies and finite, non-negative densities")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def threshold_rms(frequency, core_input, core_output, reference, k_fall):
    """Return the rms noise of the falling threshold, referred to VDD.

    core_input and core_output are the core's input-referred (to VDD) and output noise densities
    at the comparator's first stage, biased at its trip point; their ratio is the comparator's
    response, which sets the bandwidth. reference is VBG's noise density, which enters the
    comparator opposite the tap and so reaches VDD divided by k_F:

        sigma^2 = integral of (v_core^2 + (v_bg / k_F)^2) |H(f) / H(f_0)|^2 df
    """
    frequency = np.asarray(frequency, dtype=float)
    core_input = np.asarray(core_input, dtype=float)
    core_output = np.asarray(core_output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (core_input.shape == core_output.shape == reference.shape == frequency.shape):
        raise NoiseError("the spectra lie on different frequency grids")
    if np.any(core_input <= 0) or k_fall <= 0:
        raise NoiseError("the core's input noise must be positive")

    # Shape by the comparator's response, relative to the lowest frequency
    gain = core_output / core_input
    shape = gain / gain[0]
    total = np.sqrt(core_input ** 2 + (reference / k_fall) ** 2) * shape
    return integrate(frequency, total)


def bandwidth(frequency, core_input, core_output):
    """Return the frequency at which the comparator's response falls 3 dB below its lowest-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(core_output, dtype=float) / np.asarray(core_input, dtype=float)
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise NoiseError("the comparator's response does not fall within the analysis range")
    return float(frequency[below[0]])
