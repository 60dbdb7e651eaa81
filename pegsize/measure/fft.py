# ------------------------------------------------------------------------------
# fft.py  coherent spectra of linearized transient records
# ------------------------------------------------------------------------------
import math

import numpy as np

from pegsize.measure.wrdata import BenchError

# Every bin of a clean record other than DC and its own lines must lie this far
# under the weakest line, or a line is off its bin. A line this far under the
# strongest is taken as none.
LEAKAGE_DB = 60.0

TIME_TOLERANCE  = 1e-6
CYCLE_TOLERANCE = 1e-6


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def spectrum(time, signals, lines_hz, window_s=None):
    """One-sided complex amplitudes of each signal over the record, and the bin
    width. The last sample closes the window and is left out, every frequency
    of `lines_hz` must fall on a bin, and the window must span `window_s` where
    it is given."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise BenchError(f"record holds {time.size} samples, too few for a spectrum")
    steps = np.diff(time)
    step = steps.mean()
    if not step > 0 or np.any(np.abs(steps - step) > TIME_TOLERANCE * step):
        raise BenchError("time steps are not uniform; linearize the record first")

    count = time.size - 1
    window = time[-1] - time[0]
    if window_s is not None and abs(window - window_s) > TIME_TOLERANCE * window_s + step / 2:
        raise BenchError(f"record spans {window * 1e9:.6g} ns, the window is {window_s * 1e9:.6g} ns")
    for frequency in lines_hz:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE * max(1.0, cycles):
            raise BenchError(f"window of {window * 1e9:.4g} ns holds {cycles:.4f} cycles of "
                             f"{frequency / 1e6:.6g} MHz, not a whole number")
        if frequency >= 0.5 / step:
            raise BenchError(f"{frequency / 1e6:.6g} MHz is above the Nyquist frequency of the "
                             f"{step * 1e12:.4g} ps step")

    amplitudes = {}
    for name, signal in signals.items():
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise BenchError(f"{name} holds {signal.size} samples, the time {time.size}")
        amplitudes[name] = np.fft.rfft(signal[:count]) * 2 / count
    return amplitudes, 1.0 / window


def bin_of(frequency, width):
    return int(round(frequency / width))


def check_clean(name, amplitude, width, lines_hz):
    """Every bin but DC and the lines at least LEAKAGE_DB under the weakest line."""
    line_bins = [bin_of(frequency, width) for frequency in lines_hz]
    strongest = max(abs(amplitude[line]) for line in line_bins)
    for frequency, line in zip(lines_hz, line_bins):
        if not abs(amplitude[line]) > strongest * 10 ** (-LEAKAGE_DB / 20):
            raise BenchError(f"{name} holds no line at {frequency / 1e6:.6g} MHz")
    weakest = min(abs(amplitude[line]) for line in line_bins)
    others = np.ones(amplitude.size, dtype=bool)
    others[0] = False
    others[line_bins] = False
    worst = int(np.argmax(np.where(others, np.abs(amplitude), 0.0)))
    level = 20 * math.log10(max(abs(amplitude[worst]), 1e-300) / weakest)
    if level > -LEAKAGE_DB:
        raise BenchError(f"{name} holds {level:.1f} dB at {worst * width / 1e6:.6g} MHz against its "
                         f"weakest line, more than -{LEAKAGE_DB:g} dB; a line is off its bin")
