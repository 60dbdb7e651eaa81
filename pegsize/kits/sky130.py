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


def resistor(name, node_a, node_b, width, length):
    return f"{name} {node_a} {node_b} 0 {RESISTOR} w={width:.6g} l={length:.6g}"


def capacitor(name, top, bottom, width, length):
    return f"{name} {top} {bottom} {CAPACITOR} w={width:.6g} l={length:.6g}"


def spiceinit():
    return None
