# ------------------------------------------------------------------------------
# bb_mux.py  transmission-gate sizing for the control multiplexers
# ------------------------------------------------------------------------------
import numpy as np

from pegsize.device import Transistor
from pegsize.sizing.passive import SizingError

MOST_FINGERS = 120
STEP_V       = 0.01


def _conductance(device, vgs, vsb, probe):
    """Channel conductance near VDS = 0. A body bias past the table's grid is held
    at its edge, which can only overstate the conductance of a device whose
    threshold would rise further, so such points are counted for the record."""
    return device.current(vgs, probe, vsb) / probe, not device.inside(max(vgs, device.vgs_range[0]), probe, vsb)


def levels(low, high):
    return np.linspace(low, high, int(round((high - low) / STEP_V)) + 1)


def on_resistance(table, fingers, length, vdd, low, high):
    """Worst on-resistance of one transmission gate over the passed voltage, the
    level where it falls, and the count of levels past the body-bias grid."""
    nfet = Transistor(table, "nfet", length, fingers)
    pfet = Transistor(table, "pfet", length, fingers)
    probe = float(table.axes["vds"][0])
    worst, where, outside = 0.0, low, 0
    for level in levels(low, high):
        (n_part, n_out), (p_part, p_out) = (_conductance(nfet, vdd - level, level, probe),
                                            _conductance(pfet, level, vdd - level, probe))
        outside += n_out or p_out
        conductance = n_part + p_part
        resistance = np.inf if conductance <= 0 else 1 / conductance
        if resistance > worst:
            worst, where = resistance, float(level)
    return worst, where, outside


def size(tables, request, vdd):
    """Fewest fingers whose worst on-resistance over every corner meets the
    target. The dead zone near the middle of the range, where both devices are
    near threshold, is widest at the cold slow corner."""
    wanted = request["bb_mux"]
    length = float(next(iter(tables.values())).axes["l"][0])
    low, high = wanted["pass_low_v"], vdd - wanted["pass_headroom_v"]
    for fingers in range(1, MOST_FINGERS + 1):
        corners = {}
        for corner, table in tables.items():
            resistance, level, outside = on_resistance(table, fingers, length, vdd, low, high)
            corners[corner] = {"ron_ohm": resistance, "at_v": level, "points_past_body_grid": outside}
        worst = max(corners, key=lambda corner: corners[corner]["ron_ohm"])
        if corners[worst]["ron_ohm"] <= wanted["ron_target_ohm"]:
            return {"l": length, "n_nf": fingers, "p_nf": fingers, "inv_n_nf": 1, "inv_p_nf": 1,
                    "ron_ohm": corners[worst]["ron_ohm"], "worst_corner": worst, "corners": corners,
                    "pass_range_v": [low, high], "points": len(levels(low, high))}
    raise SizingError(f"no transmission gate of up to {MOST_FINGERS} fingers passes {low:.2f} to "
                      f"{high:.2f} V under {wanted['ron_target_ohm']:.0f} ohm at every corner")
