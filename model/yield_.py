"""Dies drawn over mismatch, trimmed, and their yield"""

from dataclasses import dataclass, field

import numpy as np

from . import mismatch, threshold, trim

DIES = 10000
SEED = 20261219
WINDOW = 0.02

# Outputs that mismatch moves: VBG, the comparator offset, the DAC scale (the reference current,
# its mirror and the diode units), each bit's unit currents, and the divider's top and bottom
# sections, all relative but VBG and the offset.
OUTPUTS = ["vbg", "offset", "scale", "top", "bottom"] + [f"bit{bit}" for bit in range(threshold.BITS)]


@dataclass
class Contribution:
    """One group of identical devices and what their mismatch moves.

    Each device's draw becomes an equivalent voltage at each temperature: a MOS its Vth draw plus
    its beta draw over gm/Id, an npn13G2 kT/q times its area draw, an rhigh its resistance draw
    times volts (the voltage across it, or 1 for a relative output). slopes gives, per output and
    temperature, the change of that output per volt of equivalent on one device.
    """

    name: str
    kind: str
    count: int
    width: float
    length: float
    slopes: dict
    gm_over_id: dict = field(default_factory=dict)
    volts: dict = field(default_factory=dict)

    def sigmas(self, kit):
        """Return the sigmas of this group's draws for one device."""
        if self.kind in ("nmos", "pmos"):
            return mismatch.mos_sigmas(kit, self.kind, self.width, self.length)
        if self.kind == "npn":
            return (kit.npn_area,)
        if self.kind == "rhigh":
            return (mismatch.rhigh_sigma(kit, self.width, self.length),)
        raise mismatch.KitError(f"no mismatch for devices of kind {self.kind!r}")

    def equivalent(self, draws, temp):
        """Return each die's equivalent voltage at temp from the group's summed draws."""
        if self.kind in ("nmos", "pmos"):
            return mismatch.gate_equivalent(draws[0], draws[1], self.gm_over_id[temp])
        if self.kind == "npn":
            return mismatch.thermal_voltage(temp) * draws[0]
        return self.volts.get(temp, 1.0) * draws[0]


class Population:
    """Dies of one corner: the nominal parameters at each temperature and the mismatch drawn on them."""

    def __init__(self, parameters, contributions, kit, dies=DIES, seed=SEED):
        self.parameters = {p.temp: p for p in parameters}
        self.dies = dies
        self.rng = np.random.default_rng(seed)
        for contribution in contributions:
            unknown = set(contribution.slopes) - set(OUTPUTS)
            if unknown:
                raise ValueError(f"{contribution.name} moves unknown outputs {sorted(unknown)}")

        # Draw every device once, shared by all temperatures
        self.shifts = {temp: {name: np.zeros(dies) for name in OUTPUTS} for temp in self.parameters}
        for contribution in contributions:
            draws = [mismatch.draw_sums(self.rng, dies, contribution.count, sigma)
                     for sigma in contribution.sigmas(kit)]
            for temp in self.parameters:
                equivalent = contribution.equivalent(draws, temp)
                for output, slope in contribution.slopes.items():
                    self.shifts[temp][output] += slope[temp] * equivalent

    def falling(self, codes, temp):
        """Return each die's falling threshold at its code and temp."""
        p = self.parameters[temp]
        shift = self.shifts[temp]
        k = p.k_fall
        bottom = k * (1 + shift["bottom"])
        top = (1 - k) * (1 + shift["top"])

        # Divider ratio and resistance at the tap, relative to nominal
        k_die = bottom / (bottom + top)
        r_ratio = (1 + shift["top"]) * (1 + shift["bottom"]) / (bottom + top)

        # DAC voltage of each bit
        bits = np.stack([1 + shift[f"bit{bit}"] for bit in range(threshold.BITS)], axis=-1)
        bit_volts = p.bit_volts * bits * ((1 + shift["scale"]) * r_ratio)[:, None]
        dac = np.sum(threshold.code_bits(codes) * bit_volts, axis=-1)
        return (p.vbg + shift["vbg"] + p.offset + shift["offset"] - dac) / k_die

    def trim(self, noise_rms, temp=27):
        """Return each die's code from the search at temp, and the codes left at the nearer end."""
        codes = trim.search(lambda trial: self.falling(trial, temp), self.dies, self.rng, noise_rms)
        left = trim.spare(codes, lambda trial: self.falling(trial, temp))
        return codes, left

    def trimmed(self, codes):
        """Return each die's falling threshold at its code at every temperature, a (dies, temps) array."""
        return np.stack([self.falling(codes, temp) for temp in sorted(self.parameters)], axis=-1)


def yield_pct(thresholds, target=trim.TARGET, window=WINDOW):
    """Return the share of dies whose every threshold lies within window of target, in percent."""
    thresholds = np.atleast_2d(np.asarray(thresholds, dtype=float))
    inside = np.all(np.abs(thresholds - target) <= window * target, axis=-1)
    return 100.0 * float(np.mean(inside))


def spread_pct(values, target=trim.TARGET):
    """Return the mean and three sigma of values as errors against target, in percent."""
    error = 100.0 * (np.asarray(values, dtype=float) / target - 1)
    return float(np.mean(error)), float(3 * np.std(error))
