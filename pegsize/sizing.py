# ------------------------------------------------------------------------------
# sizing.py  device sizes from the design request
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np

from pegsize import equations, netlist, params, passives, ppf
from pegsize.measure import quad
from pegsize.kits import corners as kit_corners


class SizingError(ValueError):
    pass


GRID_UM = 0.01
FIT_LENGTHS_UM = (2.0, 8.0)
FIT_WIDTHS_UM = (12.0, 20.0)
SPREAD_GEOMETRY = (4.0, 16.0)
PLACEMENT_ROUNDS = 3


def _snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


# ------------------------------------------------------------------------------
# Kit fits
# ------------------------------------------------------------------------------
def _fits(kit, width, build, project):
    """Per corner: R = a + b l, parasitic = p + q l and sqrt(C) = s (w + d), from ngspice."""
    resistors = [(width, length) for length in FIT_LENGTHS_UM]
    capacitors = [(side, side) for side in FIT_WIDTHS_UM]
    table = passives.read(kit, resistors, capacitors, build, project=project)
    (l0, l1), (w0, w1) = FIT_LENGTHS_UM, FIT_WIDTHS_UM
    fits = {}
    for corner, values in table.items():
        r0, r1 = values["r"]
        p0, p1 = values["rpar"]
        root0, root1 = math.sqrt(values["c"][0]), math.sqrt(values["c"][1])
        slope = (root1 - root0) / (w1 - w0)
        fits[corner] = {"r_a": r0 - (r1 - r0) / (l1 - l0) * l0, "r_b": (r1 - r0) / (l1 - l0),
                        "p_a": p0 - (p1 - p0) / (l1 - l0) * l0, "p_b": (p1 - p0) / (l1 - l0),
                        "c_s": slope, "c_d": root0 / slope - w0}
    return fits


def _resistance(fit, length, units):
    return (fit["r_a"] + fit["r_b"] * length) / units


def _capacitance(fit, side):
    return (fit["c_s"] * (side + fit["c_d"])) ** 2


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
def _realise_resistor(target, fit, request):
    for units in request["resistor_units"]:
        length = _snap((target * units - fit["r_a"]) / fit["r_b"])
        if length >= request["resistor_min_l_um"]:
            return length, units
    raise SizingError(f"no res_high_po of {request['resistor_width_um']} um reaches "
                      f"{target:.1f} ohm with l of {request['resistor_min_l_um']} um or more")


def _realise_capacitor(target, fit):
    side = _snap(math.sqrt(target) / fit["c_s"] - fit["c_d"])
    if side <= 0:
        raise SizingError(f"capacitor of {target:.3g} F is below the MIM's fringe")
    return side


def _corner_values(fits, geometry):
    """Each corner's resistances, parasitics and capacitance for one geometry."""
    values = {}
    for corner, fit in fits.items():
        values[corner] = {
            "r": [_resistance(fit, length, units) for length, units in geometry["r"]],
            "rpar": [units * (fit["p_a"] + fit["p_b"] * length) for length, units in geometry["r"]],
            "c": _capacitance(fit, geometry["c"])}
    return values


def _corner_scales(values):
    typical = values["tt"]
    return {corner: (np.asarray(value["r"]) / np.asarray(typical["r"]), value["c"] / typical["c"])
            for corner, value in values.items()}


# ------------------------------------------------------------------------------
# ppf3
# ------------------------------------------------------------------------------
def size_ppf3(kit, request, build=Path("build"), project=Path(".")):
    band = request["band"]
    f_min, f_max = band["f_min_ghz"] * 1e9, band["f_max_ghz"] * 1e9
    wanted = request["ppf3"]
    width = wanted["resistor_width_um"]
    if round(width, 2) not in netlist.RESISTOR:
        raise SizingError(f"resistor width {width} um is no fixed res_high_po width")
    if "tt" not in [corner["name"] for corner in kit_corners(kit, project)]:
        raise SizingError(f"kit {kit.NAME} has no tt corner")
    c_load = (wanted["load_ff"] + wanted["wiring_ff"]) * 1e-15
    drawn = wanted["parasitics"]
    wiring = {"c_node": [value * 1e-15 for value in drawn["node_ff"]],
              "c_fringe": drawn["fringe_ff"] * 1e-15}
    r_source = wanted["source_ohm"]
    freqs = np.linspace(f_min, f_max, int(wanted["band_points"]))
    fits = _fits(kit, width, build, project)

    # RC spread of the kit
    product = {corner: _resistance(fit, SPREAD_GEOMETRY[0], 1) * _capacitance(fit, SPREAD_GEOMETRY[1])
               for corner, fit in fits.items()}
    spread = {corner: value / product["tt"] for corner, value in product.items()}

    # thesis guideline over the band widened by the spread
    widened = (f_min * min(spread.values()), f_max * max(spread.values()))
    guide = equations.guideline_ppf3(widened[0], widened[1], r_source, c_load, wanted["kind"])
    guide["imrr_min_db"] = equations.imrr_min_ppf3_db(guide["k"])
    guide["phase_floor_deg"] = equations.phase_from_imrr_db(guide["imrr_min_db"])

    # realise, set the level, then place the poles again on each realised geometry,
    # because the corner spread of a resistor follows its length
    tt = fits["tt"]
    geometry = {"r": [_realise_resistor(value, tt, wanted) for value in guide["r"]],
                "c": _realise_capacitor(guide["c"], tt)}
    for round_number in range(PLACEMENT_ROUNDS):
        values = _corner_values(fits, geometry)
        scales = _corner_scales(values)
        design = {"r": values["tt"]["r"], "c": [values["tt"]["c"]] * 3, "r_source": r_source,
                  "c_load": c_load, "r_parasitic": values["tt"]["rpar"], **wiring}
        if round_number == 0:
            start = ppf.worst(freqs, design, scales)
            design, level, _ = ppf.choose_level(freqs, design, scales)
        placed, _ = ppf.place_poles(freqs, design, scales)
        geometry = {"r": [_realise_resistor(value, tt, wanted) for value in placed["r"]],
                    "c": _realise_capacitor(placed["c"][0], tt)}

    # prediction from the realised geometry at every corner
    values = _corner_values(fits, geometry)
    predicted = {}
    for corner, value in values.items():
        vi, vq = ppf.response(freqs, value["r"], [value["c"]] * 3, r_source, c_load, value["rpar"],
                              wiring["c_node"], wiring["c_fringe"])
        predicted[corner] = {"phase_err_deg": quad.phase_error_deg(freqs, vi, vq),
                             "amp_imb_db": quad.amplitude_imbalance_db(freqs, vi, vq),
                             "droop_db": quad.sum_droop_db(freqs, vi, vq)}

    include = {"ppf_rs": r_source, "ppf_cload": c_load}
    for stage, (length, units) in enumerate(geometry["r"], 1):
        include.update({f"ppf_r{stage}_w": width, f"ppf_r{stage}_l": length, f"ppf_r{stage}_n": units})
    include.update({"ppf_c_w": geometry["c"], "ppf_c_l": geometry["c"]})
    record = {
        "request": {"f_min_hz": f_min, "f_max_hz": f_max, "source_ohm": r_source,
                    "load_f": wanted["load_ff"] * 1e-15, "wiring_f": wanted["wiring_ff"] * 1e-15,
                    "c_load_f": c_load, "node_wiring_f": wiring["c_node"],
                    "fringe_f": wiring["c_fringe"]},
        "rc_spread": spread,
        "widened_band_hz": widened,
        "guideline": {key: (list(value) if isinstance(value, (tuple, list)) else value)
                      for key, value in guide.items()},
        "guideline_worst": {corner: {"phase_err_deg": phase, "amp_imb_db": amplitude, "droop_db": droop}
                            for corner, (phase, amplitude, droop) in start.items()},
        "level": level,
        "placed_r_ohm": placed["r"],
        "placed_c_f": placed["c"][0],
        "corner_values": values,
        "predicted": predicted,
        "params": include,
    }
    return include, record


def size(kit, request, build=Path("build"), project=Path(".")):
    include, record = size_ppf3(kit, request, build, project)
    params_path = Path(build) / "params" / kit.NAME / "ppf3.spice"
    params.write(params_path, include, f"ppf3 sizes for {kit.NAME}", "pegsize size")
    sizing_path = Path(build) / "sizing" / f"{kit.NAME}.json"
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    sizing_path.write_text(json.dumps({"kit": kit.NAME, "ppf3": record}, indent=1) + "\n")
    return params_path, sizing_path, record
