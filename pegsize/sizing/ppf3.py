# ------------------------------------------------------------------------------
# ppf3.py  three-stage polyphase filter sizing
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from pegsize import equations, ppf
from pegsize.kits import corners as kit_corners
from pegsize.measure import quad
from pegsize.sizing.passive import (SPREAD_GEOMETRY, SizingError, capacitance,
                                    corner_scales, corner_values, fits as passive_fits,
                                    realise_capacitor, realise_resistor, resistance)

# margin under the phase share that covers the rounding of the realised geometry
PHASE_MARGIN_DEG = 0.03
TAPER_ROUNDS     = 4
GAIN_HZ          = 1e9


# ------------------------------------------------------------------------------
# ppf3
# ------------------------------------------------------------------------------
def request_for(kit, request):
    """The filter request with the kit's own resistor entries laid over it."""
    wanted = {key: value for key, value in request["ppf3"].items() if key not in ("sky130", "sg13g2")}
    wanted.update(request["ppf3"].get(kit.NAME, {}))
    return wanted


def line_drive(omega, line):
    """Norton current and admittance of one filter input line at `omega`: the balun's
    load resistor with the drains on its node, then the coupling capacitor, and the
    bias resistor on the filter side. The source EMF is line["sign"] times 0.5 V behind
    the load resistor, as in the ppfq bench."""
    y_drain = 1 / line["r_load"] + 1j * omega * line["c_drain"]
    z = 1 / y_drain + 1 / (1j * omega * line["c_in"])
    current = line["sign"] * 0.5 / line["r_load"] / y_drain / z
    admittance = 1 / z + 1 / line["r_in"] + 1j * omega * line["c_bias"]
    return current, admittance


def drive(freqs, front):
    """Norton currents and admittances of INP and INN over freqs, as ppf.response takes them."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    pairs = [line_drive(omega, front[name]) for name in ("inp", "inn")]
    return np.stack([pair[0] for pair in pairs], axis=1), np.stack([pair[1] for pair in pairs], axis=1)


def plate_fringe(drawn, side):
    """Fringe beside one MIM of `side` um, by the request's rule from the extraction."""
    return (drawn["fringe_ff"] + drawn["fringe_ff_um2"] * np.square(side)) * 1e-15


def predict(freqs, value, c_load, c_node, fringe, front):
    """Figures of the realised filter at one corner, and its gain to I at 1 GHz."""
    vi, vq = ppf.response(freqs, value["r"], value["c"], None, c_load, value["rpar"],
                          c_node, fringe, drive=drive(freqs, front))
    return {"phase_err_deg": quad.phase_error_deg(freqs, vi, vq),
            "amp_imb_db": quad.amplitude_imbalance_db(freqs, vi, vq),
            "droop_db": quad.sum_droop_db(freqs, vi, vq),
            "gain_db": 20 * np.log10(np.interp(GAIN_HZ, freqs, np.abs(vi)))}


def size_ppf3(kit, request, front, build=Path("build"), project=Path("."), load_f=None, fits=None):
    """Size ppf3 for the balun's own source; `front` holds, for every corner, the two
    input lines as line_drive reads them, and `load_f` the predicted gate and plate
    load of each output, which takes the place of the request's load_ff."""
    band = request["band"]
    f_min, f_max = band["f_min_ghz"] * 1e9, band["f_max_ghz"] * 1e9
    wanted = request_for(kit, request)
    width = wanted["resistor_width_um"]
    if kit.resistor_model(width) is None:
        raise SizingError(f"resistor width {width} um is no fixed {kit.RESISTOR} width")
    names = [corner["name"] for corner in kit_corners(kit, project)]
    if "tt" not in names:
        raise SizingError(f"kit {kit.NAME} has no tt corner")
    missing = [name for name in names if name not in front]
    if missing:
        raise SizingError(f"no balun source for the corners {', '.join(missing)}")
    load = wanted["load_ff"] * 1e-15 if load_f is None else load_f
    c_load = load + wanted["wiring_ff"] * 1e-15
    drawn = wanted["parasitics"]
    c_node = [value * 1e-15 for value in drawn["node_ff"]]
    r_source = wanted["source_ohm"]
    phase_share, droop_target = wanted["phase_share_deg"], wanted["droop_target_db"]
    freqs = np.linspace(f_min, f_max, int(wanted["band_points"]))
    fits = fits or passive_fits(kit, width, build, project)
    tt = fits["tt"]
    wiring = {"c_node": c_node,
              "fringe": lambda c: plate_fringe(drawn, np.sqrt(c) / tt["c_s"] - tt["c_d"])}
    drives = {corner: drive(freqs, front[corner]) for corner in fits}

    # RC spread of the kit
    product = {corner: resistance(fit, SPREAD_GEOMETRY[0], 1) * capacitance(fit, SPREAD_GEOMETRY[1])
               for corner, fit in fits.items()}
    spread = {corner: value / product["tt"] for corner, value in product.items()}

    # thesis guideline over the band widened by the spread
    widened = (f_min * min(spread.values()), f_max * max(spread.values()))
    guide = equations.guideline_ppf3(widened[0], widened[1], r_source, c_load, wanted["kind"])
    guide["imrr_min_db"] = equations.imrr_min_ppf3_db(guide["k"])
    guide["phase_floor_deg"] = equations.phase_from_imrr_db(guide["imrr_min_db"])

    # Realise, set the level, then place the poles again on each realised
    # geometry, because the corner spread of a resistor follows its length.
    r_min = (tt["r_a"] + tt["r_b"] * wanted["resistor_min_l_um"]) / max(wanted["resistor_units"])
    geometry = {"r": [realise_resistor(value, tt, wanted) for value in guide["r"]],
                "c": [realise_capacitor(guide["c"], tt)] * 3}
    for round_number in range(TAPER_ROUNDS):
        values = corner_values(fits, geometry)
        scales = corner_scales(values)
        design = {"r": values["tt"]["r"], "c": values["tt"]["c"], "drive": drives,
                  "c_load": c_load, "r_parasitic": values["tt"]["rpar"], **wiring}
        if round_number == 0:
            start = ppf.worst(freqs, design, scales)
            design, level, _ = ppf.choose_level(freqs, design, scales)
            design, _ = ppf.place_poles(freqs, design, scales)
            untapered = ppf.worst(freqs, design, scales)
            equal_c = design["c"]
            untapered_gain = ppf.gain_db(freqs, design, scales, GAIN_HZ)
        placed, reached = ppf.place_taper(freqs, design, scales, phase_share - PHASE_MARGIN_DEG, droop_target,
                                          r_min, rounds=2 if round_number == 0 else 1)
        geometry = {"r": [realise_resistor(value, tt, wanted) for value in placed["r"]],
                    "c": [realise_capacitor(value, tt) for value in placed["c"]]}

        # the corner spread of a resistor follows its length, so the realised
        # geometry is placed again until it holds the phase share
        values = corner_values(fits, geometry)
        fringe = [plate_fringe(drawn, side) for side in geometry["c"]]
        predicted = {corner: predict(freqs, value, c_load, c_node, fringe, front[corner])
                     for corner, value in values.items()}
        if max(figures["phase_err_deg"] for figures in predicted.values()) <= phase_share:
            break
    worst_phase = max(figures["phase_err_deg"] for figures in predicted.values())
    if worst_phase > phase_share:
        raise SizingError(f"the realised filter's phase error of {worst_phase:.2f} deg is over its "
                          f"{phase_share} deg share")

    drains = front["tt"]
    include = {"ppf_cload": c_load, "ppf_cd_p": drains["inp"]["c_drain_device"],
               "ppf_cd_n": drains["inn"]["c_drain_device"]}
    for stage, (length, units) in enumerate(geometry["r"], 1):
        include.update({f"ppf_r{stage}_w": width, f"ppf_r{stage}_l": length, f"ppf_r{stage}_n": units})
    for stage, side in enumerate(geometry["c"], 1):
        include.update({f"ppf_c{stage}_w": side, f"ppf_c{stage}_l": side})
    record = {
        "request": {"f_min_hz": f_min, "f_max_hz": f_max, "source_ohm": r_source,
                    "load_f": load, "load_predicted": load_f is not None,
                    "wiring_f": wanted["wiring_ff"] * 1e-15,
                    "c_load_f": c_load, "node_wiring_f": c_node,
                    "fringe_f": fringe, "phase_share_deg": phase_share,
                    "droop_target_db": droop_target},
        "front": front,
        "rc_spread": spread,
        "widened_band_hz": widened,
        "guideline": {key: (list(value) if isinstance(value, (tuple, list)) else value)
                      for key, value in guide.items()},
        "guideline_worst": {corner: {"phase_err_deg": phase, "amp_imb_db": amplitude, "droop_db": droop}
                            for corner, (phase, amplitude, droop) in start.items()},
        "untapered_worst": {corner: {"phase_err_deg": phase, "amp_imb_db": amplitude, "droop_db": droop}
                            for corner, (phase, amplitude, droop) in untapered.items()},
        "level": level,
        "untapered_gain_db": untapered_gain,
        "placed": reached,
        "placed_r_ohm": placed["r"],
        "placed_c_f": placed["c"],
        "taper": [float(before / after) for before, after in zip(np.broadcast_to(equal_c, (3,)), placed["c"])],
        "corner_values": values,
        "predicted": predicted,
        "params": include,
    }
    return include, record
