# ------------------------------------------------------------------------------
# __init__.py  process kits known to pegsize
# ------------------------------------------------------------------------------
import importlib
import os
import tomllib
from pathlib import Path

KITS = {"sky130": "pegsize.kits.sky130", "sg13g2": "pegsize.kits.sg13g2"}


class KitError(ValueError):
    pass


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; pegsize knows {', '.join(sorted(KITS))}")
    kit = importlib.import_module(KITS[name])
    root = pdk_root()
    if not (root / kit.PDK).is_dir():
        raise KitError(f"kit {name}: no {kit.PDK} under PDK_ROOT ({root})")
    return kit


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def _limits(kit, project):
    path = Path(project) / kit.LIMITS
    if not path.is_file():
        raise KitError(f"kit {kit.NAME}: no limits file at {path}")
    with path.open("rb") as stream:
        return path, tomllib.load(stream)


def corners(kit, project=Path(".")):
    """Corners of the locked limits file of the kit, in the file's order."""
    path, table = _limits(kit, project)
    found = table.get("corner", [])
    if not found:
        raise KitError(f"{path}: no [[corner]]")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise KitError(f"{path}: corner without {key}")
    return found


def limit(kit, row, bound, project=Path(".")):
    """A bound (min or max) of a spec row in the kit's locked limits file."""
    path, table = _limits(kit, project)
    for spec in table.get("spec", []):
        if spec.get("name") == row and bound in spec:
            return spec[bound]
    raise KitError(f"{path} has no row {row} with a {bound}")
