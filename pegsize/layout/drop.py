# ------------------------------------------------------------------------------
# drop.py  supply drop of drawn rows, straps and spines
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from pegsize.layout import rows as rowlib
from pegsize.layout import shapes
from pegsize.layout.magic import LayoutError

# ------------------------------------------------------------------------------
# Kit figures: sheet resistance (ohm/sq) and resistance of one cut (ohm), from
# the resist and contact lines of the Magic tech file, and the cut arrays that
# its GDS output draws (border, cut, space in um)
# ------------------------------------------------------------------------------
SHEET     = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047}
CUT_OHM   = {"via1": 4.5, "via2": 3.41, "via3": 3.41}
CUT_ARRAY = {"via1": (0.055, 0.15, 0.17), "via2": (0.04, 0.2, 0.2), "via3": (0.06, 0.2, 0.2)}
LIMIT_V   = 2e-3


class DropError(ValueError):
    pass


def cuts(layer, width, height):
    """Cuts that the GDS output places in a drawn via of the given size."""
    border, cut, space = CUT_ARRAY[layer]
    count = 1
    for side in (width, height):
        along = math.floor((side - 2 * border + space) / (cut + space) + 1e-9)
        if along < 1:
            raise DropError(f"a {layer} of {width:.3f} x {height:.3f} um holds no cut")
        count *= along
    return count


def via_ohm(layer, width, height):
    return CUT_OHM[layer] / cuts(layer, width, height)


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
class Network:
    def __init__(self):
        self.index = {}
        self.branches = []
        self.sinks = {}

    def node(self, key):
        return self.index.setdefault(key, len(self.index))

    def resistor(self, first, second, ohm):
        if ohm < 0 or not math.isfinite(ohm):
            raise DropError(f"resistance {ohm!r} between {first} and {second}")
        self.branches.append((self.node(first), self.node(second), max(ohm, 1e-6)))

    def chain(self, points, layer, width):
        """Nodes along one straight wire, as (key, position along it), joined in order."""
        ordered = sorted(points, key=lambda point: point[1])
        for (first, start), (second, end) in zip(ordered, ordered[1:]):
            self.resistor(first, second, SHEET[layer] * (end - start) / width)

    def sink(self, key, amps):
        self.sinks[self.node(key)] = self.sinks.get(self.node(key), 0.0) + amps

    def solve(self, ground):
        """Voltage of every node with `ground` at 0 V and the sinks drawing their current."""
        size = len(self.index)
        reference = self.index[ground]
        matrix = np.zeros((size, size))
        for first, second, ohm in self.branches:
            conductance = 1.0 / ohm
            matrix[first, first] += conductance
            matrix[second, second] += conductance
            matrix[first, second] -= conductance
            matrix[second, first] -= conductance
        currents = np.zeros(size)
        for node, amps in self.sinks.items():
            currents[node] -= amps
        keep = [node for node in range(size) if node != reference]
        try:
            solved = np.linalg.solve(matrix[np.ix_(keep, keep)], currents[keep])
        except np.linalg.LinAlgError as error:
            raise DropError("a part of the supply network is joined to no pin") from error
        voltages = np.zeros(size)
        voltages[keep] = solved
        return {key: voltages[node] for key, node in self.index.items()}


# ------------------------------------------------------------------------------
# Drawn supply
# ------------------------------------------------------------------------------
def network(net, planned, spines, strap, finger_amps):
    """The resistive network of one supply net from its pin, the middle of its strap, to
    the source column of every finger that it feeds, with each finger's current drawn
    at the far end of its column."""
    grid = Network()
    pin = ("pin", net)
    ours = [spine for spine in spines if spine.net == net]
    if not ours:
        raise DropError(f"{net} has no spine")
    height = strap.y1 - strap.y0
    middle = (strap.y0 + strap.y1) / 2
    grid.chain([(pin, (strap.x0 + strap.x1) / 2)] + [(("strap", spine.x), spine.x) for spine in ours],
               "metal4", height)

    for number, spine in enumerate(ours):
        top = ("spine", number, middle)
        grid.resistor(("strap", spine.x), top, via_ohm("via3", spine.width - 2 * shapes.VIA_ENCLOSE,
                                                       height - 2 * shapes.VIA_ENCLOSE))
        points = [(top, middle)]
        for row in planned:
            tracks = row.above_tracks()
            if net not in tracks:
                continue
            low, high = tracks[net]
            if not spine.reaches(row.y + low, row.y + high):
                continue
            centre = row.y + (low + high) / 2
            points.append((("spine", number, centre), centre))
            grid.resistor(("spine", number, centre), ("track", row.name, spine.x),
                          via_ohm("via2", spine.width - 2 * rowlib.SPINE_ENCLOSE, high - low - 2 * rowlib.SPINE_ENCLOSE))
        grid.chain(points, "metal3", spine.width)

    column = None
    for row in planned:
        tracks = row.above_tracks()
        if net not in tracks:
            continue
        low, high = tracks[net]
        along = [(("track", row.name, spine.x), spine.x) for spine in ours
                 if spine.reaches(row.y + low, row.y + high)]
        for index, slot in enumerate(row.slots):
            if slot.device is None or slot.source != net:
                continue
            if not along:
                raise DropError(f"row {row.name} feeds {net} but no spine of {net} reaches its track")
            widened = net in row.widened
            x, (x0, x1), (via0, via1) = row.column(index, 1 if slot.source_right else -1, widened)
            joint, end = ("track", row.name, x), ("finger", row.name, index)
            along.append((joint, x))
            column = row.y + (low + high) / 2 - (row.y + row.diff_top)
            via = via_ohm("via1", via1 - via0, high - low - 2 * shapes.VIA_ENCLOSE)
            # the column over the diffusion takes the finger's current evenly, so its
            # far end sits half the column's drop below the top
            over = SHEET["metal1"] * row.w / (x1 - x0 if widened else rowlib.COLUMN_WIDTH) / 2
            grid.resistor(joint, end, via + SHEET["metal1"] * column / (x1 - x0) + over)
            grid.sink(end, finger_amps(slot.device))
        if along:
            grid.chain(along, "metal2", high - low)
    if column is None:
        raise DropError(f"no finger takes its source from {net}")
    return grid, pin


def drops(net, planned, spines, strap, finger_amps):
    """Largest drop from the pin to a finger's source, with the finger, in volts."""
    grid, pin = network(net, planned, spines, strap, finger_amps)
    voltages = grid.solve(pin)
    fingers = {key: abs(value) for key, value in voltages.items() if key[0] == "finger"}
    worst = max(fingers, key=fingers.get)
    return fingers[worst], worst, sum(grid.sinks.values())


# ------------------------------------------------------------------------------
# Currents of the sizing record
# ------------------------------------------------------------------------------
def finger_currents(record_path, found):
    """Current of one finger of each device: the largest drain current that the sizer's
    operating-point proof gives the device at any corner, over its finger count."""
    path = Path(record_path)
    try:
        proof = json.loads(path.read_text())["proof"]
    except FileNotFoundError as error:
        raise DropError(f"no sizing record at {path}") from error
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise DropError(f"{path} holds no operating-point proof") from error
    largest = {}
    for entry in proof.values():
        for name, figures in entry.get("devices", {}).items():
            device = name.split(".")[-1]
            if device in found:
                largest[device] = max(largest.get(device, 0.0), abs(float(figures["id"])))
    missing = [device for device in found if device not in largest]
    if missing:
        raise DropError(f"{path} gives no drain current of {', '.join(sorted(missing))}")

    def amps(device):
        return largest[device] / found[device]["fingers"]
    return amps


def report(cell_name, netlist_path, record_path):
    from pegsize.layout import CELLS, devices

    generator = CELLS[cell_name]
    _, plan = generator.draw(devices(netlist_path, cell_name))
    amps = finger_currents(record_path, plan["found"])
    lines, failed = [], []
    for net, strap in plan["straps"].items():
        drop, (_, row, index), total = drops(net, plan["rows"], plan["spines"], strap, amps)
        ok = drop <= LIMIT_V
        lines.append(f"{net:<4} {total * 1e3:>8.3f} mA {drop * 1e3:>9.3f} mV  {row} finger {index:<3} "
                     f"{LIMIT_V * 1e3:g} mV  {'yes' if ok else 'NO'}")
        if not ok:
            failed.append(f"{net} drops {drop * 1e3:.3f} mV at {row} finger {index}")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pegsize.layout.drop",
                                     description="Supply drop of a drawn cell from its pins to its fingers.")
    parser.add_argument("--kit", required=True, choices=["sky130"])
    parser.add_argument("--cell", default="gilbert")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        lines, failed = report(args.cell, build / "netlist" / args.kit / f"{args.cell}.spice",
                               build / "sizing" / f"{args.kit}.json")
    except (DropError, LayoutError, OSError, ValueError) as error:
        print(f"{args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: supply drop of the drawn straps, spines, tracks and columns at the largest "
          "proof current of each finger")
    print(f"{'net':<4} {'current':>11} {'worst drop':>12}  {'where':<18} {'limit':>6}  ok")
    for line in lines:
        print(line)
    for reason in failed:
        print(f"{args.cell}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
