# ------------------------------------------------------------------------------
# placement.py  centroids, dummies and sizes of matched rows
# ------------------------------------------------------------------------------
import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from pegsize import layout, netlist

CENTROID_LIMIT = 0.005   # um between any two centroids of a group
WIDTH_LIMIT    = 0.001   # um on a device's total width and on each finger
LENGTH_LIMIT   = 0.001   # um on each finger's length

# Sums of cell coordinates pick up float noise near 1e-12 um, so each limit
# is widened by a margin far below the drawing grid.
MARGIN = 1e-9


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    row: str
    x: float
    y: float
    w: float
    l: float


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def load(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"no placement record at {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlacementError(f"{path} is not JSON: {error}") from None


def _field(item, key, where):
    if not isinstance(item, dict) or key not in item:
        raise PlacementError(f"{where}: no {key}")
    return item[key]


def _text(item, key, where):
    value = _field(item, key, where)
    if not isinstance(value, str) or not value:
        raise PlacementError(f"{where}: {key} is not a name: {value!r}")
    return value


def _number(item, key, where, positive=False):
    value = _field(item, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlacementError(f"{where}: {key} is not a number: {value!r}")
    if positive and value <= 0:
        raise PlacementError(f"{where}: {key} is not positive: {value!r}")
    return float(value)


def _list(item, key, where):
    value = _field(item, key, where)
    if not isinstance(value, list) or not value:
        raise PlacementError(f"{where}: {key} is empty or not a list")
    return value


def groups(record):
    """Each group as (name, fingers of each device, (row, first, last) of each row)."""
    parsed, owner = [], {}
    for index, group in enumerate(_list(record, "groups", "record")):
        name = _text(group, "name", f"group {index}")
        members = _list(group, "devices", f"group {name}")
        for device in members:
            if not isinstance(device, str) or not device:
                raise PlacementError(f"group {name}: device {device!r} is not a name")
            if device in owner:
                raise PlacementError(f"{device} is listed in group {owner[device]} and in group {name}")
            owner[device] = name

        fingers, ends = {device: [] for device in members}, []
        for row in _list(group, "rows", f"group {name}"):
            row_name = _text(row, "name", f"group {name}")
            where = f"row {row_name}"
            y = _number(row, "y", where)
            _text(row, "rail", where)
            slots = _list(row, "slots", where)
            for position, slot in enumerate(slots):
                spot = f"{where} slot {position}"
                device = _field(slot, "device", spot)
                finger = Finger(row_name, _number(slot, "x", spot), y,
                                _number(slot, "w", spot, positive=True), _number(slot, "l", spot, positive=True))
                if device is None:
                    continue
                if not isinstance(device, str) or device not in fingers:
                    raise PlacementError(f"{spot}: {device!r} is not a device of group {name}")
                fingers[device].append(finger)
            ends.append((row_name, slots[0]["device"], slots[-1]["device"]))

        for device, found in fingers.items():
            if not found:
                raise PlacementError(f"group {name}: {device} has no finger in the group's rows")
        parsed.append((name, fingers, ends))
    return parsed


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def netlist_sizes(path, cell):
    """Size parameters of each device of a cell, named without the leading X."""
    sizes = {}
    for name, _, _, values in layout.devices(path, cell):
        sizes[name[1:] if name.upper().startswith("X") else name] = values
    return sizes


def _expected(device, sizes):
    """Finger count, finger width and length of a device in the netlist."""
    if device not in sizes:
        raise PlacementError(f"{device} is not in the netlist")
    values = sizes[device]
    for key in ("w", "l"):
        if not values.get(key, 0) > 0:
            raise PlacementError(f"{device}: the netlist gives no positive {key}")
    count = values.get("m", 1) * values.get("nf", 1)
    if count != int(count) or count < 1:
        raise PlacementError(f"{device}: m times nf in the netlist is {count:g}, not a whole count")
    return int(count), values["w"], values["l"]


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
def check(record, sizes):
    """Table rows of every device and the list of failures; raises PlacementError
    when the record or the netlist cannot be checked."""
    rows, failures = [], []
    for name, fingers, ends in groups(record):
        # row ends
        for row_name, first, last in ends:
            if first is not None:
                failures.append(f"row {row_name}: begins with {first}, not a dummy")
            if last is not None:
                failures.append(f"row {row_name}: ends with {last}, not a dummy")

        # sizes of each device
        centroids, members = {}, []
        for device, found in fingers.items():
            count, width, length = _expected(device, sizes)
            # A finger can be drawn at a whole multiple of the netlist's width, as in
            # bb_mux, so each finger counts as that many netlist fingers.
            drawn_count = 0
            for finger in found:
                spot = f"{device}: finger at x {finger.x:g} um of row {finger.row}"
                multiple = max(1, round(finger.w / width))
                drawn_count += multiple
                if abs(finger.w - multiple * width) > WIDTH_LIMIT + MARGIN:
                    failures.append(f"{spot} is {finger.w:g} um wide, not a whole multiple "
                                    f"of the netlist's {width:g} um")
                if abs(finger.l - length) > LENGTH_LIMIT + MARGIN:
                    failures.append(f"{spot} has l {finger.l:g} um, {length:g} um in the netlist")

            drawn_width = math.fsum(finger.w for finger in found)
            if drawn_count != count:
                failures.append(f"{device}: finger count {drawn_count} drawn, {count} in the netlist "
                                f"(fingers of {width:g} um)")
            if abs(drawn_width - count * width) > WIDTH_LIMIT + MARGIN:
                failures.append(f"{device}: total width {drawn_width:g} um drawn, "
                                f"{count * width:g} um in the netlist")

            centroids[device] = (math.fsum(finger.x for finger in found) / len(found),
                                 math.fsum(finger.y for finger in found) / len(found))
            members.append({"group": name, "device": device, "slots": len(found),
                            "fingers": (drawn_count, count), "width": (drawn_width, count * width),
                            "centroid": centroids[device]})

        # largest distance of any pair
        pairs = [(math.dist(centroids[first], centroids[second]), first, second)
                 for first, second in itertools.combinations(centroids, 2)]
        distance, first, second = max(pairs, default=(0.0, None, None))
        if distance > CENTROID_LIMIT + MARGIN:
            failures.append(f"group {name}: centroids of {first} and {second} are {distance * 1e3:.1f} nm apart, "
                            f"the limit is {CENTROID_LIMIT * 1e3:g} nm")
        for member in members:
            member["distance_nm"] = distance * 1e3
        rows += members
    return rows, failures


def table(rows):
    lines = []
    for name, members in itertools.groupby(rows, key=lambda row: row["group"]):
        members = list(members)
        lines += [f"group {name}",
                  f"  {'device':<8} {'fingers':>9} {'slots':>6} {'width um':>17} {'x um':>10} {'y um':>10}"]
        for row in members:
            fingers = "{}/{}".format(*row["fingers"])
            width = "{:.3f}/{:.3f}".format(*row["width"])
            x, y = row["centroid"]
            lines.append(f"  {row['device']:<8} {fingers:>9} {row['slots']:>6} {width:>17} {x:>10.4f} {y:>10.4f}")
        lines.append(f"  largest centroid distance {members[0]['distance_nm']:.1f} nm")
    return lines


def run(path, netlist_path=None):
    """Cell name, table rows and failures of one placement record."""
    record = load(path)
    cell = _text(record, "cell", "record")
    netlist_path = Path(netlist_path or _text(record, "netlist", "record"))
    try:
        sizes = netlist_sizes(netlist_path, cell)
    except netlist.NetlistError as error:
        raise PlacementError(str(error)) from None
    rows, failures = check(record, sizes)
    return cell, rows, failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pegsize.layout.placement",
                                     description="Check the centroids, dummies and sizes of matched rows "
                                                 "against the cell's netlist.")
    parser.add_argument("records", nargs="+", metavar="RECORD", help="placement record (JSON)")
    parser.add_argument("--netlist", help="netlist to read instead of the record's")
    args = parser.parse_args(argv)

    status = 0
    for path in args.records:
        try:
            cell, rows, failures = run(path, args.netlist)
        except PlacementError as error:
            print(f"placement check of {path}: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(table(rows)))
        if failures:
            print(f"placement check of {cell}: fail")
            print("\n".join(f"  {failure}" for failure in failures))
            status = 1
        else:
            print(f"placement check of {cell}: pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
