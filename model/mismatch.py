"""Local mismatch from the kit's own coefficients"""

import pathlib
import re
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class KitError(ValueError):
    """The kit's mismatch library does not give a coefficient that the model needs."""


@dataclass
class Coefficients:
    """Mismatch coefficients of one kit, in SI units with areas in um2.

    MOS: sigma(Vth) = vth / sqrt(W L), sigma(mobility) = mobility / sqrt(W L), and width and
    length sigmas of width and length absolute per instance.
    rhigh (R3 CMC): sigma(rsh)/rsh = sheet / sqrt(W L), sigma(W) = width / sqrt(L),
    sigma(L) = length / sqrt(W), all with W and L in um.
    npn13G2: sigma(area)/area per instance.
    """

    nmos_vth: float
    nmos_mobility: float
    nmos_width: float
    nmos_length: float
    pmos_vth: float
    pmos_mobility: float
    pmos_width: float
    pmos_length: float
    rhigh_sheet: float
    rhigh_width: float
    rhigh_length: float
    npn_area: float


def _number(text, name, source):
    match = re.search(rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise KitError(f"{source} gives no {name}")
    return float(match.group(1))


def read(models):
    """Read the coefficients from the kit's ngspice model folder."""
    models = pathlib.Path(models)
    try:
        mos = (models / "sg13g2_moshv_mismatch.lib").read_text(encoding="latin-1")
        resistors = (models / "resistors_mod_mismatch.lib").read_text(encoding="latin-1")
        hbt = (models / "sg13g2_hbt_mod_mismatch.lib").read_text(encoding="latin-1")
    except OSError as error:
        raise KitError(f"cannot read the kit's mismatch library: {error}") from error

    # Take rhigh's block of the resistor library
    start = resistors.find(".subckt rhigh")
    end = resistors.find(".ends rhigh", start)
    if start < 0 or end < 0:
        raise KitError("the resistor mismatch library has no rhigh subcircuit")
    rhigh = resistors[start:end]

    # Take the area sigma of npn13G2, agauss(1, sigma, 1)
    start = hbt.find(".subckt npn13G2 ")
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", hbt[start:]) if start >= 0 else None
    if not match:
        raise KitError("the HBT mismatch library gives no area sigma for npn13G2")

    return Coefficients(
        nmos_vth=_number(mos, "sg13g2_hv_nmos_delvto_mm", "moshv"),
        nmos_mobility=_number(mos, "sg13g2_hv_nmos_factuo_mm", "moshv"),
        nmos_width=_number(mos, "sg13g2_hv_nmos_dw_mm", "moshv"),
        nmos_length=_number(mos, "sg13g2_hv_nmos_dl_mm", "moshv"),
        pmos_vth=_number(mos, "sg13g2_hv_pmos_delvto_mm", "moshv"),
        pmos_mobility=_number(mos, "sg13g2_hv_pmos_factuo_mm", "moshv"),
        pmos_width=_number(mos, "sg13g2_hv_pmos_dw_mm", "moshv"),
        pmos_length=_number(mos, "sg13g2_hv_pmos_dl_mm", "moshv"),
        rhigh_sheet=_number(rhigh, "smm_rsh", "rhigh") / 100,
        rhigh_width=_number(rhigh, "smm_w", "rhigh"),
        rhigh_length=_number(rhigh, "smm_l", "rhigh"),
        npn_area=float(match.group(1)))


def mos_sigmas(kit, kind, width, length, multiplier=1):
    """Return sigma(Vth) in V and sigma(beta)/beta of one MOS instance (width, length in m)."""
    if kind not in ("nmos", "pmos"):
        raise KitError(f"no MOS coefficients for {kind!r}")
    area = multiplier * width * length * 1e12
    vth = getattr(kit, f"{kind}_vth") / np.sqrt(area)
    beta = np.sqrt((getattr(kit, f"{kind}_mobility") / np.sqrt(area)) ** 2
                   + (getattr(kit, f"{kind}_width") / width) ** 2
                   + (getattr(kit, f"{kind}_length") / length) ** 2)
    return float(vth), float(beta)


def rhigh_sigma(kit, width, length):
    """Return sigma(R)/R of one rhigh instance (drawn width and length in m).

    The kit draws rhigh 0.04 um narrower than drawn, and R = rsh L / W.
    """
    width_um = width * 1e6 - 0.04
    length_um = length * 1e6
    sheet = kit.rhigh_sheet / np.sqrt(width_um * length_um)
    narrow = kit.rhigh_width / np.sqrt(length_um) / width_um
    short = kit.rhigh_length / np.sqrt(width_um) / length_um
    return float(np.sqrt(sheet ** 2 + narrow ** 2 + short ** 2))


def thermal_voltage(temp):
    """Return kT/q at temp in C."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


def gate_equivalent(vth, beta, gm_over_id):
    """Return the gate voltage that moves a MOS current as much as its Vth and beta draws.

    A beta error d moves the current by d, as a gate step of d / (gm/Id) does.
    """
    return vth + beta / gm_over_id


def draw_sums(rng, dies, count, sigma):
    """Return the sum of count independent draws of sigma for each die (a normal of sigma sqrt(count))."""
    return rng.standard_normal(dies) * sigma * np.sqrt(count)
