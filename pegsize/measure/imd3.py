# ------------------------------------------------------------------------------
# imd3.py  two-tone intermodulation by coherent FFT
# ------------------------------------------------------------------------------
import math
import sys

import numpy as np

from pegsize.measure import command_line, wrdata
from pegsize.measure.fft import bin_of, check_clean, spectrum
from pegsize.measure.wrdata import BenchError

TONES_HZ = (1000e6, 1005e6)
WINDOW_S = 200e-9

DATA_FILE = "imd3_tran.dat"
VECTORS   = ["time", "vout", "vgi", "vgq", "vin"]
DRIVES    = ("vgi", "vgq")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def products_hz(tones_hz=TONES_HZ):
    low, high = tones_hz
    return 2 * low - high, 2 * high - low


def intermodulation(amplitude, width, tones_hz=TONES_HZ):
    """Worst IM3 product against the weaker tone in dB, each product's own level
    against the weaker tone, and the weaker tone's amplitude."""
    tones = [abs(amplitude[bin_of(tone, width)]) for tone in tones_hz]
    weaker = min(tones)
    if not weaker > 0:
        raise BenchError("output holds no tone")
    products = [abs(amplitude[bin_of(product, width)]) for product in products_hz(tones_hz)]
    levels = [20 * math.log10(max(product, 1e-300) / weaker) for product in products]
    return max(levels), levels, weaker


def drive_vpp(signals):
    """Peak-to-peak of each Gilbert input over the window, and the least of them."""
    swings = {name: float(np.ptp(signal)) for name, signal in signals.items()}
    return min(swings.values()), swings


def figures(path):
    record = wrdata.read(path, VECTORS)
    vectors = record.vectors
    lines = (*TONES_HZ, *products_hz())
    amplitudes, width = spectrum(vectors["time"], {name: vectors[name] for name in ("vout", "vin")},
                                 lines, WINDOW_S)
    check_clean("input record", amplitudes["vin"], width, TONES_HZ)

    worst, (low, high), weaker = intermodulation(amplitudes["vout"], width)
    least, swings = drive_vpp({name: vectors[name] for name in DRIVES})
    return {"imd3_dbc": worst, "drive_vpp": least, "im3_low_dbc": low, "im3_high_dbc": high,
            "drive_i_vpp": swings["vgi"], "drive_q_vpp": swings["vgq"],
            "tone_out_dbv": 20 * math.log10(weaker)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    return command_line("imd3", argv, DATA_FILE, figures, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
