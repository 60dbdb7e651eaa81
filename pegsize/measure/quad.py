# ------------------------------------------------------------------------------
# quad.py  quadrature phase and amplitude errors
# ------------------------------------------------------------------------------
import numpy as np

# Q leads I by 90 deg in ppf3 as netlisted (angle(Q/I) is near +90 deg at
# 1 GHz). Errors are taken from this sense, so swapped outputs read near 180 deg.
QUADRATURE_DEG = 90.0

BAND_HZ        = (0.7e9, 2.0e9)
DROOP_HZ       = (1.0e9, 2.0e9)
MIN_POINTS     = 14
EDGE_TOLERANCE = 1e-6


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


def phase_error_deg(freq, i, q):
    """Worst |angle(Q/I) - QUADRATURE_DEG| over the band, wrapped to 180 deg."""
    _, i, q = in_band(freq, i, q)
    error = wrap_deg(np.angle(q / i, deg=True) - QUADRATURE_DEG)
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
