# ------------------------------------------------------------------------------
# gilbert.py  Gilbert cell layout
# ------------------------------------------------------------------------------
import json
from pathlib import Path

from pegsize.layout import rows, shapes
from pegsize.layout.magic import Cell, Label, LayoutError, Rect, snap
from pegsize.layout.rows import Row, Slot, Spine

PORTS = ["RFP", "RFN", "SQP", "SQN", "VCP", "VCN", "VBP", "OUTP", "OUTN", "VDD", "VSS"]
PROBED = ["TA", "TB", "PS"]

# quads as ((A1, A2), (B1, B2)), each pair on one tail node
RF_QUAD = (("MRA1", "MRA2"), ("MRB1", "MRB2"))
SQ_QUAD = (("MSA1", "MSA2"), ("MSB1", "MSB2"))
PAIR = ("MC1", "MC2")
TAIL = "MT"
PAIR_ROWS = 2
TAIL_ROWS = 6

# the cell reads the same mirrored about x = 0 with these nets swapped
MIRROR = {"RFP": "RFN", "RFN": "RFP", "SQP": "SQN", "SQN": "SQP", "OUTP": "OUTN", "OUTN": "OUTP"}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
ROW_GAP      = 0.6
RING_GAP     = 2.4
EDGE         = 2.4
STRAP        = 1.6
SUPPLY_STRAP = 2.4
PORT         = 0.4
TAIL_NODE    = 0.6
SUPPLY       = 1.2

# spines right of the axis as (net, x, width); the left side holds the mirror image
SPINES = [("VSS",  0.0, SUPPLY_STRAP),
          ("TA",   5.7, TAIL_NODE),
          ("TB",   7.1, TAIL_NODE),
          ("OUTP", 8.2, 0.4),
          ("RFN",  9.0, 0.4),
          ("SQN",  9.8, 0.4),
          ("VSS", 11.2, STRAP),
          ("PS",   0.0, SUPPLY),
          ("PS",   2.6, SUPPLY),
          ("VCP",  4.0, 0.4),
          ("VCN",  4.7, 0.4),
          ("VBP",  9.0, 0.4),
          ("VDD", 12.5, STRAP),
          ("PS",  16.5, SUPPLY),
          ("VDD", 20.5, STRAP),
          ("PS",  24.5, SUPPLY),
          ("VDD", 28.5, STRAP)]

# spines that run to the bottom or the top edge for their port
TO_BOTTOM = {"RFP", "RFN", "SQP", "SQN", "OUTP", "OUTN", "VSS"}
TO_TOP = {"VCP", "VCN", "VBP", "VDD"}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mirrored(net):
    return MIRROR.get(net, net)


def transistors(devices):
    """Name without the netlist's X, model, nodes (d, g, s, b), width, length and fingers."""
    found = {}
    for name, model, nodes, sizes in devices:
        if model not in rows.KINDS:
            raise LayoutError(f"{name}: no layout for model {model}")
        if len(nodes) != 4:
            raise LayoutError(f"{name}: {len(nodes)} nodes, a transistor has 4")
        if sizes.get("nf", 1) != 1:
            raise LayoutError(f"{name}: nf {sizes['nf']}, the cell draws one-finger devices")
        try:
            count = float(sizes.get("m", 1))
            fingers = int(round(count))
            if fingers < 1 or abs(count - fingers) > 1e-9:
                raise ValueError(f"m {count:g}")
            found[name[1:] if name.upper().startswith("X") else name] = {
                "model": model, "nodes": tuple(nodes), "w": float(sizes["w"]), "l": float(sizes["l"]),
                "fingers": fingers}
        except (KeyError, ValueError) as error:
            raise LayoutError(f"{name}: no size {error}") from None
    needed = [name for pair in RF_QUAD + SQ_QUAD for name in pair] + list(PAIR) + [TAIL]
    missing = [name for name in needed if name not in found]
    if missing:
        raise LayoutError(f"the gilbert netlist lacks {', '.join(missing)}")
    return found


def group_size(found, names):
    sizes = {(found[name]["model"], found[name]["w"], found[name]["l"], found[name]["fingers"]) for name in names}
    if len(sizes) != 1:
        raise LayoutError(f"{', '.join(names)} differ in model or size, so they cannot share rows")
    return sizes.pop()


def make_row(name, order, found, rail, above, below, widths, widened=()):
    """A row of the given device order with a dummy at each end."""
    model, w, l = (found[order[0]][key] for key in ("model", "w", "l"))
    names = [None] + list(order) + [None]
    count = len(names)
    slots = []
    for index, device in enumerate(names):
        right = index - (count - 1) / 2 > 0
        if device is None:
            slots.append(Slot(None, rail, rail, rail, right))
            continue
        drain, gate, source, body = found[device]["nodes"]
        tap = rail
        if body != tap:
            raise LayoutError(f"{device}: body on {body}, but row {name} is tapped to {tap}")
        slots.append(Slot(device, drain, gate, source, right))
    return Row(name, model, w, l, rail, slots, above, below, widths, tuple(widened))


def plan_rows(found):
    _, _, _, rf_fingers = group_size(found, [name for pair in RF_QUAD for name in pair])
    _, _, _, sq_fingers = group_size(found, [name for pair in SQ_QUAD for name in pair])
    _, _, _, pair_fingers = group_size(found, PAIR)

    wide = {"TA": TAIL_NODE, "TB": TAIL_NODE, "VSS": SUPPLY, "PS": SUPPLY, "VDD": SUPPLY}
    planned = []
    # The P and N tracks of a quad's upper row take the other order, so that each
    # net of a pair has the same wire in the quad as its twin.
    for index, order in enumerate(rows.cross_coupled(*SQ_QUAD, sq_fingers)):
        planned.append(make_row(f"sq{index + 1}", order, found, "VSS", ["VSS", "TA", "TB"],
                                alternated(["SQP", "SQN"], index), dict(wide, VSS=STRAP), ["VSS"]))
    for index, order in enumerate(rows.cross_coupled(*RF_QUAD, rf_fingers)):
        planned.append(make_row(f"rf{index + 1}", order, found, "VSS",
                                ["TA", "TB"] + alternated(["OUTN", "OUTP"], index) + ["VSS"],
                                alternated(["RFP", "RFN"], index), dict(wide, VSS=shapes.VIA)))
    for index, order in enumerate(rows.interdigitated(*PAIR, pair_fingers, PAIR_ROWS)):
        planned.append(make_row(f"pair{index + 1}", order, found, "PS", ["TA", "TB", "PS"], ["VCP", "VCN"], wide))
    for index, order in enumerate(rows.balanced(TAIL, found[TAIL]["fingers"], TAIL_ROWS)):
        planned.append(make_row(f"tail{index + 1}", order, found, "VDD", ["PS", "VDD"], ["VBP"], wide, ["VDD"]))
    return planned


def alternated(pair, index):
    return list(pair) if index % 2 == 0 else list(pair[::-1])


def stack(planned):
    """Row origins from the bottom up, with room for the substrate ring between the
    n rows and the p rows."""
    cursor = 0.0
    for index, row in enumerate(planned):
        if index and row.kind != planned[index - 1].kind:
            cursor += RING_GAP - ROW_GAP
        row.y = snap(cursor - row.bottom)
        cursor = row.y + row.top + ROW_GAP
    return planned


def draw_ring(cell, planned, spines, bottom):
    """p-tap ring around the n rows on the line of the outer VSS spines, tied to them
    at every n row and at the corners."""
    n_rows = [row for row in planned if row.kind == "n"]
    x = max(spine.x for spine in spines if spine.net == "VSS")
    low = (bottom + SUPPLY_STRAP + n_rows[0].y + n_rows[0].bottom) / 2
    above = next(row for row in planned if row.kind == "p")
    high = (n_rows[-1].y + n_rows[-1].top + above.y + above.bottom) / 2
    shapes.tap_ring(cell, "p", -x, low, x, high, "VSS")
    levels = [low, high] + [row.y + (row.diff_bottom + row.diff_top) / 2 for row in n_rows]
    for side in (-x, x):
        for y in levels:
            shapes.ring_tie(cell, side, y, "VSS")
    return snap(low), snap(high)


# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
def track_extent(planned, net):
    """Lowest and highest absolute y of the net's tracks."""
    levels = []
    for row in planned:
        tracks = {**row.above_tracks(), **row.below_tracks()}
        if net in tracks:
            low, high = tracks[net]
            levels += [row.y + low, row.y + high]
    if not levels:
        raise LayoutError(f"net {net} has no track")
    return min(levels), max(levels)


def plan_spines(planned, bottom, top):
    """Spines of every net; the twins of a pair take the extent of both, so that each
    has the same wire."""
    spines = []
    for net, x, width in SPINES:
        for side in ((1,) if x == 0 else (1, -1)):
            name = net if side == 1 else mirrored(net)
            extents = [track_extent(planned, item) for item in {name, mirrored(name)}]
            low, high = min(low for low, _ in extents), max(high for _, high in extents)
            if name in TO_BOTTOM:
                low = bottom
            if name in TO_TOP:
                high = top
            spines.append(Spine(name, snap(side * x), snap(low), snap(high), width))
    rows.check_spines(spines)
    rows.check_reach(planned, spines)
    return spines


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw(devices):
    found = transistors(devices)
    planned = stack(plan_rows(found))
    bottom = snap(min(row.y + row.bottom for row in planned) - EDGE)
    top = snap(max(row.y + row.top for row in planned) + EDGE)
    spines = plan_spines(planned, bottom, top)
    cell = Cell("gilbert")

    for row in planned:
        rows.draw_row(cell, row, spines)
    for group in ("pair", "tail"):
        rows.well(cell, [row for row in planned if row.name.startswith(group)],
                  "PS" if group == "pair" else "VDD")
    rows.draw_spines(cell, spines, planned)
    draw_ring(cell, planned, spines, bottom)
    straps = draw_straps(cell, planned, spines, bottom, top)
    draw_labels(cell, planned, spines, straps)
    return cell, {"rows": planned, "spines": spines, "straps": straps, "bottom": bottom, "top": top,
                  "found": found}


def draw_straps(cell, planned, spines, bottom, top):
    """Supply straps on metal4 along the bottom (VSS) and top (VDD) edges."""
    straps = {}
    for net, y0, y1 in (("VSS", bottom, bottom + SUPPLY_STRAP), ("VDD", top - SUPPLY_STRAP, top)):
        reach = max(abs(spine.x) + spine.width / 2 for spine in spines if spine.net == net)
        cell.paint("metal4", -reach, y0, reach, y1, net)
        straps[net] = Rect("metal4", snap(-reach), snap(y0), snap(reach), snap(y1), net)
        for spine in spines:
            if spine.net == net:
                shapes.via_area(cell, "via3", spine.x - spine.width / 2, y0, spine.x + spine.width / 2, y1, net)
    return straps


def draw_labels(cell, planned, spines, straps):
    for index, port in enumerate(PORTS, 1):
        if port in straps:
            cell.labels.append(Label(port, "metal4", straps[port], index))
            continue
        edge = [spine for spine in spines if spine.net == port]
        if not edge:
            raise LayoutError(f"port {port} has no spine")
        spine = min(edge, key=lambda item: abs(item.x))
        y = spine.y0 if port in TO_BOTTOM else spine.y1 - PORT
        cell.labels.append(Label(port, "metal3", Rect("metal3", snap(spine.x - PORT / 2), snap(y),
                                                      snap(spine.x + PORT / 2), snap(y + PORT), port), index))

    # probed nets on a track of the row where they matter most
    for net, row_name in (("TA", "rf1"), ("TB", "rf1"), ("PS", "pair1")):
        row = next(row for row in planned if row.name == row_name)
        low, high = row.above_tracks()[net]
        x = row.slot_x(0)
        cell.labels.append(Label(net, "metal2", Rect("metal2", snap(x - PORT / 2), snap(row.y + low),
                                                     snap(x + PORT / 2), snap(row.y + high), net)))


# ------------------------------------------------------------------------------
# Placement record
# ------------------------------------------------------------------------------
GROUPS = [("rf_quad", [name for pair in RF_QUAD for name in pair], "rf"),
          ("squaring_quad", [name for pair in SQ_QUAD for name in pair], "sq"),
          ("control_pair", list(PAIR), "pair"),
          ("pmos_tail", [TAIL], "tail")]


def placement(planned, netlist_path):
    groups = []
    for name, devices, prefix in GROUPS:
        members = [row for row in planned if row.name.startswith(prefix)]
        groups.append({"name": name, "devices": devices,
                       "rows": [{"name": row.name, "y": row.y, "rail": row.rail,
                                 "slots": [{"device": slot.device, "x": row.slot_x(index), "w": row.w, "l": row.l}
                                           for index, slot in enumerate(row.slots)]}
                                for row in members]})
    return {"cell": "gilbert", "netlist": str(netlist_path), "groups": groups}


def write_placement(planned, netlist_path, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(placement(planned, netlist_path), indent=1) + "\n")
