# ------------------------------------------------------------------------------
# bbbw.py  baseband control bandwidth from carrier sidebands
# ------------------------------------------------------------------------------
import math
import sys

from pegsize.measure import command_line, wrdata
from pegsize.measure.fft import bin_of, check_clean, spectrum
from pegsize.measure.wrdata import BenchError

CARRIER_HZ = 1.0e9
TONES_HZ   = (10e6, 50e6, 100e6, 200e6, 400e6)
DROP_DB    = 3.0

TRAN_FILE    = "bbbw_tran.dat"
AC_FILE      = "bbbw_ac.dat"
TRAN_VECTORS = ["time", "vout", "vctl", "vrf"]
AC_VECTORS   = ["frequency", "ki", "vci", "vout"]
SWEEP_KI     = 0.5
SLOPE_KI     = (0.49, 0.51)

# A sideband this far under the 10 MHz one is taken as none.
FLOOR_DB = 60.0

# The 10 MHz sideband against the carrier times the AC slope of the gain with
# VCI. The control path is flat at 10 MHz wherever the row can pass, so a
# larger gap is an error of the FFT's scale or of the record.
SLOPE_TOLERANCE_DB = 1.0

FREQ_TOLERANCE  = 1e-6
KI_TOLERANCE    = 1e-6


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------
def bandwidth(tones_hz, levels_db):
    """-3 dB frequency of the levels against the first tone, and whether it is
    only the top tone as a lower bound.

    Between the last tone above 3 dB down and the first below it, the linear
    magnitude is interpolated against log frequency. With tones a factor of 5
    apart and the 10 MHz reference itself 0.46 dB down, a single pole at 30 MHz
    reads 27.9 MHz."""
    tones_hz = list(tones_hz)
    levels_db = [float(level) - float(levels_db[0]) for level in levels_db]
    if len(tones_hz) != len(levels_db) or len(tones_hz) < 2:
        raise BenchError(f"{len(tones_hz)} tones and {len(levels_db)} levels")
    target = 10 ** (-DROP_DB / 20)
    for index in range(1, len(tones_hz)):
        if levels_db[index] < -DROP_DB:
            low, high = 10 ** (levels_db[index - 1] / 20), 10 ** (levels_db[index] / 20)
            share = (low - target) / (low - high)
            span = math.log(tones_hz[index] / tones_hz[index - 1])
            return tones_hz[index - 1] * math.exp(share * span), False
    return tones_hz[-1], True


# ------------------------------------------------------------------------------
# AC gains
# ------------------------------------------------------------------------------
def read_ac(path):
    """RF gain of the sweep at VCI = FS/2 by frequency, and the two slope points
    at 1 GHz as (vci, gain)."""
    table = wrdata.read(path, AC_VECTORS, ["vout"])
    vectors = table.vectors
    settings = {}
    for row in range(len(table.lines)):
        ki = vectors["ki"][row]
        known = [setting for setting in (SWEEP_KI, *SLOPE_KI) if abs(ki - setting) <= KI_TOLERANCE]
        if not known:
            raise BenchError(f"{table.where(row)}: ki {ki:g} is none of {SWEEP_KI:g}, "
                             f"{SLOPE_KI[0]:g}, {SLOPE_KI[1]:g}")
        settings.setdefault(known[0], []).append(row)

    missing = [f"{setting:g}" for setting in (SWEEP_KI, *SLOPE_KI) if setting not in settings]
    if missing:
        raise BenchError(f"{path}: no AC point at ki {', '.join(missing)}")

    def gain_at(rows, frequency):
        found = [row for row in rows
                 if abs(vectors["frequency"][row] - frequency) <= FREQ_TOLERANCE * frequency]
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} AC points at {frequency / 1e6:.6g} MHz "
                             f"and ki {vectors['ki'][rows[0]]:g}, expected 1")
        return vectors["vci"][found[0]], vectors["vout"][found[0]]

    sweep = settings[SWEEP_KI]
    gains = {frequency: gain_at(sweep, frequency)[1]
             for frequency in (CARRIER_HZ, *(CARRIER_HZ + tone for tone in TONES_HZ))}
    slope = [gain_at(settings[setting], CARRIER_HZ) for setting in SLOPE_KI]
    if not slope[1][0] > slope[0][0]:
        raise BenchError(f"{path}: VCI of the slope points ({slope[0][0]:g}, {slope[1][0]:g} V) "
                         f"does not rise")
    if any(abs(gain) == 0 for gain in gains.values()):
        raise BenchError(f"{path}: RF gain is zero at a sideband frequency")
    return gains, slope


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(path, notes=None):
    record = wrdata.read(path, TRAN_VECTORS)
    gains, slope = read_ac(path.with_name(AC_FILE))
    vectors = record.vectors

    amplitudes, width = spectrum(vectors["time"],
                                 {name: vectors[name] for name in ("vout", "vctl", "vrf")},
                                 (CARRIER_HZ, *TONES_HZ, *(CARRIER_HZ + tone for tone in TONES_HZ)))
    check_clean("control record", amplitudes["vctl"], width, TONES_HZ)
    check_clean("RF record", amplitudes["vrf"], width, (CARRIER_HZ,))

    # sidebands, each through the RF gain at its own frequency
    carrier = abs(amplitudes["vrf"][bin_of(CARRIER_HZ, width)])
    levels = []
    for tone in TONES_HZ:
        sideband = abs(amplitudes["vout"][bin_of(CARRIER_HZ + tone, width)])
        tone_level = abs(amplitudes["vctl"][bin_of(tone, width)])
        levels.append(20 * math.log10(max(sideband / abs(gains[CARRIER_HZ + tone]) / tone_level, 1e-300)))
    levels = [level - levels[0] for level in levels]
    for tone, level in zip(TONES_HZ, levels):
        if level < -FLOOR_DB:
            raise BenchError(f"{path}: no sideband at {(CARRIER_HZ + tone) / 1e6:.6g} MHz "
                             f"({level:.1f} dB against the first)")
    bw_hz, bound = bandwidth(TONES_HZ, levels)

    # second method, the 10 MHz sideband from the AC slope
    (vci_low, gain_low), (vci_high, gain_high) = slope
    gain_slope = abs(gain_high - gain_low) / (vci_high - vci_low)
    first = TONES_HZ[0]
    expected = carrier * gain_slope * abs(amplitudes["vctl"][bin_of(first, width)]) / 2
    measured = abs(amplitudes["vout"][bin_of(CARRIER_HZ + first, width)])
    if not expected > 0:
        raise BenchError(f"{path.with_name(AC_FILE)}: RF gain does not move with VCI")
    slope_error = 20 * math.log10(measured / expected)
    if abs(slope_error) > SLOPE_TOLERANCE_DB:
        raise BenchError(f"{path}: the {first / 1e6:g} MHz sideband is {slope_error:+.2f} dB from the "
                         f"AC slope of the gain with VCI, more than {SLOPE_TOLERANCE_DB:g} dB")

    if bound and notes is not None:
        notes.append(f"no sideband falls {DROP_DB:g} dB under the {first / 1e6:g} MHz one, so "
                     f"bw_mhz is the top tone, a lower bound")
    results = {"bw_mhz": bw_hz / 1e6, "bw_bound": float(bound)}
    results.update({f"sb{tone / 1e6:.0f}_db": level for tone, level in zip(TONES_HZ[1:], levels[1:])})
    results["usb10_dbc"] = 20 * math.log10(measured / abs(amplitudes["vout"][bin_of(CARRIER_HZ, width)]))
    results["slope_err_db"] = slope_error
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    notes = []

    def noted(path):
        results = figures(path, notes)
        for note in notes:
            print(f"bbbw: {note}")
        return results

    return command_line("bbbw", argv, TRAN_FILE, noted, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
