# ------------------------------------------------------------------------------
# ppfq.py  quadrature figures of the ppfq bench
# ------------------------------------------------------------------------------
import sys

from pegsize.measure import command_line, quad, wrdata
from pegsize.measure.wrdata import BenchError

DATA_FILE = "ppfq.dat"
OUTPUTS   = ["v(oip)", "v(oqp)", "v(oin)", "v(oqn)"]
VECTORS   = ["frequency"] + OUTPUTS
HEADER    = wrdata.header(VECTORS, OUTPUTS)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    """Frequency and the complex output voltages from the wrdata file."""
    vectors = wrdata.read(path, VECTORS, OUTPUTS).vectors
    return vectors["frequency"], {name: vectors[name] for name in OUTPUTS}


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
    return command_line("ppfq", argv, DATA_FILE, figures, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
