# ------------------------------------------------------------------------------
# ac.py  gain and 3 dB bandwidth of the ac bench
# ------------------------------------------------------------------------------
import sys

import numpy as np

from pegsize.measure import command_line, wrdata
from pegsize.measure.wrdata import BenchError

DATA_FILE      = "ac.dat"
VECTORS        = ["frequency", "vout"]
REFERENCE_HZ   = 1.0e9
BAND_START_HZ  = 0.7e9
EDGE_DB        = 3.0
EDGE_TOLERANCE = 1e-6


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    """Frequency and gain in dB, after checking the sweep."""
    table = wrdata.read(path, VECTORS, ["vout"])
    freq = table.vectors["frequency"]
    vout = table.vectors["vout"]

    falling = np.flatnonzero(np.diff(freq) <= 0)
    if falling.size:
        raise BenchError(f"{table.where(falling[0] + 1)}: frequency does not rise strictly")
    zero = np.flatnonzero(np.abs(vout) == 0)
    if zero.size:
        raise BenchError(f"{table.where(zero[0])}: vout has zero magnitude")

    low = BAND_START_HZ * (1 + EDGE_TOLERANCE)
    high = REFERENCE_HZ * (1 - EDGE_TOLERANCE)
    if freq[0] > low or freq[-1] < high:
        raise BenchError(f"{table.path}: sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz) does not cover "
                         f"{BAND_START_HZ:.4g} to {REFERENCE_HZ:.4g} Hz")
    return freq, 20.0 * np.log10(np.abs(vout))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def gain_at(freq, gain_db, at_hz):
    """Gain interpolated linearly in log frequency."""
    return float(np.interp(np.log10(at_hz), np.log10(freq), gain_db))


def bandwidth_hz(freq, gain_db):
    """Highest f with the gain within EDGE_DB of the 1 GHz gain from 0.7 GHz to f.
    A rise ends the band as well as a fall."""
    deviation = gain_db - gain_at(freq, gain_db, REFERENCE_HZ)
    start = gain_at(freq, deviation, BAND_START_HZ)
    if abs(start) > EDGE_DB:
        raise BenchError(f"gain at {BAND_START_HZ:.4g} Hz is {start:+.2f} dB from the gain at "
                         f"{REFERENCE_HZ:.4g} Hz, beyond {EDGE_DB:.1f} dB")

    beyond = np.flatnonzero((freq > BAND_START_HZ) & (np.abs(deviation) > EDGE_DB))
    if beyond.size == 0:
        raise BenchError(f"gain stays within {EDGE_DB:.1f} dB of the gain at {REFERENCE_HZ:.4g} Hz "
                         f"up to the last point ({freq[-1]:.4g} Hz)")

    # crossing between the first point beyond and the one before it
    after = beyond[0]
    before = after - 1
    edge = np.copysign(EDGE_DB, deviation[after])
    fraction = (edge - deviation[before]) / (deviation[after] - deviation[before])
    log_freq = np.log10(freq[before]) + fraction * (np.log10(freq[after]) - np.log10(freq[before]))
    return float(10.0 ** log_freq)


def figures(path):
    freq, gain_db = read(path)
    try:
        bandwidth = bandwidth_hz(freq, gain_db)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return {"gain_db": gain_at(freq, gain_db, REFERENCE_HZ),
            "bw_ghz":  bandwidth / 1e9}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    return command_line("ac", argv, DATA_FILE, figures, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
