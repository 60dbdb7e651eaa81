# ------------------------------------------------------------------------------
# bb_mux.py  transmission-gate sizing for the control multiplexers
# ------------------------------------------------------------------------------
import numpy as np

from pegsize.device import Transistor
from pegsize.sizing.passive import SizingError

MOST_FINGERS = 40
POINTS = 25


def _conductance(device, vgs, vsb, probe):
    """Channel conductance near VDS = 0. A body bias past the table's grid is held
    at its edge, which can only overstate the conductance of a device whose
    threshold would rise further, so such points are counted for the record."""
    return device.current(vgs, probe, vsb) / probe, not device.inside(max(vgs, device.vgs_range[0]), probe, vsb)


def on_resistance(table, fingers, length, vdd, low, high):
    """Worst on-resistance of one transmission gate over the passed voltage."""
    nfet = Transistor(table, "nfet", length, fingers)
    pfet = Transistor(table, "pfet", length, fingers)
    probe = float(table.axes["vds"][0])
    worst, outside = 0.0, 0
    for level in np.linspace(low, high, POINTS):
        (n_part, n_out), (p_part, p_out) = (_conductance(nfet, vdd - level, level, probe),
                                            _conductance(pfet, level, vdd - level, probe))
        outside += n_out or p_out
        conductance = n_part + p_part
        worst = max(worst, np.inf if conductance <= 0 else 1 / conductance)
    return worst, outside


def size(table, request, vdd):
    wanted = request["bb_mux"]
    length = float(table.axes["l"][0])
    low, high = wanted["pass_low_v"], vdd - wanted["pass_headroom_v"]
    for fingers in range(1, MOST_FINGERS + 1):
        resistance, outside = on_resistance(table, fingers, length, vdd, low, high)
        if resistance <= wanted["ron_target_ohm"]:
            return {"l": length, "n_nf": fingers, "p_nf": fingers, "inv_n_nf": 1, "inv_p_nf": 1,
                    "ron_ohm": resistance, "pass_range_v": [low, high],
                    "points_past_body_grid": outside, "points": POINTS}
    raise SizingError(f"no transmission gate of up to {MOST_FINGERS} fingers passes {low:.2f} to "
                      f"{high:.2f} V under {wanted['ron_target_ohm']:.0f} ohm")
