# ------------------------------------------------------------------------------
# gilbert.py  Gilbert cell sizing and operating point
# ------------------------------------------------------------------------------
import math

from scipy.optimize import brentq

from pegsize.device import Transistor
from pegsize.sizing.passive import SizingError, even_fingers, kit_value

OFF_FRACTION = 0.01


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def devices(table, cell):
    return {"rf": Transistor(table, "nfet", cell["rf_l"], cell["rf_nf"]),
            "sq": Transistor(table, "nfet", cell["sq_l"], cell["sq_nf"]),
            "ctl": Transistor(table, "pfet", cell["ctl_l"], cell["ctl_nf"]),
            "tail": Transistor(table, "pfet", cell["tail_l"], cell["tail_nf"])}


def first_cut(table, request, vdd, tail_guess):
    """RF, squaring and control devices at tt from the gm/ID targets."""
    wanted = request["gilbert"]
    lengths = table.axes["l"]
    rf_l = float(kit_value(wanted["rf_l_um"], table.kit))
    if not lengths[0] <= rf_l <= lengths[-1]:
        raise SizingError(f"RF device length {rf_l:g} um lies outside the tables' {lengths[0]:g} to "
                          f"{lengths[-1]:g} um")
    half = wanted["tail_ma"] * 1e-3 / 2
    v_out = vdd - wanted["load_ohm"] * wanted["tail_ma"] * 1e-3
    finger = float(table.meta["width_um"])

    # every RF device carries half a tail at maximum gain, in the even count
    # nearest its gm/ID that does not run it denser
    density = table.id_w("nfet", kit_value(wanted["rf_gm_id"], table.kit), rf_l, v_out - tail_guess, tail_guess)
    rf_nf = 2 * max(1, math.ceil(half / (density * finger) / 2 - 0.05))

    # each control device carries half the PMOS tail at zero control
    ctl_l = float(lengths[0])
    density = table.id_w("pfet", kit_value(wanted["ctl_gm_id"], table.kit), ctl_l, vdd / 2, 0.0)
    ctl_nf = even_fingers(half / (density * finger))
    return {"rf_l": rf_l, "rf_nf": rf_nf, "sq_nf": rf_nf, "sq_l": ctl_l, "ctl_l": ctl_l, "ctl_nf": ctl_nf,
            "finger_current": half / rf_nf}


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def levels_of(network, vdd):
    """The levels that a cell takes from the bias network's solution."""
    return {"v_rf": network["v_rf"], "v_sq": network["v_sq"], "vsg_tail": network["vsg_tail"], "vdd": vdd}


def differential_gm(points):
    """Differential transconductance of a cell: the two RF pairs drive the
    outputs in opposite senses, so the nearly idle pair takes its gm away."""
    return abs(points["MRA1"]["gm"] - points["MRB1"]["gm"])


def _squaring_gate(levels, side):
    """VSQ of one side; a side may be offset to find its squaring pair's share."""
    return levels["v_sq"] + levels.get("v_sq_offset", {}).get(side, 0.0)


def _rf_gate(levels, side):
    """VRF of one side, offset as a threshold draw of that side's RF pair."""
    return levels["v_rf"] + levels.get("v_rf_offset", {}).get(side, 0.0)


def _tail_node(parts, v_ps, v_gate, levels, v_out, side):
    """Tail node where the squaring pair takes the RF pair's and control device's current."""
    rf, sq, ctl = parts["rf"], parts["sq"], parts["ctl"]
    v_sq, v_rf = _squaring_gate(levels, side), _rf_gate(levels, side)

    def excess(node):
        control = ctl.current(v_ps - v_gate, v_ps - node)
        pair = 2 * rf.current(v_rf - node, v_out - node, node)
        return control + pair - 2 * sq.current(v_sq, node)

    # Outside the bracket the node is pinned at its end, which the outer search
    # passes through on its way to the balance; a solution that keeps it pinned
    # is refused by solve().
    low, high = 1e-3, min(v_ps, v_out) - 1e-3
    if excess(low) <= 0:
        return low, True
    if excess(high) >= 0:
        return high, True
    return brentq(excess, low, high, xtol=1e-6), False


def solve(table, cell, levels, control, v_out):
    """DC solution of one cell with its outputs held at `v_out`.

    levels: v_rf, v_sq, vsg_tail (the PMOS tail's gate drive) and vdd.
    control: (vcp, vcn). Returns the node voltages and every device's point."""
    parts = devices(table, cell)
    vdd = levels["vdd"]
    vcp, vcn = control

    def excess(v_ps):
        ta, _ = _tail_node(parts, v_ps, vcp, levels, v_out, "A")
        tb, _ = _tail_node(parts, v_ps, vcn, levels, v_out, "B")
        steered = (parts["ctl"].current(v_ps - vcp, v_ps - ta) + parts["ctl"].current(v_ps - vcn, v_ps - tb))
        return parts["tail"].current(levels["vsg_tail"], vdd - v_ps) - steered

    low, high = max(vcp, vcn) + 0.05, vdd - 1e-3
    if excess(low) < 0 or excess(high) > 0:
        raise SizingError("no source voltage of the control pair carries the PMOS tail")
    v_ps = brentq(excess, low, high, xtol=1e-6)
    (ta, pinned_a), (tb, pinned_b) = (_tail_node(parts, v_ps, vcp, levels, v_out, "A"),
                                      _tail_node(parts, v_ps, vcn, levels, v_out, "B"))
    if pinned_a or pinned_b:
        raise SizingError(f"a tail node of the Gilbert cell finds no balance at {v_ps:.3f} V on the "
                          f"control pair's sources (VRF {levels['v_rf']:.3f} V, VSQ {levels['v_sq']:.3f} V)")

    points = {}
    for side, node, gate in (("A", ta, vcp), ("B", tb, vcn)):
        rf = parts["rf"].point(_rf_gate(levels, side) - node, v_out - node, node)
        for index in (1, 2):
            points[f"MR{side}{index}"] = rf
            points[f"MS{side}{index}"] = parts["sq"].point(_squaring_gate(levels, side), node, 0.0)
        points["MC1" if side == "A" else "MC2"] = parts["ctl"].point(v_ps - gate, v_ps - node, 0.0)
    points["MT"] = parts["tail"].point(levels["vsg_tail"], vdd - v_ps, 0.0)
    side_current = (points["MRA1"]["id"] + points["MRB1"]["id"])
    return {"v_ps": v_ps, "ta": ta, "tb": tb, "v_out": v_out, "points": points,
            "supply": points["MT"]["id"] + 2 * side_current, "side_current": side_current}


# ------------------------------------------------------------------------------
# Full scale of the control pair
# ------------------------------------------------------------------------------
def full_scale(table, cell, i_tail, vdd):
    """Differential control voltage at which one control device carries all but
    OFF_FRACTION of the tail, from the tables at tt with both drains at half supply."""
    ctl = Transistor(table, "pfet", cell["ctl_l"], cell["ctl_nf"])
    drain = vdd / 2

    def off_share(difference):
        # the common VSG may fall below zero once the on device alone carries the tail
        def excess(vsg):
            return (ctl.current(vsg + difference / 2, drain) + ctl.current(vsg - difference / 2, drain)
                    - i_tail)

        low, high = 1e-6 - difference / 2, vdd
        if excess(low) >= 0 or excess(high) <= 0:
            raise SizingError(f"the control pair of {cell['ctl_nf']} fingers finds no source voltage "
                              f"for a tail of {i_tail * 1e3:.2f} mA")
        vsg = brentq(excess, low, high, xtol=1e-6)
        return ctl.current(vsg - difference / 2, drain) / i_tail - OFF_FRACTION

    if off_share(vdd / 2) > 0:
        raise SizingError("the control pair does not steer its tail within half the supply")
    return brentq(off_share, 1e-3, vdd / 2, xtol=1e-5)


# ------------------------------------------------------------------------------
# Idle pair at full scale
# ------------------------------------------------------------------------------
def idle_side(points):
    """The side whose RF pair carries less current."""
    return "A" if points["MRA1"]["id"] < points["MRB1"]["id"] else "B"


def idle_current(points):
    """Current of the idle RF pair, both devices."""
    side = idle_side(points)
    return points[f"MR{side}1"]["id"] + points[f"MR{side}2"]["id"]


def full_scale_point(table, cell, levels, control, v_out):
    """The cell at one control setting: its differential gm, the idle pair's current,
    the current of the control device that feeds the active tail, and the levels."""
    core = solve(table, cell, levels, control, v_out)
    points = core["points"]
    idle = idle_side(points)
    leak = points["MC2" if idle == "A" else "MC1"]["id"]
    return {"gm_fs": differential_gm(points), "idle_a": idle_current(points), "idle_side": idle,
            "leak_a": leak, "idle_node_v": core["ta"] if idle == "A" else core["tb"],
            "tail_vsd_v": points["MT"]["vds"]}


def drawn_against(levels, control, idle, sigma, count):
    """Levels and control of a cell at full scale with every device that sets the
    idle pair's current moved by `count` of its own threshold sigma towards turning
    that pair on.

    sigma: threshold sigma in V of the squaring replica ("replica"), a squaring
    device ("squaring"), an RF device ("rf"), the PMOS tail ("tail") and a control
    device ("control"). The replica's draw lifts VSQ and, through RS, VRF alike.
    The idle tail's squaring and RF devices lose threshold, the PMOS tail gains it,
    and the control device that feeds the idle tail gains it while the other loses."""
    if idle not in ("A", "B"):
        raise SizingError(f"no side {idle!r} of a Gilbert cell; the idle side is A or B")
    lift = count * sigma["replica"]
    moved = dict(levels, v_sq=levels["v_sq"] + lift, v_rf=levels["v_rf"] + lift,
                 vsg_tail=levels["vsg_tail"] - count * sigma["tail"],
                 v_sq_offset={idle: count * sigma["squaring"]}, v_rf_offset={idle: count * sigma["rf"]})
    shift = count * sigma["control"]
    vcp, vcn = control
    return moved, ((vcp - shift, vcn + shift) if idle == "B" else (vcp + shift, vcn - shift))


def replica_sigma(vth_sigma, network, zero):
    """Sigma of every squaring tail's current from the threshold of the replica
    that sets VSQ. It moves both cells together."""
    return 2 * zero["MSA1"]["gm"] * vth_sigma("nfet", network["sq_l"], network["replica_nf"])


def gain_db(points):
    """Full-scale gain of a cell in dB of its differential gm."""
    return 20 * math.log10(differential_gm(points))


def ratio_sigma(table, cell, levels, control, v_out, sigma_squaring, sigma_tail, step=1e-3):
    """Sigma in dB of the I/Q gain ratio of two cells at full scale from the
    threshold sigma of their squaring devices and PMOS tails, by the tables.

    One squaring device moves its tail's current as half that shift on the pair's
    gate. HI averages the two full-scale settings, in which each side is once the
    active and once the idle tail, and the PMOS tail counts in both."""
    base = solve(table, cell, levels, control, v_out)
    reference = gain_db(base["points"])
    idle = idle_side(base["points"])
    active = "B" if idle == "A" else "A"

    def moved(changed):
        return (gain_db(solve(table, cell, changed, control, v_out)["points"]) - reference) / step

    slope_active = moved(dict(levels, v_sq_offset={active: step}))
    slope_idle = moved(dict(levels, v_sq_offset={idle: step}))
    slope_tail = moved(dict(levels, vsg_tail=levels["vsg_tail"] + step))
    device = (slope_active + slope_idle) / 4
    cell_variance = 4 * (device * sigma_squaring) ** 2 + (slope_tail * sigma_tail) ** 2
    return {"ratio_db": math.sqrt(2 * cell_variance), "squaring_db_per_v": device, "tail_db_per_v": slope_tail,
            "gain_db": reference}
