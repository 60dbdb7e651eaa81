# ------------------------------------------------------------------------------
# quad.py  quadrature errors, and the quad bench of vm_top
# ------------------------------------------------------------------------------
import sys

import numpy as np

from pegsize.measure import command_line, wrdata
from pegsize.measure.wrdata import BenchError

# Q leads I by 90 deg in ppf3 as netlisted (angle(Q/I) is near +90 deg at
# 1 GHz). Errors are taken from this sense, so swapped outputs read near 180 deg.
QUADRATURE_DEG = 90.0

# HQ leads HI in vm_top too, angle(HQ/HI) = +91.4 deg at 1 GHz in the tt run.
TOP_QUADRATURE_DEG = 90.0

BAND_HZ        = (0.7e9, 2.0e9)
DROOP_HZ       = (1.0e9, 2.0e9)
MIN_POINTS     = 14
EDGE_TOLERANCE = 1e-6

DATA_FILE      = "quad.dat"
VECTORS        = ["frequency", "vci", "vcq", "vout"]
SETTINGS       = ((1.0, 0.0), (-1.0, 0.0), (0.0, 1.0), (0.0, -1.0))
TOLERANCE      = 1e-6
RATIO_HZ       = 1.0e9


class QuadError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def in_band(freq, i, q):
    """The points of the band, after checking the vectors."""
    freq = np.asarray(freq)
    i = np.asarray(i)
    q = np.asarray(q)

    if freq.ndim != 1 or i.shape != freq.shape or q.shape != freq.shape:
        raise QuadError(f"frequency, I and Q differ in shape: {freq.shape}, {i.shape}, {q.shape}")
    if np.iscomplexobj(freq):
        raise QuadError("frequency vector is complex")
    freq = freq.astype(float)
    i = i.astype(complex)
    q = q.astype(complex)
    for name, vector in (("frequency", freq), ("I", i), ("Q", q)):
        if not np.all(np.isfinite(vector)):
            raise QuadError(f"{name} holds a value that is not finite")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise QuadError("frequency does not rise strictly")

    low, high = BAND_HZ
    if freq.size == 0 or freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        span = f"{freq[0]:.4g} to {freq[-1]:.4g} Hz" if freq.size else "no points"
        raise QuadError(f"sweep ({span}) does not cover {low:.4g} to {high:.4g} Hz")

    band = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(band) < MIN_POINTS:
        raise QuadError(f"{np.count_nonzero(band)} points in the band, at least {MIN_POINTS} needed")
    if np.any(np.abs(i[band]) == 0) or np.any(np.abs(q[band]) == 0):
        raise QuadError("I or Q has zero magnitude in the band")
    return freq[band], i[band], q[band]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def wrap_deg(angle):
    """An angle or angle difference folded into -180 to 180 deg."""
    return (angle + 180.0) % 360.0 - 180.0


def phase_error_deg(freq, i, q, sense_deg=QUADRATURE_DEG):
    """Worst |angle(Q/I) - sense_deg| over the band, wrapped to 180 deg."""
    _, i, q = in_band(freq, i, q)
    error = wrap_deg(np.angle(q / i, deg=True) - sense_deg)
    return float(np.max(np.abs(error)))


def amplitude_imbalance_db(freq, i, q):
    """Worst |20 log10(|I|/|Q|)| over the band."""
    _, i, q = in_band(freq, i, q)
    return float(np.max(np.abs(20.0 * np.log10(np.abs(i) / np.abs(q)))))


def sum_droop_db(freq, i, q):
    """Loss of |I + Q| from 1 GHz to 2 GHz, interpolated on the sweep."""
    freq, i, q = in_band(freq, i, q)
    total = np.abs(i + q)
    if np.any(total == 0):
        raise QuadError("I + Q has zero magnitude in the band")
    low, high = np.interp(DROOP_HZ, freq, total)
    return float(20.0 * np.log10(low / high))


def ratio_db(freq, i, q, at_hz=RATIO_HZ):
    """Signed 20 log10(|I|/|Q|) at one frequency of the band, interpolated."""
    freq, i, q = in_band(freq, i, q)
    return float(np.interp(at_hz, freq, 20.0 * np.log10(np.abs(i) / np.abs(q))))


def phase_at(freq, i, q, sense_deg, at_hz=RATIO_HZ):
    """Signed angle(Q/I) less `sense_deg` at one frequency of the band, interpolated."""
    freq, i, q = in_band(freq, i, q)
    angle = np.degrees(np.unwrap(np.angle(q / i)))
    return float(wrap_deg(np.interp(at_hz, freq, angle) - sense_deg))


# ------------------------------------------------------------------------------
# Bench reading
# ------------------------------------------------------------------------------
def setting_of(vci, vcq):
    """The bench setting within TOLERANCE of (vci, vcq), or None."""
    for setting in SETTINGS:
        if abs(vci - setting[0]) <= TOLERANCE and abs(vcq - setting[1]) <= TOLERANCE:
            return setting
    return None


def label(setting):
    return f"({setting[0]:g}, {setting[1]:g})"


def read_bench(path):
    """Frequency and the output vector of each setting, after checking that every
    setting was swept exactly once and that the sweeps agree."""
    table = wrdata.read(path, VECTORS, ["vout"])
    vectors = table.vectors

    # Sweeps are the runs of adjacent data lines, so a header or a blank line
    # between two blocks of one setting counts as a second sweep.
    sweeps = {}
    first_line = {}
    previous = None
    for row, number in enumerate(table.lines):
        vci, vcq = vectors["vci"][row], vectors["vcq"][row]
        setting = setting_of(vci, vcq)
        if setting is None:
            raise BenchError(f"{table.where(row)}: setting ({vci:g}, {vcq:g}) is none of "
                             f"{', '.join(label(known) for known in SETTINGS)}")

        starts = previous is None or setting != previous[0] or number != previous[1] + 1
        if starts and setting in sweeps:
            raise BenchError(f"{table.where(row)}: setting {label(setting)} repeated, "
                             f"first at line {first_line[setting]}")
        if starts:
            sweeps[setting] = []
            first_line[setting] = number
        sweeps[setting].append(row)
        previous = (setting, number)

    missing = [setting for setting in SETTINGS if setting not in sweeps]
    if missing:
        raise BenchError(f"{table.path}: {len(missing)} settings missing: "
                         f"{', '.join(label(setting) for setting in missing)}")

    reference = SETTINGS[0]
    freq = vectors["frequency"][sweeps[reference]]
    for setting in SETTINGS[1:]:
        other = vectors["frequency"][sweeps[setting]]
        if other.shape != freq.shape or np.any(np.abs(other - freq) > np.abs(freq) * TOLERANCE):
            raise BenchError(f"{table.path}:{first_line[setting]}: sweep of {label(setting)} "
                             f"({other.size} points, {other[0]:.6g} to {other[-1]:.6g} Hz) differs from "
                             f"that of {label(reference)} ({freq.size} points, {freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return freq, {setting: vectors["vout"][rows] for setting, rows in sweeps.items()}


def gain_vectors(outputs):
    """HI and HQ, the odd parts of the output in each control, which leave out the
    feedthrough."""
    i = (outputs[(1.0, 0.0)] - outputs[(-1.0, 0.0)]) / 2
    q = (outputs[(0.0, 1.0)] - outputs[(0.0, -1.0)]) / 2
    return i, q


def figures(path):
    freq, outputs = read_bench(path)
    i, q = gain_vectors(outputs)
    try:
        return {"phase_err_deg": phase_error_deg(freq, i, q, TOP_QUADRATURE_DEG),
                "amp_imb_db":    amplitude_imbalance_db(freq, i, q),
                "ratio_1ghz_db": ratio_db(freq, i, q),
                "phase_1ghz_deg": phase_at(freq, i, q, TOP_QUADRATURE_DEG)}
    except QuadError as error:
        raise BenchError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    return command_line("quad", argv, DATA_FILE, figures, BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
