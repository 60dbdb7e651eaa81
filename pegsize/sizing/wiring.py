# ------------------------------------------------------------------------------
# wiring.py  Gilbert cell wiring allowance and tail-node pole
# ------------------------------------------------------------------------------
import math

from pegsize.sizing import gilbert
from pegsize.sizing.passive import SizingError, kit_value

# allowance entries of [gilbert.wiring] and the nets of the cell that each covers
NETS = {"rf_inputs_ff":      ("RFP", "RFN"),
        "squaring_gates_ff": ("SQP", "SQN"),
        "tail_nodes_ff":     ("TA", "TB"),
        "pair_sources_ff":   ("PS",),
        "outputs_ff":        ("OUTP", "OUTN")}
TAIL_NODES = ("TA", "TB")
COUPLING = "tail_coupling_ff"


class WiringError(SizingError):
    pass


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# ------------------------------------------------------------------------------
# Design request
# ------------------------------------------------------------------------------
def _table(request):
    wanted = request.get("gilbert", {}).get("wiring")
    if not isinstance(wanted, dict):
        raise WiringError("the design request has no [gilbert.wiring] table")
    return wanted


def _capacitance(wanted, key, kit_name):
    if key not in wanted:
        raise WiringError(f"[gilbert.wiring] has no {key}")
    value = kit_value(wanted[key], kit_name)
    if not _number(value) or value < 0:
        raise WiringError(f"[gilbert.wiring] {key} is {value!r}, not a capacitance of 0 fF or more")
    return value / 1e15


def allowance(request, kit_name):
    """Wiring capacitance to VSS that the sizer allows on every named net of one
    cell, in F, from [gilbert.wiring]."""
    wanted = _table(request)
    found = {}
    for key, nets in NETS.items():
        value = _capacitance(wanted, key, kit_name)
        for net in nets:
            found[net] = value
    return found


def coupling(request, kit_name):
    """Capacitance from each tail node to the other nets of the cell, in F,
    that the sizer allows beside its capacitance to VSS."""
    value = _capacitance(_table(request), COUPLING, kit_name)
    return {net: value for net in TAIL_NODES}


def pole_target(request, kit_name):
    """Least tail-node pole in Hz that the request asks for at any corner."""
    value = kit_value(_table(request).get("tail_pole_ghz"), kit_name)
    if not _number(value) or value <= 0:
        raise WiringError(f"[gilbert.wiring] tail_pole_ghz is {value!r}, not a positive frequency")
    return value * 1e9


# ------------------------------------------------------------------------------
# Tail node at maximum gain
# ------------------------------------------------------------------------------
def tail_node(points):
    """Conductance in S and device capacitance in F of the active tail node of a
    cell at maximum gain, from its devices' table points.

    Conductance: gm + gmb + gds of both RF devices of the active pair, whose
    drains sit on the load, and gds of both squaring devices and of the control
    device that share the node. Capacitance: cgs of both RF devices, cdd of both
    squaring devices and of the control device, and for each RF device's source
    junction the device's own cdd - cgd. The tables keep no source-side
    junction, and the drawn RF devices have equal source and drain diffusion.
    Every gate and the control pair's well (PS) are taken as AC grounds,
    because the PMOS tail's drain holds several hundred fF on PS."""
    idle = gilbert.idle_side(points)
    side = "B" if idle == "A" else "A"
    rf = [points[f"MR{side}{index}"] for index in (1, 2)]
    squaring = [points[f"MS{side}{index}"] for index in (1, 2)]
    control = points["MC1" if side == "A" else "MC2"]
    conductance = (sum(point["gm"] + point["gmb"] + point["gds"] for point in rf)
                   + sum(point["gds"] for point in squaring) + control["gds"])
    capacitance = (sum(point["cgs"] + point["cdd"] - point["cgd"] for point in rf)
                   + sum(point["cdd"] for point in squaring) + control["cdd"])
    return {"node": f"T{side}", "conductance_s": conductance, "devices_f": capacitance}


def pole(node, wiring_f):
    """Pole in Hz of a tail node's figures with `wiring_f` of wiring added."""
    if not (isinstance(node, dict) and _number(node.get("conductance_s")) and node["conductance_s"] > 0
            and _number(node.get("devices_f")) and node["devices_f"] > 0):
        raise WiringError(f"tail node figures {node!r} hold no positive conductance and capacitance")
    if not _number(wiring_f) or wiring_f < 0:
        raise WiringError(f"wiring of {wiring_f!r} F on a tail node is no capacitance")
    return node["conductance_s"] / (2 * math.pi * (node["devices_f"] + wiring_f))


def tail_poles(points_by_corner, allowed, coupled):
    """The active tail node at maximum gain at every corner, with its wiring
    allowance to VSS (`allowed`) and to the other nets (`coupled`), both F by
    net, added, by corner."""
    found = {}
    for corner, points in points_by_corner.items():
        node = tail_node(points)
        wiring_f = allowed[node["node"]] + coupled[node["node"]]
        node.update({"wiring_f": wiring_f, "pole_hz": pole(node, wiring_f)})
        found[corner] = node
    return found


def check_tail_pole(poles, target):
    """The corner of the least tail-node pole, and where it falls under `target`
    in Hz the shortfall as a line of the sizing report, or None."""
    if not poles:
        raise WiringError("no corner to check the tail-node pole at")
    garbled = [corner for corner, node in poles.items()
               if not isinstance(node, dict) or not _number(node.get("pole_hz"))]
    if garbled:
        raise WiringError(f"the tail-node pole at {garbled[0]} is {poles[garbled[0]]!r}, not a number")
    worst = min(poles, key=lambda corner: poles[corner]["pole_hz"])
    if not poles[worst]["pole_hz"] >= target:
        return worst, (f"under the {target / 1e9:g} GHz target of the bandwidth budget at {worst}: "
                       f"{poles[worst]['pole_hz'] / 1e9:.2f} GHz")
    return worst, None


def record(request, kit_name, points_by_corner):
    """The allowance by net and the tail-node pole at every corner with the
    allowance added, with the target and whether it holds at every corner.

    A pole under the target is recorded, not refused, because about half of the
    coupling that the drawn control pair puts on the tail nodes lies between the
    contact columns inside the kit's device, and the report states the
    shortfall."""
    allowed = allowance(request, kit_name)
    coupled = coupling(request, kit_name)
    target = pole_target(request, kit_name)
    poles = tail_poles(points_by_corner, allowed, coupled)
    worst, shortfall = check_tail_pole(poles, target)
    return {"allowance_f": allowed, "coupling_f": coupled, "tail_pole_target_hz": target, "tail_pole": poles,
            "worst_corner": worst, "tail_pole_met": shortfall is None, "shortfall": shortfall}
