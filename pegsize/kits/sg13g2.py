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


def spiceinit():
    """The kit's .spiceinit, which loads the compiled models; copied beside every deck."""
    return pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
