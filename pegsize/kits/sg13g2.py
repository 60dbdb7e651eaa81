# ------------------------------------------------------------------------------
# sg13g2.py  IHP SG13G2 kit description
# ------------------------------------------------------------------------------
import functools
import math
import sys
import tempfile
from pathlib import Path

from pegsize import spice
from pegsize.kits import (Expressions, KitError, drawn, element, model_card, parameters, pdk_root, section,
                          spread, statements, subcircuit)

NAME   = "sg13g2"
PDK    = "ihp-sg13g2"
LIMITS = "signoff/vecmul_sg13g2.limits.toml"
VDD    = 1.2

NFET = "sg13_lv_nmos"
PFET = "sg13_lv_pmos"
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
PASSIVES = (RESISTOR, CAPACITOR)

# rppd is drawn at any width from its minimum
RESISTOR_MIN_WIDTH = 0.5

# bottom plate (Metal5) over field, Magic's extraction rules, against 1.5 fF/um2
BOTTOM_PLATE_F_UM2 = 7.14e-18

# ------------------------------------------------------------------------------
# Transistor tables
# ------------------------------------------------------------------------------
TABLE_WIDTH   = 5.0
TABLE_LENGTHS = (0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 2.0)
TABLE_VSB     = (0.0, 0.15, 0.3, 0.45, 0.6)
TABLE_STEP    = 0.025

# PSP reports the intrinsic charges apart from the overlaps (cgsol, cgdol) and
# the drain junction (cjd); its series resistances sit inside the model.
OPERATING_POINT = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol",
                   "cjd", "vth", "vdss", "vgs", "vds")

_CORNER = {"bcs": "bcs", "wcs": "wcs", None: "typ"}


def header(corner, seed=None):
    """ngspice lines that load the models of one corner. A seed selects the
    mismatch sections of the corner libraries, as signoff does for its samples."""
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"sg13g2: unknown process corner {process!r}")
    res, cap = corner.get("res"), corner.get("cap")
    if res not in _CORNER or cap not in _CORNER:
        raise KitError(f"sg13g2: res and cap must be bcs, wcs or absent, not {res!r} and {cap!r}")
    models = pdk_root() / PDK / "libs.tech" / "ngspice" / "models"
    mismatch = "" if seed is None else "_mismatch"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_{process}{mismatch}",
             f".lib {models / 'cornerRES.lib'} res_{_CORNER[res]}{mismatch}",
             f".lib {models / 'cornerCAP.lib'} cap_{_CORNER[cap]}{mismatch}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {corner['temp']}")
    return lines


def mosfet(name, drain, gate, source, bulk, device, width, length, fingers=1):
    """A transistor of `fingers` separate fingers; the kit's subcircuit works out
    the diffusion of each."""
    multiplier = f" m={fingers}" if fingers != 1 else ""
    return (f"{name} {drain} {gate} {source} {bulk} {device} "
            f"w={width:.6g}u l={length:.6g}u ng=1{multiplier}")


def resistor_model(width):
    """Model of a resistor strip of `width` um, or None where the kit draws no such width."""
    return RESISTOR if width >= RESISTOR_MIN_WIDTH else None


def resistor(name, node_a, node_b, width, length):
    return f"{name} {node_a} {node_b} 0 {RESISTOR} w={width:.6g}u l={length:.6g}u"


def capacitor(name, top, bottom, width, length):
    return f"{name} {top} {bottom} {CAPACITOR} w={width:.6g}u l={length:.6g}u"


def probe(name, device):
    return f"@n.{name.lower()}.n{device}"


def terminal(op):
    return {"id": op["ids"], "gm": op["gm"], "gds": op["gds"], "gmb": op["gmb"],
            "cgg": op["cgg"] + op["cgsol"] + op["cgdol"],
            "cgs": op["cgs"] + op["cgsol"],
            "cgd": op["cgd"] + op["cgdol"],
            "cdd": op["cdd"] + op["cgdol"] + op["cjd"],
            "vth": op["vth"], "vdsat": op["vdss"], "vgs": op["vgs"], "vds": op["vds"]}


def spiceinit():
    """The kit's .spiceinit, which loads the compiled models; copied beside every deck."""
    return pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"


# ------------------------------------------------------------------------------
# Mismatch formula
# ------------------------------------------------------------------------------
# The transistor's threshold is sampled, because the kit also draws w and l
# (4 and 2 nm, not scaled by area or m), and PSP turns the length draw into a
# threshold shift by its roll-off, which has no closed form.
SAMPLES = 400
SEED    = 1
NOMINAL = {"name": "tt", "process": "tt", "temp": 27}


def _models(name):
    return statements(pdk_root() / PDK / "libs.tech" / "ngspice" / "models" / name)


def _texts(subcircuit_values, library, sections, **sizes):
    values = {}
    for name in sections:
        values.update(parameters(section(_models(library), name, library)))
    given = {name: repr(float(value)) for name, value in sizes.items()}
    return {**values, **subcircuit_values, **given}


def threshold_term(device, width, length, fingers=1):
    """Sigma in volts of the kit's own delvto draw alone (the closed part of the
    transistor's mismatch)."""
    values, elements = subcircuit(_models("sg13g2_moslv_mod_mismatch.lib"), device)
    texts = {**parameters(_models("sg13g2_moslv_mismatch.lib")), **values,
             "w": repr(width * 1e-6), "l": repr(length * 1e-6), "m": repr(float(fingers))}
    shifts = {element(line)[1].get("delvto") for line in elements if line.startswith("n")}
    if len(shifts) != 1 or None in shifts:
        raise KitError(f"sg13g2: {device} has no single delvto")
    text = shifts.pop()

    def delvto(draws):
        expressions = Expressions(texts, draws)
        return expressions.evaluate(text, "delvto"), expressions.sites

    return spread(delvto)[1]


def _threshold(device, width, length, fingers):
    source = "0" if device == NFET else "s"
    lines = [f"vs s 0 {VDD:g}", f"vg g 0 {VDD / 2:g}", f"vd d 0 {VDD / 2:g}"]
    control = [".control", "op"]
    for index in range(SAMPLES):
        name = f"x{index}"
        lines.append(mosfet(name, "d", "g", source, source, device, width, length, fingers))
        control += [f"let vth{index} = {probe(name, device)}[vth]", f"print vth{index}"]
    deck = [f"* threshold draws of {device}"] + header(NOMINAL, seed=SEED) + lines + control
    deck += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        values = spice.run("\n".join(deck) + "\n", Path(folder) / "run", sys.modules[__name__])
    samples = [values.get(f"vth{index}") for index in range(SAMPLES)]
    if None in samples:
        raise KitError(f"sg13g2: ngspice gave {SAMPLES - samples.count(None)} of {SAMPLES} thresholds")
    mean = sum(samples) / SAMPLES
    return math.sqrt(sum((value - mean) ** 2 for value in samples) / (SAMPLES - 1))


def _resistor(width, length, fingers):
    library = "resistors_mod_mismatch.lib"
    found = _models(library)
    values, elements = subcircuit(found, RESISTOR, library)
    strips = [element(line) for line in elements if line.startswith("n")]
    if len(strips) != 1:
        raise KitError(f"sg13g2: {RESISTOR} in {library} has no single r3_cmc element")
    words, settings = strips[0]
    card = model_card(found, words[-1], library)
    texts = _texts(values, "cornerRES.lib", ("res_typ_mismatch",),
                   w=width * 1e-6, l=length * 1e-6, m=fingers)

    # r3_cmc with sw_mman=1 and drawn geometry (sw_mmgeo=0)
    def resistance(draws):
        expressions = Expressions(texts, draws)
        value = lambda text, owner: expressions.evaluate(text, owner)
        count = value(settings["m"], "m")
        drawn_width = value(settings["w"], "w") * 1e6
        drawn_length = value(settings["l"], "l") * 1e6
        area = count * drawn_width * drawn_length
        width_um = (drawn_width + value(card["xw"], "xw")
                    + value(settings["nsmm_w"], "nsmm_w") * value(card["smm_w"], "smm_w")
                    / math.sqrt(count * drawn_length))
        length_um = (drawn_length + value(settings["nsmm_l"], "nsmm_l") * value(card["smm_l"], "smm_l")
                     / math.sqrt(count * drawn_width))
        deviation = value(settings["nsmm_rsh"], "nsmm_rsh") * value(card["smm_rsh"], "smm_rsh")
        sheet = value(card["rsh"], "rsh") * math.exp(0.01 * deviation / math.sqrt(area))
        contacts = sum(value(card["rc"], "rc") / value(settings[end], end) for end in ("c1", "c2"))
        return (sheet * length_um / width_um + contacts) / count, expressions.sites

    nominal, sigma = spread(resistance)
    return sigma / nominal


def _capacitor(width, length, fingers):
    library = "capacitors_mod_mismatch.lib"
    values, elements = subcircuit(_models(library), CAPACITOR, library)
    scales = {element(line)[1].get("scale") for line in elements if line.startswith("c")}
    if len(scales) != 1 or None in scales:
        raise KitError(f"sg13g2: {CAPACITOR} in {library} has no single scale")
    text = scales.pop()
    texts = _texts(values, "cornerCAP.lib", ("cap_typ_mismatch",), w=width * 1e-6, l=length * 1e-6)

    def scale(draws):
        expressions = Expressions(texts, draws)
        return expressions.evaluate(text, "scale"), expressions.sites

    nominal, sigma = spread(scale)
    return sigma / nominal / math.sqrt(fingers)


@functools.lru_cache(maxsize=None)
def mismatch_sigma(device, width, length, fingers=1):
    """Sigma of one device's mismatch draw: the threshold shift in volts for NFET
    and PFET, and the relative value for RESISTOR and CAPACITOR. Sizes are in um,
    and `fingers` is the m count that the kit's subcircuits take.

    The transistor's sigma is a Monte Carlo of SAMPLES single devices with seed
    SEED in one ngspice run, its threshold read from the model at VGS = VDS =
    VDD/2, so it holds the delvto draw and the threshold shift of the w and l
    draws alike. Its sampling error is about 3.5%. rppd follows r3_cmc's mismatch
    equations with the coefficients of its model card (sheet resistance, width
    and length draws, contacts undrawn), and cap_cmim the area scale of its
    subcircuit, where several fingers count as as many separate plates. Values
    are those of the typical corner libraries."""
    fingers = drawn(NAME, device, width, length, fingers)
    if device in (NFET, PFET):
        return _threshold(device, width, length, fingers)
    if device == RESISTOR:
        return _resistor(width, length, fingers)
    if device == CAPACITOR:
        return _capacitor(width, length, fingers)
    raise KitError(f"sg13g2: no mismatch formula for {device}")
