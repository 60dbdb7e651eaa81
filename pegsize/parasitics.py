# ------------------------------------------------------------------------------
# parasitics.py  drawn wiring of ppf3 and gilbert against the sizer
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path
from typing import NamedTuple

from pegsize import netlist
from pegsize.sizing import wiring

RELATIVE = 0.15
ABSOLUTE_FF = 1.0
_CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_\d\b(.*)$")
_SIZE = re.compile(r"\b([wl])\s*=\s*([-+0-9.eE]+)")
_RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class ParasiticError(ValueError):
    pass


def limit_ff(expected_ff):
    """Largest deviation from an expected capacitance that a comparison lets pass."""
    return max(ABSOLUTE_FF, RELATIVE * abs(expected_ff))


def _farads(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise ParasiticError(f"{path}:{number}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParasiticError(f"{path}:{number}: value {text!r} is not a number")
    return value


def _element(line, pattern, kind, path, number):
    """The two nodes and the value of a capacitor or resistor line."""
    match = pattern.match(line)
    if not match:
        raise ParasiticError(f"{path}:{number}: unreadable {kind} {line!r}")
    first, second, text = match.groups()
    return first, second, _farads(text, path, number)


def level_of(net):
    """Level of a filter net: 0 input, 1 and 2 inner stages, 3 output; None for others."""
    if net in ("INP", "INN"):
        return 0
    if net in netlist.OUTPUTS:
        return netlist.STAGES
    match = re.fullmatch(r"n(\d)_(\d)", net)
    if match and 0 < int(match.group(1)) < netlist.STAGES:
        return int(match.group(1))
    return None


def read(path):
    """Capacitance to VSS of every filter net in fF, and by stage the fringe beside each
    MIM in fF with its plate area in um2."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"no extracted netlist at {path}")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt ppf3") for line in lines):
        raise ParasiticError(f"{path}: no subcircuit ppf3")
    ground, between, plates = {}, {}, []
    for number, line in enumerate(lines, 1):
        if line.startswith("C"):
            first, second, value = _element(line, _CAPACITOR, "capacitor", path, number)
            value *= 1e15
            pair = frozenset((first, second))
            between[pair] = between.get(pair, 0.0) + value
            for net, other in ((first, second), (second, first)):
                if other == "VSS" and level_of(net) is not None:
                    ground[net] = ground.get(net, 0.0) + value
        match = _DEVICE.match(line)
        if match:
            sizes = dict(_SIZE.findall(match.group(3)))
            try:
                area = float(sizes["w"]) * float(sizes["l"])
            except (KeyError, ValueError):
                raise ParasiticError(f"{path}:{number}: no plate size in {line!r}") from None
            plates.append((frozenset(match.groups()[:2]), area))
    nets = [net for net in ("INP", "INN", *[f"n{stage}_{branch}" for stage in (1, 2) for branch in range(4)],
                            *netlist.OUTPUTS)]
    missing = [net for net in nets if net not in ground]
    if missing:
        raise ParasiticError(f"{path}: no capacitance to VSS on {', '.join(missing)}")
    if len(plates) != netlist.STAGES * netlist.BRANCHES:
        raise ParasiticError(f"{path}: {len(plates)} MIM devices, expected 12")
    fringe = {}
    for pair, area in plates:
        stage = max(level_of(net) or 0 for net in pair)
        fringe.setdefault(stage, []).append((between.get(pair, 0.0), area))
    if sorted(fringe) != list(range(1, netlist.STAGES + 1)) or any(len(values) != netlist.BRANCHES
                                                                  for values in fringe.values()):
        raise ParasiticError(f"{path}: the MIM devices are not four in each stage")
    return ground, [fringe[stage] for stage in range(1, netlist.STAGES + 1)]


def summary(ground, fringe):
    levels = {}
    for net, value in ground.items():
        levels.setdefault(level_of(net), []).append(value)
    node = [sum(levels[level]) / len(levels[level]) for level in range(netlist.STAGES + 1)]
    spread = [max(levels[level]) - min(levels[level]) for level in range(netlist.STAGES + 1)]
    values = [[value for value, _ in stage] for stage in fringe]
    return {"node_ff": node, "node_spread_ff": spread,
            "fringe_ff": [sum(stage) / len(stage) for stage in values],
            "fringe_spread_ff": [max(stage) - min(stage) for stage in values],
            "plate_um2": [sum(area for _, area in stage) / len(stage) for stage in fringe]}


def fringe_estimate(estimate, plate_um2):
    """Fringe beside one MIM of the given plate area, by the design request's rule."""
    return estimate["fringe_ff"] + estimate["fringe_ff_um2"] * plate_um2


def compare(drawn, estimate):
    """Deviations of the extraction from the estimate, worst first; raises past the limit."""
    rows = [(f"node level {level}", drawn["node_ff"][level], estimate["node_ff"][level])
            for level in range(netlist.STAGES + 1)]
    rows += [(f"MIM fringe stage {stage}", drawn["fringe_ff"][stage - 1],
              fringe_estimate(estimate, drawn["plate_um2"][stage - 1])) for stage in range(1, netlist.STAGES + 1)]
    rows = [(name, value, expected, value - expected) for name, value, expected in rows]
    rows.sort(key=lambda row: abs(row[3]), reverse=True)
    stale = [row for row in rows if abs(row[3]) > limit_ff(row[2])]
    if stale:
        raise ParasiticError("estimate in the design request is stale: " + ", ".join(
            f"{name} drawn {value:.2f} fF against {expected:.2f} fF" for name, value, expected, _ in stale))
    return rows


# ------------------------------------------------------------------------------
# Gilbert cell
# ------------------------------------------------------------------------------
GROUND = "VSS"
COMPARED = tuple(net for nets in wiring.NETS.values() for net in nets)
INNER = ("TA", "TB", "PS")
# signoff names each piece of a net split by the "rc" extraction NET__PIECE
PIECE = "__"


def _owners(nodes, nets, wires, path):
    """The net of every node: by name (the net itself, or a piece NET__...), or
    through the wire resistors to a node so named. Names compare without case,
    because the extraction writes the cell's inner nets in lower case."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in wires:
        parent[root(first)] = root(second)

    named = {}
    for node in nodes:
        base = node.split(PIECE, 1)[0].upper()
        if base in nets:
            named.setdefault(root(node), {})[base] = node
    joined = [found for found in named.values() if len(found) > 1]
    if joined:
        pieces = sorted(joined[0].values())
        raise ParasiticError(f"{path}: wire resistors join {' and '.join(sorted(joined[0]))} ({', '.join(pieces)})")
    return {node: next(iter(named[root(node)])) if root(node) in named else None for node in nodes}


def read_gilbert(path):
    """Capacitance in fF of every compared net of an extracted gilbert: to VSS,
    and to every other net. With parasitics "rc" a net is split into pieces
    joined by wire resistors, and the capacitors of every piece are summed.

    A node that belongs to no net of the cell is refused where it holds
    capacitance to VSS, because it may be a piece of a compared net."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"no extracted netlist at {path}")
    lines = path.read_text().splitlines()
    header = [line.split() for line in lines if line.lower().startswith(".subckt gilbert ")]
    if not header:
        raise ParasiticError(f"{path}: no subcircuit gilbert")
    nets = {port.upper() for port in header[0][2:]}
    missing = [net for net in COMPARED + (GROUND,) if net not in nets and net not in INNER]
    if missing:
        raise ParasiticError(f"{path}: the subcircuit gilbert has no port {', '.join(missing)}")
    nets |= set(COMPARED)

    capacitors, wires = [], []
    for number, line in enumerate(lines, 1):
        if line.startswith("C"):
            first, second, value = _element(line, _CAPACITOR, "capacitor", path, number)
            capacitors.append((first, second, value * 1e15, number))
        elif line.startswith("R"):
            wires.append(_element(line, _RESISTOR, "wire resistor", path, number))
    if not capacitors:
        raise ParasiticError(f"{path}: no capacitor, so no parasitics were extracted")

    nodes = {node for first, second, *_ in capacitors + wires for node in (first, second)}
    owner = _owners(nodes, nets, wires, path)
    ground, coupled = {}, {}
    for first, second, value, number in capacitors:
        ends = (owner[first], owner[second])
        if ends[0] == ends[1] and ends[0] is not None:
            continue
        for index, (node, net) in enumerate(((first, ends[0]), (second, ends[1]))):
            other = ends[1 - index]
            if net is None:
                if other == GROUND:
                    raise ParasiticError(f"{path}:{number}: node {node} holds {value:.3g} fF to VSS and belongs "
                                         "to no net of the cell")
                continue
            if net not in COMPARED:
                continue
            if other == GROUND:
                ground[net] = ground.get(net, 0.0) + value
            else:
                coupled[net] = coupled.get(net, 0.0) + value
    missing = [net for net in COMPARED if net not in ground]
    if missing:
        raise ParasiticError(f"{path}: no capacitance to VSS on {', '.join(missing)}")
    return ground, {net: coupled.get(net, 0.0) for net in COMPARED}


class WiringRow(NamedTuple):
    net: str
    to: str
    drawn_ff: float
    allowance_ff: float
    over_ff: float
    limit_ff: float


class TailPole(NamedTuple):
    node: str
    wiring_ff: float
    pole_hz: float
    corner: str
    met: bool


OTHER_NETS = "other nets"


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def cell_record(sizing_path):
    """The gilbert_wiring entry of a sizing record: the allowance by net, the
    tail node's figures at every corner and the pole target."""
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise ParasiticError(f"no sizing record at {sizing_path}; make size writes it")
    try:
        found = json.loads(sizing_path.read_text()).get("gilbert_wiring")
    except (json.JSONDecodeError, AttributeError) as error:
        raise ParasiticError(f"{sizing_path} is garbled: {error}") from None
    if not isinstance(found, dict):
        raise ParasiticError(f"{sizing_path} has no gilbert_wiring entry; make size writes it")
    allowed, coupled, poles = found.get("allowance_f"), found.get("coupling_f"), found.get("tail_pole")
    target = found.get("tail_pole_target_hz")
    if not isinstance(allowed, dict) or any(not _finite(allowed.get(net)) for net in COMPARED):
        raise ParasiticError(f"{sizing_path}: gilbert_wiring lacks the allowance of a net of {', '.join(COMPARED)}")
    if not isinstance(coupled, dict) or any(not _finite(coupled.get(net)) for net in wiring.TAIL_NODES):
        raise ParasiticError(f"{sizing_path}: gilbert_wiring lacks the allowance of TA and TB to the other nets")
    if not isinstance(poles, dict) or not poles or not _finite(target):
        raise ParasiticError(f"{sizing_path}: gilbert_wiring lacks the tail node's figures or its pole target")
    return found


def gilbert_rows(ground, coupled, cell_wiring):
    """Every compared net's capacitance to VSS against its allowance, and the
    tail nodes' capacitance to the other nets against theirs, with mirror twins
    on adjacent rows."""
    rows = []

    def add(net, to, drawn, allowance_f):
        allowance = allowance_f * 1e15
        rows.append(WiringRow(net, to, drawn, allowance, drawn - allowance, limit_ff(allowance)))

    for net in COMPARED:
        add(net, GROUND, ground[net], cell_wiring["allowance_f"][net])
        if net == wiring.TAIL_NODES[-1]:
            for node in wiring.TAIL_NODES:
                add(node, OTHER_NETS, coupled[node], cell_wiring["coupling_f"][node])
    return rows


def gilbert_failures(rows):
    """Texts of every row over its allowance past the limit."""
    return [f"{row.net} drawn {row.drawn_ff:.2f} fF to {row.to} against an allowance of {row.allowance_ff:.2f} fF"
            for row in rows if row.over_ff > row.limit_ff]


def tail_poles(ground, coupled, cell_wiring):
    """The pole of each tail node with its drawn wiring in place of the
    allowance, worked at every corner of the record, the least kept.

    The pole counts the node's capacitance to every other net as well as to
    VSS. Those nets are AC grounds (the PS well under the control pair, the
    gates, the outputs and the supplies) or, for the idle tail node, a larger
    capacitance in series, which this counts in full. TB takes TA's device
    figures, since at the opposite full scale it is the active node."""
    target = cell_wiring["tail_pole_target_hz"]
    found = []
    for net in wiring.TAIL_NODES:
        drawn = ground[net] + coupled[net]
        by_corner = {name: wiring.pole(node, drawn / 1e15) for name, node in cell_wiring["tail_pole"].items()}
        corner = min(by_corner, key=by_corner.get)
        found.append(TailPole(net, drawn, by_corner[corner], corner, by_corner[corner] >= target))
    return found


# ------------------------------------------------------------------------------
# Hand estimate of a drawn wire
# ------------------------------------------------------------------------------
# paint layers of the generators and the tech file's type names for them
TECH_TYPES = {"locali": "allli", "metal1": "allm1", "metal2": "allm2", "metal3": "allm3", "metal4": "allm4",
              "metal5": "allm5"}
CUTS = ("viali", "mcon", "via1", "via2", "via3", "via4")
NOMINAL = "()"


def tech_capacitance(path):
    """Area (aF/um2) and fringe (aF/um) capacitance to the substrate of every
    wiring layer, with the line of each, from the extract section of a Magic tech
    file, in the nominal variant that the default style extracts with."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"no Magic tech file at {path}")
    found, inside, active = {}, False, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not inside:
            inside = line.rstrip() == "extract"
            continue
        if line.rstrip() == "end":
            break
        if words[:1] == ["variants"]:
            names = "".join(words[1:]).split(",")
            active = NOMINAL in names or names == ["*"]
            continue
        if active and len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter"):
            kind = "area" if words[0] == "defaultareacap" else "perimeter"
            entry = found.setdefault(words[1], {})
            if kind not in entry:
                try:
                    entry.update({kind: float(words[3]), f"{kind}_line": number})
                except ValueError:
                    raise ParasiticError(f"{path}:{number}: capacitance {words[3]!r} is not a number") from None
    if not inside:
        raise ParasiticError(f"{path} has no extract section")
    return found


def wire_estimate(rects, net, tech):
    """Capacitance to the substrate in fF of one net's painted wiring, taken as
    lying over field: each layer's merged area times its area capacitance and
    its outline times its fringe capacitance. Via cuts hold none of their own.
    Returns the total and each layer's area in um2, outline in um and fF."""
    import klayout.db as db

    regions = {}
    for rect in rects:
        if rect.net != net or rect.layer in CUTS:
            continue
        if rect.layer not in TECH_TYPES:
            raise ParasiticError(f"{net} is painted on {rect.layer}, which has no wiring capacitance here")
        regions.setdefault(rect.layer, db.Region()).insert(
            db.Box(*(round(value * 1000) for value in (rect.x0, rect.y0, rect.x1, rect.y1))))
    if not regions:
        raise ParasiticError(f"no wiring of {net} is painted")
    layers = {}
    for layer, region in regions.items():
        values = tech.get(TECH_TYPES[layer], {})
        if "area" not in values or "perimeter" not in values:
            raise ParasiticError(f"the tech file gives no area and fringe capacitance of {TECH_TYPES[layer]}")
        merged = region.merged()
        area, outline = merged.area() / 1e6, merged.perimeter() / 1e3
        layers[layer] = (area, outline, (area * values["area"] + outline * values["perimeter"]) / 1e3)
    return sum(value for *_, value in layers.values()), layers
