# ------------------------------------------------------------------------------
# gainctl.py  gain range and feedthrough over the control grid
# ------------------------------------------------------------------------------
import sys
from itertools import product

import numpy as np

from pegsize.measure import command_line, wrdata
from pegsize.measure.wrdata import BenchError

DATA_FILE    = "gainctl.dat"
VECTORS      = ["frequency", "vci", "vcq", "vout"]
GRID         = (-1.0, -0.5, 0.0, 0.5, 1.0)
ZERO         = (0.0, 0.0)
FREQUENCY_HZ = 1.0e9
TOLERANCE    = 1e-6


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def grid_value(value):
    """The grid value within TOLERANCE of a control setting, or None."""
    for point in GRID:
        if abs(value - point) <= TOLERANCE:
            return point
    return None


def read(path):
    """Gain in dB by (vci, vcq), after checking the grid and the frequency."""
    table = wrdata.read(path, VECTORS, ["vout"])
    vectors = table.vectors

    gains = {}
    found_at = {}
    for row in range(len(table.lines)):
        where = table.where(row)
        freq = vectors["frequency"][row]
        if abs(freq - FREQUENCY_HZ) > FREQUENCY_HZ * TOLERANCE:
            raise BenchError(f"{where}: frequency {freq:.6g} Hz, expected {FREQUENCY_HZ:.6g} Hz")

        vci, vcq = vectors["vci"][row], vectors["vcq"][row]
        setting = (grid_value(vci), grid_value(vcq))
        if None in setting:
            raise BenchError(f"{where}: setting ({vci:g}, {vcq:g}) is off the grid {GRID}")
        if setting in found_at:
            raise BenchError(f"{where}: setting ({setting[0]:g}, {setting[1]:g}) repeated, "
                             f"first at line {found_at[setting]}")

        magnitude = abs(vectors["vout"][row])
        if magnitude == 0:
            raise BenchError(f"{where}: vout has zero magnitude at ({setting[0]:g}, {setting[1]:g})")
        found_at[setting] = table.lines[row]
        gains[setting] = 20.0 * np.log10(magnitude)

    missing = [setting for setting in product(GRID, GRID) if setting not in gains]
    if missing:
        listed = ", ".join(f"({vci:g}, {vcq:g})" for vci, vcq in missing)
        raise BenchError(f"{table.path}: {len(missing)} settings missing: {listed}")
    return gains


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(path):
    gains = read(path)
    largest = max(gains.values())
    smallest = min(gains.values())
    return {"range_db":        float(largest - smallest),
            "feedthrough_dbc": float(gains[ZERO] - largest),
            "gain_max_db":     float(largest)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    return command_line("gainctl", argv, DATA_FILE, figures, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
