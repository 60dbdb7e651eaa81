# ------------------------------------------------------------------------------
# passive.py  resistor and capacitor fits and geometry
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from pegsize import passives


class SizingError(ValueError):
    pass


GRID_UM = 0.01
FIT_LENGTHS_UM = (2.0, 8.0)
FIT_WIDTHS_UM = (12.0, 20.0)
SPREAD_GEOMETRY = (4.0, 16.0)
PLACEMENT_ROUNDS = 3


def kit_value(value, kit_name):
    """A request entry that is either one value or a table of values by kit."""
    if isinstance(value, dict):
        if kit_name not in value:
            raise SizingError(f"the design request gives no value for {kit_name} in {value}")
        return value[kit_name]
    return value


def even_fingers(value):
    """The even finger count nearest `value`, at least two, so that a device of a
    matched group splits evenly over the two rows of its common-centroid layout."""
    return max(2, 2 * round(value / 2))


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


# ------------------------------------------------------------------------------
# Kit fits
# ------------------------------------------------------------------------------
def fits(kit, width, build=Path("build"), project=Path("."), widths=()):
    """Per corner: R = a + b l, parasitic = p + q l and sqrt(C) = s (w + d), from ngspice.

    The keys r_a, r_b, p_a and p_b belong to `width`; every width of `widths`
    gets its own under "resistors"."""
    every = [width] + [value for value in widths if value != width]
    resistors = [(each, length) for each in every for length in FIT_LENGTHS_UM]
    capacitors = [(side, side) for side in FIT_WIDTHS_UM]
    table = passives.read(kit, resistors, capacitors, build, project=project)
    (l0, l1), (w0, w1) = FIT_LENGTHS_UM, FIT_WIDTHS_UM
    found = {}
    for corner, values in table.items():
        root0, root1 = math.sqrt(values["c"][0]), math.sqrt(values["c"][1])
        slope = (root1 - root0) / (w1 - w0)
        per_width = {}
        for index, each in enumerate(every):
            r0, r1 = values["r"][2 * index:2 * index + 2]
            p0, p1 = values["rpar"][2 * index:2 * index + 2]
            per_width[each] = {"r_a": r0 - (r1 - r0) / (l1 - l0) * l0, "r_b": (r1 - r0) / (l1 - l0),
                               "p_a": p0 - (p1 - p0) / (l1 - l0) * l0, "p_b": (p1 - p0) / (l1 - l0)}
        found[corner] = dict(per_width[width], c_s=slope, c_d=root0 / slope - w0, resistors=per_width)
    return found


def resistance(fit, length, units):
    return (fit["r_a"] + fit["r_b"] * length) / units


def capacitance(fit, side):
    return (fit["c_s"] * (side + fit["c_d"])) ** 2


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
def realise_resistor(target, fit, request):
    for units in request["resistor_units"]:
        length = snap((target * units - fit["r_a"]) / fit["r_b"])
        if length >= request["resistor_min_l_um"]:
            return length, units
    raise SizingError(f"no resistor of {request['resistor_width_um']} um reaches "
                      f"{target:.1f} ohm with l of {request['resistor_min_l_um']} um or more")


def realise_capacitor(target, fit):
    side = snap(math.sqrt(target) / fit["c_s"] - fit["c_d"])
    if side <= 0:
        raise SizingError(f"capacitor of {target:.3g} F is below the MIM's fringe")
    return side


def corner_values(fits_by_corner, geometry):
    """Each corner's resistances, parasitics and capacitance for one geometry."""
    values = {}
    for corner, fit in fits_by_corner.items():
        values[corner] = {
            "r": [resistance(fit, length, units) for length, units in geometry["r"]],
            "rpar": [units * (fit["p_a"] + fit["p_b"] * length) for length, units in geometry["r"]],
            "c": ([capacitance(fit, side) for side in geometry["c"]] if np.ndim(geometry["c"])
                  else capacitance(fit, geometry["c"]))}
    return values


def corner_scales(values):
    typical = values["tt"]
    return {corner: (np.asarray(value["r"]) / np.asarray(typical["r"]),
                     np.asarray(value["c"]) / np.asarray(typical["c"]))
            for corner, value in values.items()}


# ------------------------------------------------------------------------------
# Single resistors and capacitors of the core
# ------------------------------------------------------------------------------
class Resistor:
    """One resistor of `units` parallel strips of `width` um, each `length` um long."""

    def __init__(self, fits_by_corner, width, target, min_length, units=(1, 2, 3, 4, 6, 8)):
        self.width = width
        self.fits = {corner: fit["resistors"][width] for corner, fit in fits_by_corner.items()}
        self.target = target
        request = {"resistor_units": units, "resistor_min_l_um": min_length, "resistor_width_um": width}
        self.length, self.units = realise_resistor(target, self.fits["tt"], request)

    def at(self, corner):
        return resistance(self.fits[corner], self.length, self.units)

    def parasitic(self, corner):
        """Whole substrate capacitance of the strips, split between the two ends."""
        fit = self.fits[corner]
        return self.units * (fit["p_a"] + fit["p_b"] * self.length)


class Capacitor:
    """One square MIM capacitor of side `side` um."""

    def __init__(self, fits_by_corner, target):
        self.fits = fits_by_corner
        self.target = target
        self.side = realise_capacitor(target, fits_by_corner["tt"])

    def at(self, corner):
        return capacitance(self.fits[corner], self.side)
