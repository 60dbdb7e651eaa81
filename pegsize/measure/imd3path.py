# ------------------------------------------------------------------------------
# imd3path.py  two-tone intermodulation of the whole path by stage
# ------------------------------------------------------------------------------
import sys

from pegsize.measure import command_line, imd3, wrdata
from pegsize.measure.fft import check_clean, spectrum
from pegsize.measure.wrdata import BenchError

DATA_FILE = "imd3path_tran.dat"
VECTORS   = ["time", "vout", "vgi", "vgq", "vbal", "valone", "vin"]
STAGES    = {"vout": "imd3_dbc", "vgi": "gilbert_in_dbc", "vbal": "balun_dbc", "valone": "balun_alone_dbc"}


def figures(path):
    vectors = wrdata.read(path, VECTORS).vectors
    lines = (*imd3.TONES_HZ, *imd3.products_hz())
    amplitudes, width = spectrum(vectors["time"], {name: vectors[name] for name in (*STAGES, "vin")},
                                 lines, imd3.WINDOW_S)
    check_clean("input record", amplitudes["vin"], width, imd3.TONES_HZ)

    results = {}
    for name, figure in STAGES.items():
        results[figure] = imd3.intermodulation(amplitudes[name], width)[0]
    results["drive_vpp"] = imd3.drive_vpp({name: vectors[name] for name in imd3.DRIVES})[0]
    return results


def main(argv):
    return command_line("imd3path", argv, DATA_FILE, figures, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
