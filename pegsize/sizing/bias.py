# ------------------------------------------------------------------------------
# bias.py  replica bias network sizing and operating point
# ------------------------------------------------------------------------------
from scipy.optimize import brentq

from pegsize.device import DeviceError, Transistor
from pegsize.sizing.passive import SizingError

ROUNDS = 8
SETTLED = 1e-3


def devices(table, bias):
    return {"n0": Transistor(table, "nfet", bias["n_l"], bias["n0_nf"]),
            "n1": Transistor(table, "nfet", bias["n_l"], bias["n1_nf"]),
            "p0": Transistor(table, "pfet", bias["p_l"], bias["p0_nf"]),
            "ps": Transistor(table, "pfet", bias["p_l"], bias["ps_nf"]),
            "pb": Transistor(table, "pfet", bias["p_l"], bias["pb_nf"]),
            "rf": Transistor(table, "nfet", bias["rf_l"], bias["replica_nf"]),
            "sq": Transistor(table, "nfet", bias["sq_l"], bias["replica_nf"])}


def mirror_fingers(table, request, length, vdd):
    """Finger counts of the two reference diodes at the mirror gm/ID."""
    wanted = request["bias"]
    current = wanted["ibias_ua"] * 1e-6
    finger = float(table.meta["width_um"])
    counts = {}
    for kind in ("nfet", "pfet"):
        density = table.id_w(kind, wanted["mirror_gm_id"], length, vdd / 2, 0.0)
        counts[kind] = max(1, round(current / (density * finger)))
    return counts


# ------------------------------------------------------------------------------
# Replica stack
# ------------------------------------------------------------------------------
def stack(parts, current, r_stack):
    """VRF, VSQ and the replica tail node for a stack current."""
    rf, sq = parts["rf"], parts["sq"]

    def excess(node):
        try:
            v_sq = sq.vgs_for(current, node)
        except DeviceError:
            return current
        v_rf = v_sq + current * r_stack
        return rf.current(v_rf - node, v_sq - node, node) - current

    # the node cannot rise past the drain of the RF copy, which is VSQ
    low, high = 0.03, 0.3
    for _ in range(3):
        high = sq.vgs_for(current, high) - 0.03
    if excess(low) < 0 or excess(high) > 0:
        raise SizingError(f"the replica stack finds no tail node with RS = {r_stack:.0f} ohm at "
                          f"{current * 1e3:.3f} mA ({excess(low) * 1e3:.3f} mA at {low:.3f} V, "
                          f"{excess(high) * 1e3:.3f} mA at {high:.3f} V)")
    node = brentq(excess, low, high, xtol=1e-6)
    v_sq = sq.vgs_for(current, node)
    return {"v_rf": v_sq + current * r_stack, "v_sq": v_sq, "t_rep": node}


def stack_resistor(parts, current, tail_target):
    """RS that puts the replica tail node at `tail_target`."""
    v_sq = parts["sq"].vgs_for(current, tail_target)
    vgs_rf = parts["rf"].vgs_for(current, v_sq - tail_target, tail_target)
    drop = tail_target + vgs_rf - v_sq
    if drop <= 0:
        raise SizingError(f"a tail node of {tail_target:.3f} V needs VRF below VSQ "
                          f"({drop * 1e3:.0f} mV); the squaring device is too long")
    return drop / current


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def solve(table, bias, ibias, vdd, r_stack, balun_gate):
    """Currents and levels of the network; `balun_gate(current)` gives the gate
    voltage of M1 that the balun's replica sets for the current fed to it."""
    parts = devices(table, bias)
    vbn = parts["n0"].vgs_for(ibias, 0.0, diode=True)

    vsg = parts["p0"].vgs_for(ibias, 0.0, diode=True)
    for _ in range(ROUNDS):
        reference = parts["n1"].current(vbn, vdd - vsg)
        vsg = parts["p0"].vgs_for(reference, 0.0, diode=True)

    levels = stack(parts, parts["ps"].current(vsg, vdd / 2), r_stack)
    for _ in range(ROUNDS):
        current = parts["ps"].current(vsg, vdd - levels["v_rf"])
        levels = stack(parts, current, r_stack)

    feed = parts["pb"].current(vsg, vdd / 2)
    for _ in range(ROUNDS):
        gate = balun_gate(feed)
        feed = parts["pb"].current(vsg, vdd - gate)

    # each feed depends weakly on the level that it sets, so the rounds settle
    settled = (parts["ps"].current(vsg, vdd - levels["v_rf"]), parts["pb"].current(vsg, vdd - balun_gate(feed)))
    if abs(settled[0] / current - 1) > SETTLED or abs(settled[1] / feed - 1) > SETTLED:
        raise SizingError("the feeds of the replica stack and the balun replica do not settle")

    points = {"MN0": parts["n0"].point(vbn, vbn), "MN1": parts["n1"].point(vbn, vdd - vsg),
              "MP0": parts["p0"].point(vsg, vsg), "MPS": parts["ps"].point(vsg, vdd - levels["v_rf"]),
              "MPB": parts["pb"].point(vsg, vdd - gate),
              "MBR": parts["rf"].point(levels["v_rf"] - levels["t_rep"], levels["v_sq"] - levels["t_rep"],
                                       levels["t_rep"]),
              "MBS": parts["sq"].point(levels["v_sq"], levels["t_rep"])}
    return dict(levels, vdd=vdd, vsg_tail=vsg, v_bp=vdd - vsg, vbn=vbn, reference=reference,
                stack_current=current, balun_feed=feed, balun_gate=gate, points=points,
                supply=ibias + reference + current + feed)
