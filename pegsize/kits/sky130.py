# ------------------------------------------------------------------------------
# sky130.py  SkyWater 130 nm kit description
# ------------------------------------------------------------------------------
import functools

from pegsize.kits import (Expressions, KitError, drawn, element, model_card, parameters, pdk_root, spread,
                          statements, subcircuit)

NAME   = "sky130"
PDK    = "sky130A"
LIMITS = "signoff/vecmul.limits.toml"
VDD    = 1.8

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_WIDTHS = (1.41, 2.85, 5.73)
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# res_high_po is drawn in three widths, each a model of its own
RESISTOR_MODELS = {width: f"{RESISTOR}_{width:.2f}".replace(".", "p") for width in RESISTOR_WIDTHS}
PASSIVES = (*RESISTOR_MODELS.values(), CAPACITOR)

# bottom plate (metal3) over field, Magic's extraction rules, against 2 fF/um2
BOTTOM_PLATE_F_UM2 = 12.37e-18

# ------------------------------------------------------------------------------
# Transistor tables
# ------------------------------------------------------------------------------
# The continuous models are still binned in L at 0.18, 0.25, 0.5, 1 and 2 um.
# The slope of gds against L jumps at each edge, and above 0.18 um the n
# device's current rises by a tenth before it falls again, so the grid is dense
# there and every edge below 2 um has a second line close above it.
TABLE_WIDTH   = 5.0
TABLE_LENGTHS = (0.15, 0.16, 0.17, 0.18, 0.185, 0.19, 0.2, 0.21, 0.22, 0.24, 0.25, 0.27, 0.3, 0.35,
                 0.4, 0.5, 0.55, 0.6, 0.7, 0.85, 1.0, 1.1, 1.25, 1.5, 2.0)
TABLE_VSB     = (0.0, 0.2, 0.4, 0.6, 0.8)
TABLE_STEP    = 0.025

# BSIM4 reports its intrinsic charges, so the overlaps and the drain junction
# are added here. Its gm, gds and gmbs are those of the inner nodes, behind the
# source and drain resistances of nrs and nrd.
OPERATING_POINT = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo",
                   "cgbo", "capbd", "vth", "vdsat", "vgs", "vds")

_RESCAP = {"high": "high", "low": "low", None: "typical"}
_PARAMETERS = {"high": "high", "low": "low", None: "nom"}

# statistics switches of the combined library, with mismatch off
SWITCHES = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
            "mismatch_factor": 1}


def header(corner, seed=None):
    """ngspice lines that load the models of one corner, as the kit's combined library does.
    A seed turns on the kit's mismatch draws, as signoff does for its samples."""
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"sky130: unknown process corner {process!r}")
    if res not in _RESCAP or cap not in _RESCAP:
        raise KitError(f"sky130: res and cap must be high, low or absent, not {res!r} and {cap!r}")
    if (res is None) != (cap is None):
        raise KitError("sky130: res and cap corners go together")
    models = pdk_root() / PDK / "libs.tech" / "combined"
    continuous = models / "continuous"
    switches = dict(SWITCHES, MC_MM_SWITCH=0 if seed is None else 1)
    lines = [".param " + " ".join(f"{name}={value}" for name, value in switches.items())]
    for name in (f"parameters_fet_{process}", f"parameters_res_{_PARAMETERS[res]}",
                 f"parameters_cap_{_PARAMETERS[cap]}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {models / 'corners' / process}.spice")
    lines.append(f".include {models / 'rescap' / ('res_' + _RESCAP[res] + '__cap_' + _RESCAP[cap])}.spice")
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {corner['temp']}")
    return lines


def resistor_model(width):
    """Model of a resistor strip of `width` um, or None where the kit draws no such width."""
    return RESISTOR_MODELS.get(round(width, 2))


def resistor(name, node_a, node_b, width, length):
    return f"{name} {node_a} {node_b} 0 {RESISTOR} w={width:.6g} l={length:.6g}"


def capacitor(name, top, bottom, width, length):
    return f"{name} {top} {bottom} {CAPACITOR} w={width:.6g} l={length:.6g}"


def mosfet(name, drain, gate, source, bulk, device, width, length, fingers=1):
    """A transistor of `fingers` separate fingers, each with the diffusion areas of
    the kit's schematic symbols, so that every finger is the table's own device."""
    diffusion = width * 0.29
    perimeter = 2 * (width + 0.29)
    # The kit scales its threshold draw by mult, not by the instance's m, so
    # both are given to keep the fingers' mismatch apart.
    multiplier = f" m={fingers} mult={fingers}" if fingers != 1 else ""
    return (f"{name} {drain} {gate} {source} {bulk} {device} w={width:.6g} l={length:.6g} "
            f"ad={diffusion:.6g} as={diffusion:.6g} pd={perimeter:.6g} ps={perimeter:.6g}{multiplier}")


def probe(name, device):
    """Prefix of the operating-point vectors of the model inside instance `name`."""
    return f"@m.{name.lower()}.m{device}"


def terminal(op):
    """Drain current, intrinsic conductances and terminal capacitances from the op vectors."""
    return {"id": op["id"], "gm": op["gm"], "gds": op["gds"], "gmb": op["gmbs"],
            "cgg": op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"],
            "cgs": op["cgso"] - op["cgs"],
            "cgd": op["cgdo"] - op["cgd"],
            "cdd": op["cdd"] + op["cgdo"] + op["capbd"],
            "vth": op["vth"], "vdsat": op["vdsat"], "vgs": op["vgs"], "vds": op["vds"]}


def spiceinit():
    return None


# ------------------------------------------------------------------------------
# Mismatch formula
# ------------------------------------------------------------------------------
_VALUES = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global")


def _continuous(name):
    return statements(pdk_root() / PDK / "libs.tech" / "combined" / "continuous" / f"{name}.spice")


@functools.lru_cache(maxsize=None)
def _nominal_values():
    values = {}
    for name in _VALUES:
        values.update(parameters(_continuous(name)))
    switches = dict(SWITCHES, MC_MM_SWITCH=1)
    values.update({name.lower(): str(value) for name, value in switches.items()})
    return values


def _texts(subcircuit_values, **sizes):
    given = {name: repr(float(value)) for name, value in sizes.items()}
    return {**_nominal_values(), **subcircuit_values, **given}


def _strip_width(device):
    """Width fixed by one of the kit's res_high_po strip models."""
    path = pdk_root() / PDK / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice"
    _, elements = subcircuit(statements(path), device, path)
    widths = {element(line)[1].get("w") for line in elements}
    if len(widths) != 1 or None in widths:
        raise KitError(f"sky130: {device} in {path} gives no single width")
    return float(widths.pop())


def _threshold(device, width, length, fingers):
    found = _continuous("models_fet")
    values, elements = subcircuit(found, device)
    settings = [element(line)[1] for line in elements if line.startswith("m")]
    if len(settings) != 1 or "delvto" not in settings[0]:
        raise KitError(f"sky130: {device} has no single transistor with delvto")
    texts = _texts(values, w=width, l=length, mult=fingers)

    def delvto(draws):
        expressions = Expressions(texts, draws)
        return expressions.evaluate(settings[0]["delvto"], "delvto"), expressions.sites

    return spread(delvto)[1]


def _resistor(width, length, fingers):
    found = _continuous("models_resistors")
    values, elements = subcircuit(found, RESISTOR)
    strips = [element(line) for line in elements if line.startswith("r")]
    texts = _texts(values, w=width, l=length, mult=fingers)

    def resistance(draws):
        expressions = Expressions(texts, draws)
        total = 0.0
        for words, settings in strips:
            sheet = expressions.evaluate(model_card(found, words[-1])["rsh"], f"{words[0]}.rsh")
            total += (sheet * expressions.evaluate(settings["l"], f"{words[0]}.l")
                      / expressions.evaluate(settings["w"], f"{words[0]}.w"))
        return total, expressions.sites

    nominal, sigma = spread(resistance)
    return sigma / nominal


def _capacitor(width, length, fingers):
    values, elements = subcircuit(_continuous("models_capacitors"), CAPACITOR)
    plates = [element(line)[1] for line in elements if line.startswith("c")]
    texts = _texts(values, w=width, l=length, mult=fingers)

    def capacitance(draws):
        expressions = Expressions(texts, draws)
        total = sum(expressions.evaluate(settings["c"], f"c{index}") for index, settings in enumerate(plates))
        return total, expressions.sites

    nominal, sigma = spread(capacitance)
    return sigma / nominal


@functools.lru_cache(maxsize=None)
def mismatch_sigma(device, width, length, fingers=1):
    """Sigma of one device's mismatch draw under the kit's own formula: the
    threshold shift in volts for NFET and PFET, and the relative value for
    RESISTOR (or a strip model of RESISTOR_MODELS) and CAPACITOR. Sizes are in
    um, and `fingers` is the m count, which the netlists pass on as mult.

    The formula is the kit's expression as written in its model files, read at
    run time and taken to first order in each of its draws: the delvto of the
    transistor subcircuit (geometry factor included for the n device), the
    sheet resistances of the head and the body of res_high_po added by their
    shares of one strip, and the area term of cap_mim_m3_1. Values are those
    of the tt and nominal parameter files."""
    fingers = drawn(NAME, device, width, length, fingers)
    if device in (NFET, PFET):
        return _threshold(device, width, length, fingers)
    if device in RESISTOR_MODELS.values():
        strip = _strip_width(device)
        if abs(strip - width) > 0.005:
            raise KitError(f"sky130: {device} is {strip:g} um wide, not {width:g}")
        return _resistor(strip, length, int(fingers))
    if device == RESISTOR:
        return _resistor(width, length, fingers)
    if device == CAPACITOR:
        return _capacitor(width, length, fingers)
    raise KitError(f"sky130: no mismatch formula for {device}")
