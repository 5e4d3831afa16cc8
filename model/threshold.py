"""Falling and rising threshold against code and temperature"""

from dataclasses import dataclass, field

import numpy as np

BITS = 6
FULL_SCALE = 2 ** BITS - 1
MIDSCALE = 2 ** (BITS - 1)


class FitError(ValueError):
    """Block results from which no parameter can be fitted."""


@dataclass
class Threshold:
    """Parameters of the threshold at one temperature, fitted from block runs.

    The falling threshold is

        V_fall(code, T) = (VBG(T) + V_os(T) - n(code) I_LSB(T) R_par(T)) / k_F

    where n(code) is the sum of the weights of the bits set in the DAC code, I_LSB the mean unit
    current over the full scale and R_par the resistance seen from the falling tap. The rising
    threshold has the same form at the rising tap, whose share of the DAC voltage is rise_share.
    """

    temp: float
    vbg: float
    offset: float
    offset_rise: float
    k_fall: float
    k_rise: float
    r_par: float
    bit_volts: np.ndarray = field(repr=False)
    rise_share: float = 1.0

    @property
    def lsb_current(self):
        """Mean unit current of the DAC over its full scale, I_LSB."""
        return float(np.sum(self.bit_volts)) / FULL_SCALE / self.r_par

    @property
    def weights(self):
        """Weight of each bit in units of I_LSB, n(2^k)."""
        return np.asarray(self.bit_volts) / (self.lsb_current * self.r_par)

    @property
    def lsb(self):
        """LSB of the falling threshold at VDD."""
        return self.lsb_current * self.r_par / self.k_fall


def code_bits(code):
    """Return the bits of one code or an array of codes, LSB first, as a (..., 6) array."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > FULL_SCALE)):
        raise ValueError(f"a DAC code lies between 0 and {FULL_SCALE}")
    return (code[..., None] >> np.arange(BITS)) & 1


def dac_volts(code, bit_volts):
    """Return n(code) I_LSB R_par, the DAC's voltage at the falling tap."""
    return code_bits(code) @ np.asarray(bit_volts, dtype=float)


def falling(parameters, code):
    """Return the falling threshold V_fall(code) at the parameters' temperature."""
    p = parameters
    return (p.vbg + p.offset - dac_volts(code, p.bit_volts)) / p.k_fall


def rising(parameters, code):
    """Return the rising threshold, the same equation at the rising tap."""
    p = parameters
    return (p.vbg + p.offset_rise - p.rise_share * dac_volts(code, p.bit_volts)) / p.k_rise


def hysteresis(parameters, code):
    """Return the rising minus the falling threshold."""
    return rising(parameters, code) - falling(parameters, code)


def fit(temp, supply, vbg, taps, bit_currents, trip):
    """Fit the threshold parameters at one temperature from the core's block run.

    supply and vbg are the forced VDD and reference of the run. taps holds the falling and
    rising tap voltages at code 0 and at full scale, bit_currents the current that each bit
    steers into the falling tap at full scale, and trip the (VDD, tap, VBG) at which the
    comparator trips on a DC sweep of VDD against the falling tap. The rising threshold is taken
    with the same comparator offset, since only the tap in front of the comparator changes.
    """
    fall_zero, fall_full, rise_zero, rise_full = (float(value) for value in taps)
    bit_currents = np.abs(np.asarray(bit_currents, dtype=float))
    if bit_currents.shape != (BITS,) or not np.all(np.isfinite(bit_currents)):
        raise FitError(f"the DAC needs {BITS} finite bit currents")
    if not np.all(np.isfinite([fall_zero, fall_full, rise_zero, rise_full, *trip])):
        raise FitError("a tap voltage or trip is not finite")
    if supply <= 0 or np.any(bit_currents <= 0):
        raise FitError("supply and bit currents must be positive")

    # Divider ratios at code 0
    k_fall = fall_zero / supply
    k_rise = rise_zero / supply
    if not 0 < k_rise < k_fall < 1:
        raise FitError(f"tap ratios {k_fall:.4f} and {k_rise:.4f} are not those of a divider")

    # Resistance at the falling tap and the voltage of each bit
    r_par = (fall_full - fall_zero) / np.sum(bit_currents)
    if r_par <= 0:
        raise FitError("the DAC does not raise the falling tap")
    bit_volts = bit_currents * r_par

    # Share of the DAC voltage at the rising tap, and the offset as tap minus reference
    rise_share = (rise_full - rise_zero) / (fall_full - fall_zero)
    offset = trip[1] - trip[2]
    return Threshold(temp=temp, vbg=vbg, offset=offset, offset_rise=offset, k_fall=k_fall, k_rise=k_rise,
                     r_par=r_par, bit_volts=bit_volts, rise_share=rise_share)


def quadratic(temps, values):
    """Return the coefficients (a, b, c) of a + b (T - 27) + c (T - 27)^2 through three points."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != (3,) or values.shape != (3,) or len(set(temps)) != 3:
        raise FitError("a quadratic in temperature needs three distinct temperatures")
    return tuple(np.linalg.solve(np.vander(temps - 27.0, 3, increasing=True), values))
