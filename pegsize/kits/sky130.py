# ------------------------------------------------------------------------------
# sky130.py  SkyWater 130 nm kit description
# ------------------------------------------------------------------------------
from pegsize.kits import KitError, pdk_root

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


def header(corner):
    """ngspice lines that load the models of one corner, as the kit's combined library does."""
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
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{_PARAMETERS[res]}",
                 f"parameters_cap_{_PARAMETERS[cap]}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {models / 'corners' / process}.spice")
    lines.append(f".include {models / 'rescap' / ('res_' + _RESCAP[res] + '__cap_' + _RESCAP[cap])}.spice")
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
    multiplier = f" m={fingers}" if fingers != 1 else ""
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
