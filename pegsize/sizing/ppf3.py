# ------------------------------------------------------------------------------
# ppf3.py  three-stage polyphase filter sizing
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from pegsize import equations, netlist, ppf
from pegsize.kits import corners as kit_corners
from pegsize.measure import quad
from pegsize.sizing.passive import (PLACEMENT_ROUNDS, SPREAD_GEOMETRY, SizingError, capacitance,
                                    corner_scales, corner_values, fits as passive_fits,
                                    realise_capacitor, realise_resistor, resistance)

# ------------------------------------------------------------------------------
# ppf3
# ------------------------------------------------------------------------------
def request_for(kit, request):
    """The filter request with the kit's own resistor entries laid over it."""
    wanted = {key: value for key, value in request["ppf3"].items() if key not in ("sky130", "sg13g2")}
    wanted.update(request["ppf3"].get(kit.NAME, {}))
    return wanted


def size_ppf3(kit, request, build=Path("build"), project=Path("."), load_f=None, fits=None):
    """Size ppf3; `load_f` is the predicted gate and plate load of each output,
    which takes the place of the request's load_ff."""
    band = request["band"]
    f_min, f_max = band["f_min_ghz"] * 1e9, band["f_max_ghz"] * 1e9
    wanted = request_for(kit, request)
    width = wanted["resistor_width_um"]
    if netlist.resistor_model(kit.NAME, width) is None:
        raise SizingError(f"resistor width {width} um is no fixed {kit.RESISTOR} width")
    if "tt" not in [corner["name"] for corner in kit_corners(kit, project)]:
        raise SizingError(f"kit {kit.NAME} has no tt corner")
    load = wanted["load_ff"] * 1e-15 if load_f is None else load_f
    c_load = load + wanted["wiring_ff"] * 1e-15
    drawn = wanted["parasitics"]
    wiring = {"c_node": [value * 1e-15 for value in drawn["node_ff"]],
              "c_fringe": drawn["fringe_ff"] * 1e-15}
    r_source = wanted["source_ohm"]
    freqs = np.linspace(f_min, f_max, int(wanted["band_points"]))
    fits = fits or passive_fits(kit, width, build, project)

    # RC spread of the kit
    product = {corner: resistance(fit, SPREAD_GEOMETRY[0], 1) * capacitance(fit, SPREAD_GEOMETRY[1])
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
    geometry = {"r": [realise_resistor(value, tt, wanted) for value in guide["r"]],
                "c": realise_capacitor(guide["c"], tt)}
    for round_number in range(PLACEMENT_ROUNDS):
        values = corner_values(fits, geometry)
        scales = corner_scales(values)
        design = {"r": values["tt"]["r"], "c": [values["tt"]["c"]] * 3, "r_source": r_source,
                  "c_load": c_load, "r_parasitic": values["tt"]["rpar"], **wiring}
        if round_number == 0:
            start = ppf.worst(freqs, design, scales)
            design, level, _ = ppf.choose_level(freqs, design, scales)
        placed, _ = ppf.place_poles(freqs, design, scales)
        geometry = {"r": [realise_resistor(value, tt, wanted) for value in placed["r"]],
                    "c": realise_capacitor(placed["c"][0], tt)}

    # prediction from the realised geometry at every corner
    values = corner_values(fits, geometry)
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
                    "load_f": load, "load_predicted": load_f is not None,
                    "wiring_f": wanted["wiring_ff"] * 1e-15,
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
