# ------------------------------------------------------------------------------
# equations.py  closed-form sizing relations
# ------------------------------------------------------------------------------
import math

import numpy as np


class EquationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Polyphase filter pole spreading
# ------------------------------------------------------------------------------
def relative_bandwidth(f_min, f_max):
    if not 0 < f_min < f_max:
        raise EquationError(f"band must satisfy 0 < f_min < f_max, not {f_min} and {f_max}")
    return f_max / f_min


def spreading_factor(bw_rel):
    """k of a three-stage filter from BW_rel = 2 k^2 - 1.9 k + 0.9 (thesis, Section 3.1.2)."""
    if bw_rel <= 1:
        raise EquationError(f"relative bandwidth must exceed 1, not {bw_rel}")
    return (1.9 + math.sqrt(1.9 ** 2 - 8 * (0.9 - bw_rel))) / 4


def pole_frequencies(f_min, f_max):
    """Poles (f1, f2, f3), highest first, with f2 at the geometric centre of the band."""
    k = spreading_factor(relative_bandwidth(f_min, f_max))
    centre = math.sqrt(f_min * f_max)
    return k * centre, centre, centre / k


def load_ratio(k, z_load, z_source, kind="II"):
    """kL of a three-stage filter, thesis equations 3.10 (Type I) and 3.11 (Type II)."""
    if z_load <= 0 or z_source <= 0:
        raise EquationError("source and load impedances must be positive")
    k_z = z_load / z_source
    if kind == "I":
        return k * math.sqrt(2 * k_z)
    if kind == "II":
        return k * math.sqrt(k_z)
    raise EquationError(f"filter type must be I or II, not {kind!r}")


def capacitive_load_ohm(c_load, frequency):
    return 1 / (2 * math.pi * frequency * c_load)


def guideline_ppf3(f_min, f_max, r_source, c_load, kind="II"):
    """R1, R2, R3 and the equal C of a three-stage filter by the thesis guideline."""
    k = spreading_factor(relative_bandwidth(f_min, f_max))
    poles = pole_frequencies(f_min, f_max)
    z_load = capacitive_load_ohm(c_load, f_max)
    r1 = z_load / load_ratio(k, z_load, r_source, kind)
    c = 1 / (2 * math.pi * poles[0] * r1)
    resistors = [1 / (2 * math.pi * pole * c) for pole in poles]
    return {"k": k, "poles": poles, "z_load": z_load, "r": resistors, "c": c}


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------
def imrr(alpha, phase_deg):
    """Image rejection as a power ratio from amplitude ratio and phase error (thesis 3.9)."""
    if alpha <= 0:
        raise EquationError(f"amplitude ratio must be positive, not {alpha}")
    cosine = math.cos(math.radians(phase_deg))
    denominator = 1 - 2 * alpha * cosine + alpha ** 2
    if denominator <= 0:
        return math.inf
    return (1 + 2 * alpha * cosine + alpha ** 2) / denominator


def imrr_db(alpha, phase_deg):
    return 10 * math.log10(imrr(alpha, phase_deg))


def imrr_min_ppf3(k):
    """Least image rejection of a three-stage filter over its band (thesis 3.12).

    This is a voltage ratio: at the thesis's k of 1.93 it gives 38 dB as 20 log10,
    which matches the text's 'more than 35 dB'."""
    if k <= 1:
        raise EquationError(f"k must exceed 1, not {k}")
    root = math.sqrt(k)
    return ((root + 1) / (root - 1)) ** 3 * (k - root + 1) / (k + root + 1)


def imrr_min_ppf3_db(k):
    return 20 * math.log10(imrr_min_ppf3(k))


def phase_from_imrr_db(imrr_value_db):
    """Phase error that alone gives the image rejection, with equal amplitudes."""
    ratio = 10 ** (imrr_value_db / 10)
    return math.degrees(2 * math.atan(1 / math.sqrt(ratio)))


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _finite(name, value):
    if not math.isfinite(value):
        raise EquationError(f"{name} must be finite, not {value}")
    return value


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise EquationError(f"{name} must be positive, not {value}")
    return value


# ------------------------------------------------------------------------------
# Gilbert product
# ------------------------------------------------------------------------------
def square_law_current(beta, vov):
    """Drain current beta/2 vov^2 of one device, zero below threshold (thesis 3.14)."""
    _positive("beta", beta)
    if _finite("overdrive", vov) <= 0:
        return 0.0
    return beta / 2 * vov ** 2


def pair_output(v1, i_ss, beta):
    """Differential output current of a source-coupled pair (thesis 3.13).

    Beyond |v1| = sqrt(2 i_ss / beta) one device is off and the whole tail
    current is steered to the other side."""
    _positive("beta", beta)
    _finite("v1", v1)
    if not (math.isfinite(i_ss) and i_ss >= 0):
        raise EquationError(f"tail current must not be negative, not {i_ss}")

    if v1 ** 2 >= 2 * i_ss / beta:
        return math.copysign(i_ss, v1)
    return beta / 2 * v1 * math.sqrt(4 * i_ss / beta - v1 ** 2)


def gilbert_output(v1, v2_ov, beta_rf, beta_tail):
    """Output of one multiplier pair whose tail is a square-law device (thesis 3.15)."""
    return pair_output(v1, square_law_current(beta_tail, v2_ov), beta_rf)


def gilbert_gain(v2_ov, beta_rf, beta_tail):
    """Small-signal slope of 3.15 at v1 = 0, the product gain of thesis 3.16.

    The thesis prints V2 where the overdrive V2 - vth is meant."""
    _positive("beta_rf", beta_rf)
    _positive("beta_tail", beta_tail)
    if _finite("overdrive", v2_ov) <= 0:
        return 0.0
    return beta_rf / 2 * math.sqrt(2 * beta_tail / beta_rf) * v2_ov


# ------------------------------------------------------------------------------
# Squaring pair and linearised pair
# ------------------------------------------------------------------------------
def squaring_tail(v1, vov_cm, beta):
    """Current of two square-law devices driven at vov_cm + v1/2 and vov_cm - v1/2.

    While both conduct this is beta vov_cm^2 + beta v1^2 / 4 (thesis 4.5)."""
    _finite("v1", v1)
    return square_law_current(beta, vov_cm + v1 / 2) + square_law_current(beta, vov_cm - v1 / 2)


def linearized_pair(v1, i_ss, beta):
    """Pair of 3.13 whose tail grows by beta v1^2 / 4, exactly v1 sqrt(beta i_ss) (thesis 4.4)."""
    _positive("beta", beta)
    _finite("v1", v1)
    return pair_output(v1, i_ss + beta * v1 ** 2 / 4, beta)


def squaring_beta_for_cancellation(beta_rf):
    """beta of the squaring devices that supply the tail growth of 4.4.

    The squaring pair adds beta_sq v1^2 / 4 and the pair needs beta_rf v1^2 / 4
    for the same v1, so the two betas are equal for square-law devices."""
    return _positive("beta_rf", beta_rf)


# ------------------------------------------------------------------------------
# Third-order cancellation
# ------------------------------------------------------------------------------
# The source step of thesis 4.8 is taken as (gm2_rf - gm2_squaring) v^2 / gm1_rf,
# because added tail current pulls the common source down and the tail must also
# carry the pair's own 2 gm2_rf v^2. The printed 4.11 omits both and would ask for
# no injection on a square-law pair, which contradicts 4.4.
def cancelling_gm2(gm1_rf, gm2_rf, gm3_rf):
    """gm2 of each squaring device that nulls the v^3 term of each RF device."""
    for name, value in (("gm1_rf", gm1_rf), ("gm2_rf", gm2_rf), ("gm3_rf", gm3_rf)):
        _finite(name, value)
    if gm2_rf == 0:
        raise EquationError("gm2_rf must be non-zero")
    return gm2_rf - gm3_rf * gm1_rf / (2 * gm2_rf)


def taylor_coefficients(current, bias, step):
    """gm1, gm2 and gm3 of i = gm1 v + gm2 v^2 + gm3 v^3 about `bias`, from central
    differences of `current` over five points `step` apart."""
    _finite("bias", bias)
    _positive("step", step)
    values = [current(bias + index * step) for index in (-2, -1, 0, 1, 2)]
    for value in values:
        _finite("current", value)
    first = (values[0] - 8 * values[1] + 8 * values[3] - values[4]) / (12 * step)
    second = (values[3] - 2 * values[2] + values[1]) / step ** 2
    third = (values[4] - 2 * values[3] + 2 * values[1] - values[0]) / (2 * step ** 3)
    return first, second / 2, third / 6


def residual_gm3(gm1_rf, gm2_rf, gm3_rf, gm2_squaring):
    """v^3 coefficient of one RF device current with the squaring pair as its tail."""
    for name, value in (("gm2_rf", gm2_rf), ("gm3_rf", gm3_rf), ("gm2_squaring", gm2_squaring)):
        _finite(name, value)
    if not math.isfinite(gm1_rf) or gm1_rf == 0:
        raise EquationError(f"gm1_rf must be finite and non-zero, not {gm1_rf}")
    return gm3_rf - 2 * gm2_rf * (gm2_rf - gm2_squaring) / gm1_rf


# ------------------------------------------------------------------------------
# Balun input resistance
# ------------------------------------------------------------------------------
def balun_rin(gm1, gm2, gmb1=0.0):
    """Input resistance of the common-gate common-source balun (thesis 4.3).

    gmb1 is the body transconductance of a common-gate device whose bulk is not
    at its source. The balun here ties it to its source, as the thesis does, so
    the sizer leaves gmb1 at zero."""
    _positive("gm1", gm1)
    _positive("gm2", gm2)
    if not (math.isfinite(gmb1) and gmb1 >= 0):
        raise EquationError(f"gmb1 must not be negative, not {gmb1}")
    return 1 / (gm1 + gmb1 + gm2)


def balun_gm_for_rin(rin):
    """gm of each branch for gm1 = gm2 and no body effect."""
    return 1 / (2 * _positive("input resistance", rin))


# ------------------------------------------------------------------------------
# Cancellation from amplitude and phase error
# ------------------------------------------------------------------------------
def cancellation_db(amplitude_error_db, phase_deg):
    """Residual of two opposed vectors after cancellation, negative when cancelled.

    Linearization Techniques lecture notes, Accuracy Requirements of Cancelling
    Systems. A perfect match returns -inf."""
    ratio = 10 ** (_finite("amplitude error", amplitude_error_db) / 20)
    cosine = math.cos(math.radians(_finite("phase", phase_deg)))
    residual = 1 - 2 * ratio * cosine + ratio ** 2
    if residual <= 0:
        return -math.inf
    return 10 * math.log10(residual)


# ------------------------------------------------------------------------------
# Two-tone intermodulation
# ------------------------------------------------------------------------------
def imd3_dbc(a1, a3, amplitude):
    """IM3 against the fundamental for i = a1 v + a3 v^3 and two tones of peak amplitude each."""
    _finite("a1", a1)
    _finite("a3", a3)
    _positive("amplitude", amplitude)

    intermod = 0.75 * a3 * amplitude ** 3
    fundamental = a1 * amplitude + 2.25 * a3 * amplitude ** 3
    if fundamental == 0:
        raise EquationError("fundamental vanishes at this amplitude")
    if intermod == 0:
        return -math.inf
    return 20 * math.log10(abs(intermod / fundamental))


def odd_coefficients(v, i, order=5):
    """a1 and a3 of an odd polynomial fitted by least squares to a static sweep."""
    if order < 3 or order % 2 == 0:
        raise EquationError(f"order must be odd and at least 3, not {order}")
    voltage = np.asarray(v, dtype=float)
    current = np.asarray(i, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise EquationError(f"sweep lengths differ ({voltage.shape} and {current.shape})")
    powers = np.arange(1, order + 1, 2)
    if voltage.size < powers.size:
        raise EquationError(f"{voltage.size} points cannot fit {powers.size} coefficients")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise EquationError("sweep contains non-finite values")

    # Fit on v / max|v| and scale back, because raw v^5 at 0.1 V leaves the
    # design matrix badly conditioned.
    scale = np.max(np.abs(voltage))
    if scale == 0:
        raise EquationError("sweep has no voltage span")
    basis = (voltage[:, None] / scale) ** powers
    fitted, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < powers.size:
        raise EquationError("sweep does not determine the odd coefficients")
    coefficients = fitted / scale ** powers
    return float(coefficients[0]), float(coefficients[1])
