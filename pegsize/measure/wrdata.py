# ------------------------------------------------------------------------------
# wrdata.py  reader of ngspice wrdata files
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


@dataclass
class Table:
    path:    Path
    vectors: dict
    lines:   list

    def where(self, row):
        """path:line of one data row."""
        return f"{self.path}:{self.lines[row]}"


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
def header(names, complex_names=()):
    """Header fields written by wr_vecnames, one name for each real column."""
    if len(set(names)) != len(names):
        raise ValueError(f"vector names repeat: {names}")
    unknown = set(complex_names) - set(names)
    if unknown:
        raise ValueError(f"complex vectors {sorted(unknown)} are not among {names}")
    return [name for name in names for _ in range(2 if name in complex_names else 1)]


def is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path, names, complex_names=()):
    """The named vectors of a wrdata file written with wr_singlescale and
    wr_vecnames, with the header repeated before any appended block."""
    expected = header(names, complex_names)
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise BenchError(f"{path}:1: file is empty")

    number, fields = lines[0]
    if fields != expected:
        raise BenchError(f"{path}:{number}: header {' '.join(fields)!r}, expected {' '.join(expected)!r}")

    rows = []
    row_lines = []
    for number, fields in lines[1:]:
        if fields == expected:
            continue
        numbers = sum(is_number(field) for field in fields)

        # A line without any number is taken as a header that differs from the first.
        if numbers == 0:
            raise BenchError(f"{path}:{number}: header {' '.join(fields)!r}, expected {' '.join(expected)!r}")
        if len(fields) != len(expected):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        if numbers != len(fields):
            raise BenchError(f"{path}:{number}: not a number in {' '.join(fields)!r}")

        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value not finite in {' '.join(fields)!r}")
        rows.append(values)
        row_lines.append(number)
    if not rows:
        raise BenchError(f"{path}:{lines[-1][0]}: no data rows")

    # columns to vectors
    table = np.array(rows)
    vectors = {}
    column = 0
    for name in names:
        if name in complex_names:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return Table(path, vectors, row_lines)
