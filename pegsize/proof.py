# ------------------------------------------------------------------------------
# proof.py  sizer predictions against the ngspice operating point
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path
from typing import NamedTuple


class Tolerance(NamedTuple):
    limit: float
    relative: bool


# device quantities by name, figures by the end of their name
TOLERANCES = {
    "id":   Tolerance(0.05, True),
    "gm":   Tolerance(0.10, True),
    "vov":  Tolerance(0.05, False),
    "_db":  Tolerance(1.0,  False),
    "_ohm": Tolerance(0.10, True),
    "_s":   Tolerance(0.10, True),
    "_a":   Tolerance(0.05, True),
    "_v":   Tolerance(0.02, False),
}

QUANTITIES = ("id", "gm", "vov")
SUFFIXES   = ("_db", "_ohm", "_s", "_a", "_v")
FIGURE     = "figure"


class ProofError(RuntimeError):
    pass


class Row(NamedTuple):
    cell: str
    item: str
    quantity: str
    predicted: float
    measured: float
    deviation: float
    tolerance: float
    ok: bool


def _suffix(name):
    return next((suffix for suffix in SUFFIXES if name.endswith(suffix) and len(name) > len(suffix)), None)


def _key(quantity, item):
    return _suffix(item) if quantity == FIGURE else quantity


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------
def _check_cell(where, name, cell):
    if not isinstance(cell, dict):
        raise ProofError(f"{where}: cell {name} is not an object")
    unknown = set(cell) - {"devices", "figures"}
    if unknown:
        raise ProofError(f"{where}: cell {name} has unknown keys {sorted(unknown)}")
    devices = cell.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise ProofError(f"{where}: cell {name} has no devices")
    figures = cell.get("figures", {})
    if not isinstance(figures, dict):
        raise ProofError(f"{where}: figures of cell {name} are not an object")

    for device, values in devices.items():
        if not isinstance(values, dict) or not values:
            raise ProofError(f"{where}: {name} {device} has no predicted quantity")
        for quantity, value in values.items():
            if quantity not in QUANTITIES:
                raise ProofError(f"{where}: {name} {device} has unknown quantity {quantity!r}")
            if not _finite(value):
                raise ProofError(f"{where}: {name} {device} {quantity} is not a finite number: {value!r}")

    for figure, value in figures.items():
        if _suffix(figure) is None:
            raise ProofError(f"{where}: {name} figure {figure!r} ends in none of {', '.join(SUFFIXES)}")
        if not _finite(value):
            raise ProofError(f"{where}: {name} {figure} is not a finite number: {value!r}")


def read_predictions(path, kit_name):
    """The "proof" section of build/sizing/KIT.json, checked value by value."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path}: no sizing file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProofError(f"{path}: not readable as JSON: {error}") from error

    if not isinstance(data, dict):
        raise ProofError(f"{path}: not a JSON object")
    if data.get("kit") != kit_name:
        raise ProofError(f"{path}: written for kit {data.get('kit')!r}, not {kit_name!r}")
    proof = data.get("proof")
    if not isinstance(proof, dict) or not proof:
        raise ProofError(f"{path}: no proof section")

    for name, cell in proof.items():
        _check_cell(path, name, cell)
    return proof


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def _row(cell, item, quantity, predicted, measured):
    where = f"{cell} {item}" if quantity == FIGURE else f"{cell} {item} {quantity}"
    if not _finite(predicted):
        raise ProofError(f"{where}: prediction is not a finite number: {predicted!r}")
    if not _finite(measured):
        raise ProofError(f"{where}: measured value is not a finite number: {measured!r}")

    rule = TOLERANCES[_key(quantity, item)]
    if rule.relative:
        if predicted == 0:
            raise ProofError(f"{where}: prediction of zero has no relative deviation")
        deviation = (measured - predicted) / abs(predicted)
    else:
        deviation = measured - predicted
    return Row(cell, item, quantity, float(predicted), float(measured), deviation, rule.limit,
               abs(deviation) <= rule.limit)


def compare(cell, predicted, measured):
    """One row for each device quantity and each figure. A miss is a row with ok False, not an error."""
    predicted_devices = predicted.get("devices", {})
    measured_devices = measured.get("devices", {})
    measured_figures = measured.get("figures", {})

    unpredicted = [device for device in measured_devices if device not in predicted_devices]
    if unpredicted:
        raise ProofError(f"{cell}: measured devices without a prediction: {', '.join(unpredicted)}")

    rows = []
    for device, values in predicted_devices.items():
        if not isinstance(measured_devices.get(device), dict):
            raise ProofError(f"{cell} {device}: not measured")
        for quantity, value in values.items():
            if quantity not in QUANTITIES:
                raise ProofError(f"{cell} {device}: unknown quantity {quantity!r}")
            if quantity not in measured_devices[device]:
                raise ProofError(f"{cell} {device} {quantity}: not measured")
            rows.append(_row(cell, device, quantity, value, measured_devices[device][quantity]))

    for figure, value in predicted.get("figures", {}).items():
        if _suffix(figure) is None:
            raise ProofError(f"{cell}: figure {figure!r} ends in none of {', '.join(SUFFIXES)}")
        if figure not in measured_figures:
            raise ProofError(f"{cell} {figure}: not measured")
        rows.append(_row(cell, figure, FIGURE, value, measured_figures[figure]))
    return rows


def worst(rows):
    """Row of each cell with the largest deviation against its tolerance."""
    found = {}
    for row in rows:
        kept = found.get(row.cell)
        if kept is None or abs(row.deviation) / row.tolerance > abs(kept.deviation) / kept.tolerance:
            found[row.cell] = row
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# (scale, unit, decimals) of each quantity
UNITS = {
    "id":   ((1e6, "uA", 1), (1e3, "mA", 3)),
    "gm":   ((1e3, "mS", 2),),
    "vov":  ((1e3, "mV", 1),),
    "_db":  ((1.0, "dB", 2),),
    "_ohm": ((1.0, "ohm", 1),),
    "_s":   ((1e3, "mS", 2),),
    "_a":   ((1e6, "uA", 1), (1e3, "mA", 3)),
    "_v":   ((1.0, "V", 3),),
}

HEADINGS = ("cell", "item", "quantity", "predicted", "measured", "deviation", "limit", "")
NUMERIC  = {"predicted", "measured", "deviation", "limit"}


def _value(key, value, sign=""):
    choices = UNITS[key]
    scale, unit, decimals = choices[0]
    if len(choices) > 1 and abs(value) >= 1e-3:
        scale, unit, decimals = choices[1]
    return f"{value * scale:{sign}.{decimals}f} {unit}"


def _fields(row):
    key = _key(row.quantity, row.item)
    if TOLERANCES[key].relative:
        deviation = f"{100 * row.deviation:+.1f}%"
        limit = f"{100 * row.tolerance:g}%"
    else:
        deviation = _value(key, row.deviation, "+")
        limit = _value(key, row.tolerance)
    return (row.cell, row.item, row.quantity, _value(key, row.predicted), _value(key, row.measured),
            deviation, limit, "" if row.ok else "miss")


def table(rows):
    """The rows of one kit as an aligned text table."""
    lines = [HEADINGS] + [_fields(row) for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADINGS))]
    text = []
    for line in lines:
        cells = [field.rjust(width) if heading in NUMERIC else field.ljust(width)
                 for heading, field, width in zip(HEADINGS, line, widths)]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text) + "\n"


def check(rows):
    """Raise on every row past its tolerance, after the caller has printed the table."""
    missed = [_fields(row) for row in rows if not row.ok]
    if missed:
        raise ProofError(f"{len(missed)} past the tolerance:\n" + "\n".join(
            f"  {cell} {item} {quantity} measured {measured} against {predicted}, {deviation} (limit {limit})"
            for cell, item, quantity, predicted, measured, deviation, limit, _ in missed))
