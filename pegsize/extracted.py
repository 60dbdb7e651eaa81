# ------------------------------------------------------------------------------
# extracted.py  extracted cell against its schematic at the operating point
# ------------------------------------------------------------------------------
import json
import math
import os
from pathlib import Path
from typing import NamedTuple

from pegsize import netlist, proofbench, spice
from pegsize.kits import KitError
from pegsize.kits import corners as kit_corners

# Ports in the order of the cell's .subckt line, each with the bench source whose
# current is read as the current into the cell. VSS is the bench ground, so the
# deck places a 0 V source (VSS) in series with it.
CELLS = {
    "gilbert": {
        "ports":    {"RFP": "ERFP", "RFN": "ERFN", "SQP": "ESQP", "SQN": "ESQN", "VCP": "VCP",
                     "VCN": "VCN", "VBP": "VBP", "OUTP": "VOP", "OUTN": "VON", "VDD": "VDD",
                     "VSS": "VSS"},
        "nets":     ("TA", "TB", "PS"),
        "squaring": ("SQP", "SQN"),
        "rails":    {"VSS": ("SQP", "SQN"), "VDD": ("VBP",)},
    },
}

GROUND  = "VSS"
CORNERS = ("tt", "ff_hot")
STATES  = {"zero": "zero control", "maximum": "maximum gain"}

CURRENT_RELATIVE = 0.01
CURRENT_FLOOR_A  = 1e-9
VOLTAGE_V        = 2e-3
MARGIN_V         = 0.1
DROP_V           = 2e-3


class ExtractedError(RuntimeError):
    pass


class Row(NamedTuple):
    item: str
    kind: str
    schematic: float
    extracted: float
    difference: float
    limit: float
    ok: bool


class Margin(NamedTuple):
    device: str
    value: float


class Comparison(NamedTuple):
    corner: str
    state: str
    rows: list
    schematic_margin: Margin
    extracted_margin: Margin
    variant: str = "joined"


# The extraction as signoff writes it, and the same with every resistor at a
# transistor's terminal shorted. Magic joins each terminal at one point of its
# diffusion and reaches the contact column through the diffusion and single
# cuts beside that point, about 90 ohm for a 5 um finger, while a finger's
# current enters along its whole width, its 14 contact cuts in parallel hold
# about 13 ohm on n+ diffusion, and the kit's models already hold the contact
# and extension resistance (rdsw 66 ohm um on nfet_01v8). The limits gate the
# joined netlist. Shorting the terminal resistors also shorts the pieces of the
# rails that the terminal mesh reaches, so the supply drop of the drawing is
# judged by pegsize.layout.drop instead.
VARIANTS = {"extracted": "as extracted", "joined": "transistor terminals joined"}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def read_cell(path, cell):
    """The cell's subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no netlist at {path}")
    try:
        bodies = netlist.read_text(path.read_text(), path)
    except netlist.NetlistError as error:
        raise ExtractedError(str(error)) from error
    found = {name.lower(): body for name, body in bodies.items()}
    if cell.lower() not in found:
        raise ExtractedError(f"{path} has no subcircuit {cell}")
    return found[cell.lower()]


def check_ports(cell, schematic, extracted, path):
    """The extracted port list must equal the schematic's, and both the table's."""
    expected = list(CELLS[cell]["ports"])
    drawn = [port.upper() for port in schematic.ports]
    if drawn != expected:
        raise ExtractedError(f"the schematic's {cell} has ports {' '.join(schematic.ports)}, "
                             f"not {' '.join(expected)}")
    if [port.upper() for port in extracted.ports] != drawn:
        raise ExtractedError(f"{path}: {cell} has ports {' '.join(extracted.ports)}, "
                             f"the schematic {' '.join(schematic.ports)}")


def _terminals(item):
    return (item.nodes + (item.model,))[:2]


def _resistive_net(body, port):
    """Every node that the cell's resistors tie to a port, the port among them."""
    net, grown = {port.upper()}, True
    resistors = [_terminals(item) for item in body.instances if item.name.upper().startswith("R")]
    while grown:
        grown = False
        for first, second in resistors:
            ends = {first.upper(), second.upper()}
            if ends & net and not ends <= net:
                net |= ends
                grown = True
    return net


def gate_fingers(body, ports, kit):
    """Name, model and source node of every transistor whose gate is on one of the ports,
    through the extraction's resistors where the net is split."""
    gates = set()
    for port in ports:
        gates |= _resistive_net(body, port)
    found = []
    for item in body.instances:
        if not item.name.upper().startswith("X") or item.model not in (kit.NFET, kit.PFET):
            continue
        if len(item.nodes) != 4:
            raise ExtractedError(f"{item.name} of {body.name} has {len(item.nodes)} terminals, not d g s b")
        if item.nodes[1].upper() in gates:
            found.append((item.name, item.model, item.nodes[2]))
    return found


def squaring_fingers(body, cell, kit):
    """Name and model of every transistor whose gate is on a squaring input."""
    return [(name, model) for name, model, _ in gate_fingers(body, CELLS[cell]["squaring"], kit)]


def rail_sources(body, cell, kit):
    """Source nodes of the fingers that each supply pin feeds. The extraction may name a
    finger's source as its drain, so the source is the end that the rail's wires reach."""
    found = {}
    drains = {item.name: item.nodes[0] for item in body.instances if len(item.nodes) == 4}
    for rail, ports in CELLS[cell].get("rails", {}).items():
        net = _resistive_net(body, rail)
        sources = set()
        for name, _, source in gate_fingers(body, ports, kit):
            ends = [node for node in (source, drains[name]) if node.upper() in net]
            if not ends:
                raise ExtractedError(f"{name} of {body.name} has no terminal on {rail}")
            sources.update(ends)
        if not sources:
            raise ExtractedError(f"{body.name} has no finger with its gate on {' or '.join(ports)}")
        found[rail] = sorted(sources)
    return found


def terminal_nodes(body, kit):
    """Nodes that a transistor of the body takes as drain, gate, source or body."""
    found = set()
    for item in body.instances:
        if item.name.upper().startswith("X") and item.model in (kit.NFET, kit.PFET):
            found |= {node.upper() for node in item.nodes}
    return found


def joined(text, body, kit):
    """The netlist text with every resistor that ends on a transistor terminal at 1 mohm,
    and the count of such resistors."""
    terminals = terminal_nodes(body, kit) - {port.upper() for port in body.ports}
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("R") and "=" not in words[3] \
                and (words[1].upper() in terminals or words[2].upper() in terminals):
            words[3] = "1e-3"
            line = " ".join(words)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def nodes(body):
    found = {node.upper() for item in body.instances for node in item.nodes}
    return found | {port.upper() for port in body.ports}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _node(node, cell):
    """ngspice vector of a node of the cell under XDUT; a port is the bench's own net."""
    if node.upper() in CELLS[cell]["ports"]:
        return f"v({node.lower()})"
    return f"v(xdut.{node.lower()})"


def _prints(state, cell, kit, fingers, rails=None):
    table = CELLS[cell]
    lines = []
    for rail, sources in (rails or {}).items():
        for index, source in enumerate(sources):
            name = f"{state}_drop_{rail.lower()}_{index}"
            lines += [f"let {name} = abs({_node(source, cell)} - {_node(rail, cell)})", f"print {name}"]
    for port, source in table["ports"].items():
        name = f"{state}_i_{port.lower()}"
        lines += [f"let {name} = -i({source})", f"print {name}"]
    for net in table["nets"]:
        name = f"{state}_v_{net.lower()}"
        lines += [f"let {name} = v(xdut.{net.lower()})", f"print {name}"]
    for index, (device, model) in enumerate(fingers):
        prefix = kit.probe(f"xdut.{device.lower()}", model)
        name = f"{state}_margin_{index}"
        lines += [f"let {name} = abs({prefix}[vds]) - abs({prefix}[vdsat]) - {MARGIN_V:g}", f"print {name}"]
    return lines


def deck(kit, corner, cell, netlist_path, bench, fingers, rails=None):
    """The proof's operating-point bench of the cell, at zero control and at maximum gain."""
    try:
        sources, maximum = proofbench._sources(cell, bench)
    except KeyError as error:
        raise ExtractedError(f"the bench levels hold no {error}") from error
    ports = [port.lower() for port in CELLS[cell]["ports"]]
    lines = [f"* extracted operating point of {cell}"] + kit.header(corner)
    lines.append(f".include {Path(netlist_path).resolve()}")
    lines += sources + [f"{GROUND} {GROUND.lower()} 0 0"]
    lines.append(f"XDUT {' '.join(ports)} {cell}")
    lines += [".control", "op"] + _prints("zero", cell, kit, fingers, rails)
    lines += maximum + ["op"] + _prints("maximum", cell, kit, fingers, rails)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def measured(values, state, cell, fingers, where, rails=None):
    """Port currents, net voltages, finger margins and the largest drop from each supply
    pin to a source of one state from ngspice's values."""
    table = CELLS[cell]
    names = {"currents": {port: f"{state}_i_{port.lower()}" for port in table["ports"]},
             "voltages": {net: f"{state}_v_{net.lower()}" for net in table["nets"]},
             "margins":  {device: f"{state}_margin_{index}" for index, (device, _) in enumerate(fingers)}}
    found = {}
    for group, items in names.items():
        found[group] = {}
        for item, name in items.items():
            if name not in values:
                raise ExtractedError(f"{where}: ngspice printed no {name}")
            found[group][item] = values[name]
    if rails is not None:
        found["drops"] = {}
        for rail, sources in rails.items():
            drops = []
            for index in range(len(sources)):
                name = f"{state}_drop_{rail.lower()}_{index}"
                if name not in values:
                    raise ExtractedError(f"{where}: ngspice printed no {name}")
                drops.append(_number(values[name], name, where))
            if not drops:
                raise ExtractedError(f"{where}: no source on {rail}")
            found["drops"][rail] = max(drops)
    return found


def _number(value, item, side):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ExtractedError(f"{item}: the {side} value {value!r} is no number")
    return float(value)


def least_margin(margins, side):
    """The finger with the least margin."""
    if not margins:
        raise ExtractedError(f"the {side} netlist has no squaring finger")
    device = min(margins, key=lambda name: _number(margins[name], name, side))
    return Margin(device, margins[device])


def compare(schematic, extracted):
    """Rows of every port current and net voltage, extracted against schematic."""
    rows = []
    for kind, group in (("current", "currents"), ("voltage", "voltages")):
        for item in schematic[group]:
            if item not in extracted[group]:
                raise ExtractedError(f"the extracted values hold no {kind} of {item}")
            drawn = _number(schematic[group][item], item, "schematic")
            value = _number(extracted[group][item], item, "extracted")
            difference = value - drawn
            if kind == "voltage":
                limit = VOLTAGE_V
                ok = abs(difference) <= limit
            elif abs(drawn) < CURRENT_FLOOR_A and abs(value) < CURRENT_FLOOR_A:
                limit = CURRENT_FLOOR_A
                ok = True
            else:
                limit = CURRENT_RELATIVE * abs(drawn)
                ok = abs(difference) <= limit
            rows.append(Row(item, kind, drawn, value, difference, limit, ok))
    if "drops" in schematic and "drops" in extracted:
        for rail in schematic["drops"]:
            if rail not in extracted["drops"]:
                raise ExtractedError(f"the extracted values hold no drop on {rail}")
            drawn = _number(schematic["drops"][rail], rail, "schematic")
            value = _number(extracted["drops"][rail], rail, "extracted")
            rows.append(Row(rail, "drop", drawn, value, value - drawn, DROP_V, value <= DROP_V))
    return rows


def check(comparisons):
    """Fails on any item of the joined netlist past its limit."""
    gated = [comparison for comparison in comparisons if comparison.variant == "joined"]
    if not gated:
        raise ExtractedError("no comparison of the joined netlist to judge")
    failed = [f"{comparison.corner} {STATES[comparison.state]} {row.item}"
              for comparison in gated for row in comparison.rows if not row.ok]
    if failed:
        raise ExtractedError(f"{len(failed)} items past their limits: " + ", ".join(failed))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def _scaled(kind, value):
    if kind == "voltage":
        return f"{value:.5f} V"
    if kind == "drop":
        return f"{value * 1e3:.3f} mV"
    if abs(value) < CURRENT_FLOOR_A:
        return f"{value * 1e9:.3f} nA"
    return f"{value * 1e6:.3f} uA"


def _difference(row):
    if row.kind == "drop":
        return f"{row.difference * 1e3:+.3f} mV", f"{row.limit * 1e3:.0f} mV"
    if row.kind == "voltage":
        return f"{row.difference * 1e3:+.2f} mV", f"{row.limit * 1e3:.0f} mV"
    limit = f"{100 * CURRENT_RELATIVE:.0f} %"
    if abs(row.extracted) < CURRENT_FLOOR_A and abs(row.schematic) < CURRENT_FLOOR_A:
        limit = f"{CURRENT_FLOOR_A * 1e9:.0f} nA floor"
    if abs(row.schematic) < CURRENT_FLOOR_A:
        return f"{row.difference * 1e9:+.3f} nA", limit
    return f"{100 * row.difference / abs(row.schematic):+.3f} %", limit


def table(comparison, cell):
    judged = "" if comparison.variant == "joined" else ", printed and not judged"
    lines = [f"{cell} at {comparison.corner}, {STATES[comparison.state]}, {VARIANTS[comparison.variant]}{judged}",
             f"{'item':<10} {'schematic':>14} {'extracted':>14} {'difference':>13} {'limit':>11} {'ok':>3}"]
    for row in comparison.rows:
        difference, limit = _difference(row)
        item = {"current": f"I({row.item})", "voltage": f"V({row.item})", "drop": f"drop {row.item}"}[row.kind]
        lines.append(f"{item:<10} {_scaled(row.kind, row.schematic):>14} {_scaled(row.kind, row.extracted):>14} "
                     f"{difference:>13} {limit:>11} {'yes' if row.ok else 'NO':>3}")
    schematic, extracted = comparison.schematic_margin, comparison.extracted_margin
    lines.append(f"tail-node margin, VDS - VDSAT - {MARGIN_V:g} V: schematic {schematic.value * 1e3:.1f} mV "
                 f"({schematic.device}), extracted {extracted.value * 1e3:.1f} mV ({extracted.device}), "
                 f"difference {(extracted.value - schematic.value) * 1e3:+.1f} mV")
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _corner(kit, name):
    try:
        found = kit_corners(kit)
    except KitError as error:
        raise ExtractedError(str(error)) from error
    corner = next((corner for corner in found if corner["name"] == name), None)
    if corner is None:
        raise ExtractedError(f"kit {kit.NAME} has no corner {name}")
    return corner


def prepare(kit, cell, schematic_path, extracted_path):
    """Both netlists read and checked, with the squaring fingers of each."""
    if cell not in CELLS:
        raise ExtractedError(f"no port and net table for {cell}; there is one for {', '.join(CELLS)}")
    schematic = read_cell(schematic_path, cell)
    extracted = read_cell(extracted_path, cell)
    check_ports(cell, schematic, extracted, extracted_path)
    missing = [net for net in CELLS[cell]["nets"] if net not in nodes(extracted)]
    if missing:
        raise ExtractedError(f"{extracted_path}: {cell} has no net {', '.join(missing)}")
    fingers = {"schematic": squaring_fingers(schematic, cell, kit),
               "extracted": squaring_fingers(extracted, cell, kit)}
    for side, found in fingers.items():
        if not found:
            raise ExtractedError(f"the {side} {cell} has no squaring finger (no gate on "
                                 f"{' or '.join(CELLS[cell]['squaring'])})")
    rails = {"schematic": rail_sources(schematic, cell, kit), "extracted": rail_sources(extracted, cell, kit)}
    return fingers, rails


def run(kit, cell, schematic_path, extracted_path, levels, corner_names, folder):
    """Comparisons of every corner, control state and variant, schematic against extraction.
    `levels` maps each corner to its bench levels."""
    corner_names = list(dict.fromkeys(corner_names))
    if not corner_names:
        raise ExtractedError("no corner to run")
    fingers, rails = prepare(kit, cell, schematic_path, extracted_path)
    fingers["joined"] = fingers["extracted"]
    rails["joined"] = rails["extracted"]
    text, _ = joined(Path(extracted_path).read_text(), read_cell(extracted_path, cell), kit)
    joined_path = Path(folder) / f"{cell}_joined.spice"
    joined_path.parent.mkdir(parents=True, exist_ok=True)
    joined_path.write_text(text)
    paths = {"schematic": schematic_path, "extracted": extracted_path, "joined": joined_path}
    jobs, keys = [], []
    for name in corner_names:
        corner = _corner(kit, name)
        if name not in levels:
            raise ExtractedError(f"no bench levels at {name}")
        for side, path in paths.items():
            text = deck(kit, corner, cell, path, levels[name], fingers[side], rails[side])
            jobs.append((text, Path(folder) / name / side, kit, "op"))
            keys.append((name, side))
    try:
        outputs = spice.run_many(jobs, min(len(jobs), os.cpu_count() or 1))
    except spice.SpiceError as error:
        raise ExtractedError(str(error)) from error
    values = dict(zip(keys, outputs))

    comparisons = []
    for name in corner_names:
        for state in STATES:
            # the joined netlist shorts the terminal mesh into the rail as well, so its
            # drop says nothing and the drawn straps' drop stands in for it
            found = {side: measured(values[(name, side)], state, cell, fingers[side],
                                    f"{cell} {side} at {name}", None if side == "joined" else rails[side])
                     for side in paths}
            for variant in VARIANTS:
                rows = compare(found["schematic"], found[variant])
                comparisons.append(Comparison(name, state, rows,
                                              least_margin(found["schematic"]["margins"], "schematic"),
                                              least_margin(found[variant]["margins"], variant), variant))
    return comparisons


def bench_levels(sizing_path, corner_names=CORNERS):
    """The proof's bench levels with the sizer's own bias and output levels of each corner
    (at tt they are the proof's), so that the cell sits at that corner's operating point."""
    path = Path(sizing_path)
    try:
        record = json.loads(path.read_text())
        bench, points = record["bench"], record["operating_points"]
    except FileNotFoundError as error:
        raise ExtractedError(f"no sizing record at {path}") from error
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ExtractedError(f"{path} holds no bench levels or operating points") from error
    levels = {}
    for name in corner_names:
        try:
            zero, maximum = points[f"{name}/zero"], points[f"{name}/max"]
            levels[name] = dict(bench, v_rf=zero["bias"]["v_rf"], v_sq=zero["bias"]["v_sq"],
                                v_bp=zero["bias"]["v_bp"], v_out=zero["gilbert"]["v_out"],
                                v_out_fs=maximum["gilbert"]["v_out"])
        except (KeyError, TypeError) as error:
            raise ExtractedError(f"{path} holds no operating point {error} at {name}") from error
    return levels


def run_build(kit, cell, build, extracted_path, corner_names=CORNERS):
    """The comparison on the schematic netlist and sizing record of a build folder."""
    build = Path(build)
    levels = bench_levels(build / "sizing" / f"{kit.NAME}.json", corner_names)
    schematic_path = build / "netlist" / kit.NAME / f"{cell}.spice"
    folder = build / "runs" / "extracted" / kit.NAME / cell
    return run(kit, cell, schematic_path, extracted_path, levels, corner_names, folder)
