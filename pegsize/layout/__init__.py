# ------------------------------------------------------------------------------
# __init__.py  layout generators for Magic
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from pegsize import netlist
from pegsize.layout import gilbert, magic, ppf3

CELLS = {"ppf3": ppf3, "gilbert": gilbert}
KITS = ["sky130"]


def devices(path, cell_name):
    """Every device of a cell's schematic netlist as (name, model, nodes, sizes)."""
    found = netlist.read(path)
    if cell_name not in found:
        raise netlist.NetlistError(f"{path} holds no subcircuit {cell_name}")
    return [(item.name, item.model, list(item.nodes), item.sizes) for item in found[cell_name].instances]


def build_cell(cell_name, kit, build="build"):
    build = Path(build)
    netlist_path = build / "netlist" / kit / f"{cell_name}.spice"
    script = build / "layout" / kit / f"{cell_name}.tcl"
    run_dir = build / "layout" / kit / f"run_{cell_name}"
    mag_dir = build / "mag" / kit
    gds_path = build / "gds" / kit / f"{cell_name}.gds"

    generator = CELLS[cell_name]
    cell, plan = generator.draw(devices(netlist_path, cell_name))
    if hasattr(generator, "write_placement"):
        generator.write_placement(plan["rows"], netlist_path, build / "layout" / kit / f"{cell_name}.placement.json")
    magic.write_tcl(cell, script, mag_dir.resolve().as_posix(), gds_path.resolve().as_posix())
    gds_path.unlink(missing_ok=True)
    seconds, drc_count = magic.run(script, run_dir)
    if drc_count is None:
        raise magic.LayoutError(f"Magic printed no DRC count, see {run_dir / 'magic.log'}")
    if not gds_path.is_file() or not (mag_dir / f"{cell_name}.mag").is_file():
        raise magic.LayoutError(f"Magic wrote no {gds_path} or {cell_name}.mag, see {run_dir / 'magic.log'}")
    return seconds, drc_count, gds_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pegsize.layout",
                                     description="Write Magic Tcl for a cell and build it in batch Magic.")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--cell", choices=sorted(CELLS), action="append",
                        help="cell to build (default: every cell)")
    parser.add_argument("--build", default="build", help="folder of built files (default: build)")
    parser.add_argument("--clean", action="store_true",
                        help="exit 1 when Magic's full-rule DRC count of a cell is not zero")
    args = parser.parse_args(argv)

    status = 0
    for cell_name in args.cell or sorted(CELLS):
        try:
            seconds, drc_count, gds_path = build_cell(cell_name, args.kit, args.build)
        except (magic.LayoutError, netlist.NetlistError) as error:
            print(f"{cell_name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{cell_name}: {gds_path} in {seconds:.1f} s, Magic full-rule DRC count {drc_count}")
        if args.clean and drc_count:
            print(f"{cell_name}: Magic's full-rule DRC finds {drc_count} errors", file=sys.stderr)
            status = 1
    return status
