# ------------------------------------------------------------------------------
# ppfq.py  quadrature figures of the ppfq bench
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from pegsize.measure import quad

DATA_FILE = "ppfq.dat"
OUTPUTS   = ["v(oip)", "v(oqp)", "v(oin)", "v(oqn)"]
HEADER    = ["frequency"] + [name for name in OUTPUTS for _ in ("re", "im")]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    """Frequency and the complex output voltages from the wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise BenchError(f"{path}: empty")

    # header written by wr_vecnames, one name for each real column
    number, fields = lines[0]
    if fields != HEADER:
        raise BenchError(f"{path}:{number}: header {' '.join(fields)!r}, expected {' '.join(HEADER)!r}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value not finite in {' '.join(fields)!r}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no data rows")

    table = np.array(rows)
    outputs = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], dict(zip(OUTPUTS, outputs.T))


def figures(path):
    freq, outputs = read(path)
    i = outputs["v(oip)"] - outputs["v(oin)"]
    q = outputs["v(oqp)"] - outputs["v(oqn)"]
    try:
        return {"phase_err_deg": quad.phase_error_deg(freq, i, q),
                "amp_imb_db":    quad.amplitude_imbalance_db(freq, i, q),
                "droop_db":      quad.sum_droop_db(freq, i, q)}
    except quad.QuadError as error:
        raise BenchError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m pegsize.measure.ppfq [DATA_FILE]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILE
    else:
        print("ppfq: SIGNOFF_DIR is not set and no data file was given", file=sys.stderr)
        return 1

    try:
        results = figures(path)
    except BenchError as error:
        print(f"ppfq: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
