# ------------------------------------------------------------------------------
# cli.py  pegsize command line
# ------------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

from pegsize import (budget, crosscheck, design, kits, lookup, netlist, parasitics, params, proof, proofbench,
                     rawfile, report, sizing, spice, tables, xschem)
from pegsize.device import DeviceError


def _size(arguments):
    kit = kits.load(arguments.kit)
    request = design.read(arguments.design)
    params_path, sizing_path, record = sizing.size(kit, request, Path(arguments.build), jobs=arguments.jobs)
    print(f"wrote {params_path}/*.spice and {sizing_path}")
    for line in report.sizing(record):
        print(line)


def _netlists(arguments):
    kit = kits.load(arguments.kit)
    for path in xschem.write_all(kit.NAME, Path(arguments.build)):
        print(f"wrote {path}")


def _figures(arguments):
    kit = kits.load(arguments.kit)
    for path in xschem.figures(kit.NAME, Path(arguments.build)):
        print(f"wrote {path}")


def _proof(arguments):
    kit = kits.load(arguments.kit)
    rows = proofbench.run(kit, Path(arguments.build))
    print(f"operating-point proof of {kit.NAME}, ngspice against build/sizing/{kit.NAME}.json")
    print("every cell at tt, the control at zero; vm_top at the other corners by its figures and worst device")
    at_tt = [row for row in rows if "@" not in row.cell]
    corners = [row for row in rows if "@" in row.cell]
    shown = at_tt + [row for row in corners if row.quantity == proof.FIGURE or not row.ok]
    print(proof.table(shown))
    for cell, row in proof.worst([row for row in corners if row.quantity != proof.FIGURE]).items():
        print(f"{cell}: worst device {row.item} {row.quantity} off by "
              f"{row.deviation * (100 if proof.TOLERANCES[row.quantity].relative else 1e3):+.1f}"
              f"{'%' if proof.TOLERANCES[row.quantity].relative else ' mV'}")
    proof.check(rows)
    print(f"{kit.NAME}: {len(rows)} comparisons within their tolerances")


def _crosscheck(arguments):
    kit = kits.load(arguments.kit)
    spice_figures, model_figures, residuals = crosscheck.run(kit, Path(arguments.build))
    print(f"ppfq bench of ppf3 at tt (band figures, and I at {crosscheck.FREQUENCY / 1e9:g} GHz), "
          "ngspice against the nodal model")
    print(f"{'figure':<14} {'ngspice':>10} {'model':>10} {'residual':>10} {'limit':>7}")
    for name, residual in residuals.items():
        print(f"{name:<14} {spice_figures[name]:>10.4f} {model_figures[name]:>10.4f} "
              f"{residual:>+10.5f} {crosscheck.LIMITS[name]:>7g}")


def _parasitics(arguments):
    kit = kits.load(arguments.kit)
    if kit.NAME != "sky130":
        raise parasitics.ParasiticError(f"no cell is drawn on {kit.NAME} yet")
    extracted = Path(arguments.extracted or Path(arguments.build) / "extracted" / f"{arguments.cell}.spice")
    if arguments.cell == "gilbert":
        _gilbert_parasitics(kit, extracted, Path(arguments.build))
        return
    request = design.read(arguments.design)
    drawn = parasitics.summary(*parasitics.read(extracted))
    rows = parasitics.compare(drawn, request["ppf3"]["parasitics"])
    print(f"ppf3 wiring from {extracted} against {arguments.design}")
    print(f"{'item':<20} {'drawn fF':>9} {'estimate fF':>12} {'deviation':>10}")
    for name, value, expected, deviation in rows:
        print(f"{name:<20} {value:>9.2f} {expected:>12.2f} {deviation:>+10.2f}")
    print("spread over branches, fF: nodes " + " ".join(f"{value:.2f}" for value in drawn["node_spread_ff"])
          + ", fringe " + " ".join(f"{value:.2f}" for value in drawn["fringe_spread_ff"]))


def _gilbert_parasitics(kit, extracted, build):
    sizing_path = build / "sizing" / f"{kit.NAME}.json"
    cell_wiring = parasitics.cell_record(sizing_path)
    ground, coupled = parasitics.read_gilbert(extracted)
    rows = parasitics.gilbert_rows(ground, coupled, cell_wiring)
    poles = parasitics.tail_poles(ground, coupled, cell_wiring)
    target = cell_wiring["tail_pole_target_hz"]

    # comparison with the allowance
    print(f"gilbert wiring from {extracted} against {sizing_path}")
    print(f"{'net':<6} {'to':<11} {'drawn fF':>9} {'allowance fF':>13} {'over fF':>8} {'limit fF':>9}")
    for row in rows:
        print(f"{row.net:<6} {row.to:<11} {row.drawn_ff:>9.2f} {row.allowance_ff:>13.2f} {row.over_ff:>+8.2f} "
              f"{row.limit_ff:>9.2f}")
    print("capacitance to the other nets without an allowance, fF: " + ", ".join(
        f"{net} {coupled[net]:.2f}" for net in parasitics.COMPARED if net not in cell_wiring["coupling_f"]))

    # tail pole with the drawn wiring
    print(f"tail-node pole at maximum gain with the drawn wiring to VSS and to the other nets, "
          f"against the {target / 1e9:g} GHz target of the bandwidth budget")
    print(f"{'node':<6} {'wiring fF':>10} {'pole GHz':>9} {'at':<8} {'target GHz':>10}  state")
    for pole in poles:
        print(f"{pole.node:<6} {pole.wiring_ff:>10.2f} {pole.pole_hz / 1e9:>9.2f} {pole.corner:<8} "
              f"{target / 1e9:>10.2f}  {'met' if pole.met else 'under'}")

    failures = parasitics.gilbert_failures(rows)
    if failures:
        raise parasitics.ParasiticError("the drawn gilbert is past the sizer's wiring allowance: "
                                        + "; ".join(failures))


def _tables(arguments):
    kit = kits.load(arguments.kit)
    start = time.monotonic()
    built = tables.build(kit, arguments.corner, Path(arguments.build), arguments.jobs)
    for path, seconds in built:
        print(f"wrote {path} in {seconds:.1f} s")
    print(f"{kit.NAME}: {len(built)} tables in {time.monotonic() - start:.1f} s")


def _charts(arguments):
    from pegsize import charts

    kit = kits.load(arguments.kit)
    table = lookup.load(kit.NAME, arguments.corner, Path(arguments.build))
    for path in charts.draw(table, Path(arguments.build) / "charts"):
        print(f"wrote {path}")


def _bench_tables(arguments):
    kit = kits.load(arguments.kit)
    corner = next(corner for corner in kits.corners(kit) if corner["name"] == "tt")
    one, many, runs = tables.benchmark(kit, corner, Path(arguments.build))
    print(f"{kit.NAME} at tt: one process {one:.1f} s, {runs} processes {many:.1f} s, "
          f"ratio {many / one:.2f}")


def _bench_size(arguments):
    from pegsize.sizing import timing

    kit = kits.load(arguments.kit)
    rows = timing.benchmark(kit, design.read(arguments.design), Path(arguments.build), jobs=arguments.jobs)
    for line in timing.report(kit, rows, arguments.jobs):
        print(line)


def _budget(arguments):
    kit = kits.load(arguments.kit)
    table = budget.run(kit, Path(arguments.build), workers=arguments.jobs)
    stages = [stage for stage, *_ in budget.STAGES] + ["whole path"]
    print(f"{kit.NAME}: fall of each stage of vm_top from 1 to 2 GHz at maximum gain, schematic, "
          "dB (single pole of the same fall, GHz)")
    print(f"{'stage':<24}" + "".join(f"{corner:>18}" for corner in table))
    for stage in stages:
        cells = []
        for corner in table:
            fall = table[corner][stage]
            pole = budget.pole_for_fall(fall)
            shown = f"{fall + 0.0:>7.2f}".replace("-0.00", " 0.00")
            if pole is None or pole > 100e9:
                cells.append(shown + " ( >100)")
            else:
                cells.append(shown + f" ({pole / 1e9:5.1f})")
        print(f"{stage:<24}" + "".join(f"{cell:>18}" for cell in cells))


def _extracted_op(arguments):
    from pegsize import extracted

    try:
        kit = kits.load(arguments.kit)
        build = Path(arguments.build)
        path = Path(arguments.extracted or build / "extracted" / f"{arguments.cell}.spice")
        corners = arguments.corner or list(extracted.CORNERS)
        comparisons = extracted.run_build(kit, arguments.cell, build, path, corners)
        print(f"{arguments.cell} of {kit.NAME}: {path} against the schematic at the proof's operating point")
        for comparison in comparisons:
            print("\n".join(extracted.table(comparison, arguments.cell)))
            print()
        extracted.check(comparisons)
    except (kits.KitError, extracted.ExtractedError) as error:
        print(f"pegsize: {error}", file=sys.stderr)
        raise SystemExit(1) from error
    print(f"{arguments.cell}: every port current and labelled net within its limit at {', '.join(corners)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pegsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action in (("size", _size), ("netlists", _netlists), ("figures", _figures), ("proof", _proof),
                         ("crosscheck", _crosscheck),
                         ("parasitics", _parasitics), ("tables", _tables), ("charts", _charts),
                         ("bench-tables", _bench_tables), ("bench-size", _bench_size), ("budget", _budget),
                         ("extracted-op", _extracted_op)):
        command = commands.add_parser(name)
        command.add_argument("--kit", required=True)
        command.add_argument("--build", default="build")
        command.set_defaults(action=action)
        if name in ("size", "parasitics", "bench-size"):
            command.add_argument("--design", default="designs/vecmul.toml")
        if name == "parasitics":
            command.add_argument("--cell", choices=("ppf3", "gilbert"), default="ppf3")
            command.add_argument("--extracted", help="extracted netlist (default: BUILD/extracted/CELL.spice)")
        if name in ("size", "bench-size"):
            command.add_argument("--jobs", type=int, default=2,
                                 help="squaring trials and ngspice processes at once (default: 2)")
        if name == "tables":
            command.add_argument("--corner", action="append",
                                 help="corner to sweep (default: every corner of the kit)")
            command.add_argument("--jobs", type=int, default=os.cpu_count(),
                                 help="corners swept at once (default: every core)")
        if name == "charts":
            command.add_argument("--corner", default="tt")
        if name == "extracted-op":
            command.add_argument("--cell", default="gilbert")
            command.add_argument("--extracted", help="extracted netlist (default: BUILD/extracted/CELL.spice)")
            command.add_argument("--corner", action="append", help="corner to run (default: tt and ff_hot)")
        if name == "budget":
            command.add_argument("--jobs", type=int, default=os.cpu_count(),
                                 help="ngspice runs at once (default: every core)")
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (kits.KitError, design.DesignError, sizing.SizingError, params.ParamError,
            crosscheck.CrosscheckError, spice.SpiceError, parasitics.ParasiticError,
            tables.TableError, rawfile.RawError, lookup.LookupTableError, DeviceError,
            xschem.SchematicError, netlist.NetlistError, proof.ProofError, budget.BudgetError) as error:
        print(f"pegsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
