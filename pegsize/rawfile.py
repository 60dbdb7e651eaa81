# ------------------------------------------------------------------------------
# rawfile.py  ngspice binary raw file reader
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of a real binary raw file as {lower-case name: float64 array}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section; only binary raw files are read")

    # header
    header = {}
    names = []
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    in_variables = False
    for line in lines:
        if in_variables:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise RawError(f"{path}: unreadable variable line {line!r}")
            # ngspice writes zeros for a device value that it does not know
            if "dims=0" in fields[3:]:
                raise RawError(f"{path}: ngspice has no values for {fields[1]}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif value:
            header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks the variable or point count") from error
    if "complex" in header.get("Flags", "").lower():
        raise RawError(f"{path}: complex data; only real plots are read")
    if len(names) != count:
        raise RawError(f"{path}: header names {len(names)} variables but counts {count}")
    if len(set(names)) != count:
        raise RawError(f"{path}: a variable is named twice")

    # data, point by point
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data where {count} x {points} doubles "
                       f"take {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: a value is not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
