# ------------------------------------------------------------------------------
# vm_top.py  whole-block operating point, headroom and supply current
# ------------------------------------------------------------------------------
import math

from pegsize.sizing import balun, bias, gilbert
from pegsize.sizing.passive import SizingError

ROUNDS = 6
SETTLED_V = 1e-4

# a device under this share of half a tail is taken as the idle side at full scale
ACTIVE = 0.05


def solve(table, design, corner, ibias, control):
    """Balun, bias network and both Gilbert cells at one corner and control setting
    (the same on both cells), with the core load shared by the two cells."""
    vdd = design["vdd"]
    cell, stack_r = design["gilbert"], design["bias"]["r_stack"].at(corner)
    balun_design = design["balun"]

    def balun_gate(feed):
        return balun.gate(table, balun_design, feed)[0]

    network = bias.solve(table, design["bias"], ibias, vdd, stack_r, balun_gate)
    levels = gilbert.levels_of(network, vdd)
    r_load = design["core"]["r_load"].at(corner)
    v_out = vdd - r_load * design["tail_current"]
    for _ in range(ROUNDS):
        core = gilbert.solve(table, cell, levels, control, v_out)
        v_out, before = vdd - r_load * 2 * core["side_current"], v_out
    if abs(v_out - before) > SETTLED_V:
        raise SizingError(f"the output level does not settle at {corner} ({before:.4f} V, then {v_out:.4f} V)")
    core = gilbert.solve(table, cell, levels, control, v_out)

    front = balun.solve(table, balun_design, network["balun_feed"], vdd, balun_design["r_load"].at(corner),
                        balun_design["r_cs"].at(corner), design["frequency"])
    supply = network["supply"] + 2 * core["supply"] + front["supply"]
    return {"bias": network, "gilbert": core, "balun": front, "supply": supply, "r_load": r_load,
            "control": control}


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------
def _saturation(point, margin):
    return point["vds"] - point["vdsat"] - margin


def least(tables):
    """One row per node from several tables of rows, each with its least margin
    and the level at which that margin falls."""
    kept = {}
    for rows in tables:
        for row in rows:
            if row["node"] not in kept or row["margin_v"] < kept[row["node"]]["margin_v"]:
                kept[row["node"]] = dict(row)
    return list(kept.values())


def headroom(solutions, design):
    """Rows (node, level, condition, margin in V) over the given solutions, the
    least margin of each node kept with the level at which it falls."""
    return least(_rows(solution, design) for solution in solutions)


def _rows(solution, design):
    margin = design["saturation_margin"]
    vdd = design["vdd"]
    rows = []

    def keep(node, level, condition, value):
        rows.append({"node": node, "level_v": level, "condition": condition, "margin_v": value})

    core, network, front = solution["gilbert"], solution["bias"], solution["balun"]
    points = core["points"]
    least = ACTIVE * design["tail_current"] / 2
    active = [points[name] for name in ("MRA1", "MRB1") if points[name]["id"] > least]
    keep("OUTP, OUTN", core["v_out"], "RF devices VDS >= VDSAT + 0.1 V",
         min(_saturation(point, margin) for point in active))
    keep("RF pair gates (VRF)", network["v_rf"], "stack feed VSD >= VDSAT + 0.1 V",
         _saturation(network["points"]["MPS"], margin))
    squaring = min(_saturation(points[name], margin) for name in ("MSA1", "MSB1"))
    keep("tail nodes", min(core["ta"], core["tb"]), "squaring devices VDS >= VDSAT + 0.1 V", squaring)
    # the replica carries no signal, so it is held only to saturation
    keep("squaring gates (VSQ)", network["v_sq"], "replica RF device VDS >= VDSAT",
         _saturation(network["points"]["MBR"], 0.0))
    # At full scale the idle tail node rises until the control device that feeds it
    # leaves saturation, and the PMOS tail with it, which is what cuts the idle RF
    # pair off. Both are held to saturation only while both RF pairs conduct.
    tail = points["MT"]
    steering = len(active) == 2
    keep("PMOS pair sources", core["v_ps"],
         f"PMOS tail VSD >= {design['tail_headroom']:.2f} V, and >= VDSAT + 0.1 V with both RF pairs on",
         min(tail["vds"] - design["tail_headroom"], _saturation(tail, margin) if steering else math.inf))
    feeding = (("MC1", "MRA1"), ("MC2", "MRB1"))
    control = min((_saturation(points[name], margin) for name, pair in feeding
                   if points[name]["id"] > least and points[pair]["id"] > least), default=math.inf)
    lowest = min(solution["control"]) - design["control_floor"]
    keep("control common mode (VCM_BB)", design["vcm"],
         f"control pair VSD >= VDSAT + 0.1 V, pins >= {design['control_floor']:.2f} V",
         min(control, lowest))
    keep("RFIN", front["v_in"], "inside both rails", min(front["v_in"], vdd - front["v_in"]))
    keep("balun gate (M1)", front["gate"],
         f"at least {design['gate_headroom']:.2f} V below VDD, feed VSD >= VDSAT + 0.1 V",
         min(vdd - front["gate"] - design["gate_headroom"], _saturation(network["points"]["MPB"], margin)))
    keep("balun outputs", min(front["out_p"], front["out_n"]), "M1 and M3 VDS >= VDSAT + 0.1 V",
         min(_saturation(front["points"]["M1"], margin), _saturation(front["points"]["M3"], margin)))
    return rows

