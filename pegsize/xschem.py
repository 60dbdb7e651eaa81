# ------------------------------------------------------------------------------
# xschem.py  batch netlists and figures of the xschem drawings
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from pegsize import kits, netlist, params

FOLDER = Path(__file__).resolve().parents[1] / "xschem"
CELLS = ("ppf3", "balun", "gilbert", "bias", "bb_mux", "vm_core", "vm_top")


class SchematicError(ValueError):
    pass


def run(script, environment, folder, drawings=FOLDER):
    """One batch xschem run, in `folder`, of a script of the drawings' folder."""
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH")
    drawings = Path(drawings)
    command = ["xschem", "--rcfile", str(drawings / "xschemrc"), "--no_readline", "--no_x", "--quit",
               "--script", str(drawings / script)]

    # Each run gets a home of its own with its .xschem folder made, because
    # runs that start together without one can exit 1 and write no netlist.
    with tempfile.TemporaryDirectory(prefix="pegsize-xschem-home-") as home:
        (Path(home) / ".xschem").mkdir()
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                env=dict(os.environ, HOME=home, PEGSIZE_BATCH="1", **environment))
    messages = [line.removeprefix("pegsize: ") for line in result.stderr.splitlines()
                if line.startswith("pegsize: ")]
    if messages:
        raise SchematicError("; ".join(messages))
    if result.returncode != 0:
        tail = " | ".join(result.stderr.strip().splitlines()[-3:])
        raise SchematicError(f"xschem exited with {result.returncode}: {tail}")
    return result


def _check(path, cell, kit):
    if not path.is_file():
        raise SchematicError(f"xschem wrote no netlist of {cell}")
    text = path.read_text()

    # a failed evaluation in a symbol's format leaves a bare '?' line
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() == "?" or "pegsize error" in line:
            raise SchematicError(f"{cell}: line {number} of the netlist was not evaluated: {line.strip()}")
    try:
        found = netlist.read_text(text, path)
    except netlist.NetlistError as error:
        raise SchematicError(str(error)) from error
    if cell not in found:
        raise SchematicError(f"the netlist of {cell} holds no subcircuit {cell}")

    # a hierarchical netlist that was cut short lacks a subcircuit that it uses
    devices = {kit.NFET, kit.PFET, *kit.PASSIVES}
    for body in found.values():
        for item in body.instances:
            if item.model not in devices and item.model not in found:
                raise SchematicError(f"the netlist of {cell} uses {item.model} in {body.name}, "
                                     "which it does not define")


def write(kit_name, cells, includes, folder, drawings=FOLDER):
    """Netlists CELL.spice of `cells` in `folder`, from the drawings and the parameter
    includes. Nothing is written unless every cell netlists cleanly."""
    if kit_name not in kits.KITS:
        raise SchematicError(f"unknown kit {kit_name!r}; the drawings know {', '.join(sorted(kits.KITS))}")
    kit = kits.load(kit_name)
    folder = Path(folder)
    with tempfile.TemporaryDirectory(prefix="pegsize-xschem-") as staging:
        staging = Path(staging)
        run("netlist.tcl", {"PEGSIZE_KIT": kit_name,
                            "PEGSIZE_PARAMS": " ".join(str(Path(path).resolve()) for path in includes),
                            "PEGSIZE_CELLS": " ".join(cells), "PEGSIZE_OUT": str(staging)}, staging, drawings)
        for cell in cells:
            _check(staging / f"{cell}.spice", cell, kit)
        folder.mkdir(parents=True, exist_ok=True)
        written = []
        for cell in cells:
            written.append(Path(shutil.copy(staging / f"{cell}.spice", folder / f"{cell}.spice")))
    return written


def includes(kit_name, build):
    """The include of every cell that the sizer wrote for one kit."""
    return [Path(build) / "params" / kit_name / f"{cell}.spice" for cell in CELLS]


def write_all(kit_name, build=Path("build")):
    """Every cell's netlist of one kit from the includes that the sizer wrote."""
    return write(kit_name, CELLS, includes(kit_name, build), Path(build) / "netlist" / kit_name)


def subcircuit(kit_name, cell, values, folder):
    """The subcircuit of one drawing for sizes that are not yet in an include,
    such as the sizer's trial cells: (text of the netlist, parsed subcircuits)."""
    folder = Path(folder)
    include = folder / "params" / f"{cell}.spice"
    params.write(include, values, f"{cell} trial sizes", "pegsize.xschem")
    path, = write(kit_name, [cell], [include], folder)
    text = path.read_text()
    return text, netlist.read_text(text, path)


def figures(kit_name, build=Path("build")):
    """SVG of every drawing with the sizes of the kit's includes, in build/figures/KIT."""
    if kit_name not in kits.KITS:
        raise SchematicError(f"unknown kit {kit_name!r}; the drawings know {', '.join(sorted(kits.KITS))}")
    build = Path(build).resolve()
    out = build / "figures" / kit_name
    out.mkdir(parents=True, exist_ok=True)
    run("figures.tcl", {"PEGSIZE_KIT": kit_name, "PEGSIZE_PARAMS": " ".join(map(str, includes(kit_name, build))),
                        "PEGSIZE_CELLS": " ".join(CELLS), "PEGSIZE_OUT": str(out)}, out)
    written = [out / f"{cell}.svg" for cell in CELLS]
    for path in written:
        if not path.is_file() or "<svg" not in path.read_text()[:2000]:
            raise SchematicError(f"xschem wrote no figure at {path}")
    return written
