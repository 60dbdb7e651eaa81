# ------------------------------------------------------------------------------
# passives.py  resistor and capacitor values read from the kit
# ------------------------------------------------------------------------------
import os
from pathlib import Path

from pegsize import spice
from pegsize.kits import corners as kit_corners

FREQUENCY = 1e9


def _deck(kit, corner, resistors, capacitors):
    lines = [f"* passive values at {corner['name']}"] + kit.header(corner)
    for index, (width, length) in enumerate(resistors):
        lines.append(f"Vr{index} r{index} 0 dc 1 ac 0")
        lines.append(kit.resistor(f"Xr{index}", f"r{index}", "0", width, length))
        lines.append(f"Vp{index} p{index} 0 dc 0 ac 1")
        lines.append(kit.resistor(f"Xp{index}", f"p{index}", f"p{index}", width, length))
    for index, (width, length) in enumerate(capacitors):
        lines.append(f"Vc{index} c{index} 0 dc 0 ac 1")
        lines.append(kit.capacitor(f"Xc{index}", f"c{index}", "0", width, length))
    lines += [".control", "op"]
    for index in range(len(resistors)):
        lines.append(f"let r_{index} = 1/(-i(Vr{index}))")
        lines.append(f"print r_{index}")
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in range(len(resistors)):
        lines.append(f"let p_{index} = imag(-i(Vp{index}))/(2*pi*{FREQUENCY:g})")
        lines.append(f"print p_{index}")
    for index in range(len(capacitors)):
        lines.append(f"let c_{index} = imag(-i(Vc{index}))/(2*pi*{FREQUENCY:g})")
        lines.append(f"print c_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(kit, resistors, capacitors, build=Path("build"), workers=None, project=Path(".")):
    """Resistance, parasitic capacitance and capacitance of each geometry at every corner.

    Returns {corner: {"r": [ohm], "rpar": [F], "c": [F]}}, one ngspice process a corner."""
    resistors = [tuple(geometry) for geometry in resistors]
    capacitors = [tuple(geometry) for geometry in capacitors]
    found = kit_corners(kit, project)
    jobs = [(_deck(kit, corner, resistors, capacitors),
             Path(build) / "runs" / "passives" / kit.NAME / corner["name"], kit, "passives")
            for corner in found]
    results = spice.run_many(jobs, workers or os.cpu_count())
    table = {}
    for corner, values in zip(found, results):
        try:
            table[corner["name"]] = {
                "r": [values[f"r_{index}"] for index in range(len(resistors))],
                "rpar": [values[f"p_{index}"] for index in range(len(resistors))],
                "c": [values[f"c_{index}"] for index in range(len(capacitors))]}
        except KeyError as error:
            raise spice.SpiceError(f"passives at {corner['name']}: no value {error} in the log") from error
        for key, numbers in table[corner["name"]].items():
            if any(not number > 0 for number in numbers):
                raise spice.SpiceError(f"passives at {corner['name']}: {key} not positive: {numbers}")
    return table
