# ------------------------------------------------------------------------------
# sg13g2.py  IHP SG13G2 kit description
# ------------------------------------------------------------------------------
from pegsize.kits import KitError, pdk_root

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


def header(corner):
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"sg13g2: unknown process corner {process!r}")
    res, cap = corner.get("res"), corner.get("cap")
    if res not in _CORNER or cap not in _CORNER:
        raise KitError(f"sg13g2: res and cap must be bcs, wcs or absent, not {res!r} and {cap!r}")
    models = pdk_root() / PDK / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {models / 'cornerRES.lib'} res_{_CORNER[res]}",
            f".lib {models / 'cornerCAP.lib'} cap_{_CORNER[cap]}",
            f".temp {corner['temp']}"]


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
