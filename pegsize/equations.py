# ------------------------------------------------------------------------------
# equations.py  closed-form sizing relations
# ------------------------------------------------------------------------------
import math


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
