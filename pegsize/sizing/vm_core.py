# ------------------------------------------------------------------------------
# vm_core.py  core coupling, load and squaring-device choice
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from pegsize import equations, spice, xschem
from pegsize.sizing.passive import Capacitor, Resistor, SizingError, kit_value

SWEEP_STEP = 0.005


# ------------------------------------------------------------------------------
# Coupling, bias resistors and load
# ------------------------------------------------------------------------------
def passives(fits, request, sq_gate_load, kit, r_load):
    wanted = request["core"]
    f_min = request["band"]["f_min_ghz"] * 1e9
    corner = f_min / wanted["high_pass_ratio"]
    narrow = kit_value(wanted["bias_resistor_width_um"], kit.NAME)
    minimum = kit_value(wanted["resistor_min_l_um"], kit.NAME)

    c_sq = Capacitor(fits, wanted["coupling_ratio"] * sq_gate_load)
    r_sq = Resistor(fits, narrow, 1 / (2 * math.pi * corner * (c_sq.at("tt") + sq_gate_load)), minimum)
    source = request["ppf3"]["source_ohm"]
    c_in = Capacitor(fits, 1 / (2 * math.pi * corner * 2 * source))
    r_in = Resistor(fits, narrow, wanted["input_bias_ratio"] * source, minimum)
    return {"c_sq": c_sq, "r_sq": r_sq, "c_in": c_in, "r_in": r_in, "r_load": r_load,
            "divider": c_sq.at("tt") / (c_sq.at("tt") + sq_gate_load)}


def filter_load(kit, cell_point_rf, cell_point_sq, c_sq):
    """Load of one filter output: two RF gates, and two squaring gates behind the
    coupling capacitor, whose bottom plate hangs on the output."""
    gates = 2 * cell_point_sq["cgg"]
    series = c_sq.at("tt") * gates / (c_sq.at("tt") + gates)
    plate = kit.BOTTOM_PLATE_F_UM2 * c_sq.side ** 2
    return {"rf_gates_f": 2 * cell_point_rf["cgg"], "squaring_path_f": series, "bottom_plate_f": plate,
            "total_f": 2 * cell_point_rf["cgg"] + series + plate}


# ------------------------------------------------------------------------------
# Static sweep of one cell at maximum gain
# ------------------------------------------------------------------------------
def trial_cell(kit, values, name, folder):
    """The gilbert drawing netlisted for trial sizes, as subcircuit `name`."""
    try:
        text, _ = xschem.subcircuit(kit.NAME, "gilbert", values, folder)
    except xschem.SchematicError as error:
        raise SizingError(f"trial cell {name}: {error}") from error
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gilbert"]:
            line = " ".join([".subckt", name] + words[2:])
        lines.append(line)
    return lines


def sweep_deck(kit, corner, candidates, drive_vpp, folder):
    """One deck that sweeps every candidate cell with the differential RF input.

    candidates: (cell, levels), where the cell is a dict of gilbert parameters,
    netlisted from the drawing in `folder`, or the path of a netlist that holds
    the subcircuit gilbert (one such at most), and levels hold v_rf, v_sq, v_bp,
    vcp, vcn, v_out, vdd and divider (the squaring gates' share of the input)."""
    span = drive_vpp / 2
    lines = ["* static sweep of Gilbert cells at maximum gain"] + kit.header(corner)
    lines += ["VD d 0 0"]
    if sum(isinstance(cell, Path) for cell, _ in candidates) > 1:
        raise SizingError("one sweep takes one netlist at most, since each holds the subcircuit gilbert")
    for index, (values, levels) in enumerate(candidates):
        if isinstance(values, Path):
            if not values.is_file():
                raise SizingError(f"no netlist at {values}")
            name = "gilbert"
            lines.append(f".include {values.resolve()}")
        else:
            name = f"gilbert{index}"
            lines += trial_cell(kit, values, name, Path(folder) / name)
        lines += [f"VDD{index} vdd{index} 0 {levels['vdd']:.6g}",
                  f"VRF{index} rf{index} 0 {levels['v_rf']:.6g}",
                  f"VSQ{index} sq{index} 0 {levels['v_sq']:.6g}",
                  f"ERFP{index} rfp{index} rf{index} d 0 0.5",
                  f"ERFN{index} rfn{index} rf{index} d 0 -0.5",
                  f"ESQP{index} sqp{index} sq{index} d 0 {0.5 * levels['divider']:.6g}",
                  f"ESQN{index} sqn{index} sq{index} d 0 {-0.5 * levels['divider']:.6g}",
                  f"VBP{index} bp{index} 0 {levels['v_bp']:.6g}",
                  f"VCP{index} cp{index} 0 {levels['vcp']:.6g}",
                  f"VCN{index} cn{index} 0 {levels['vcn']:.6g}",
                  f"VOP{index} op{index} 0 {levels['v_out']:.6g}",
                  f"VON{index} on{index} 0 {levels['v_out']:.6g}",
                  f"X{index} rfp{index} rfn{index} sqp{index} sqn{index} cp{index} cn{index} bp{index} "
                  f"op{index} on{index} vdd{index} 0 {name}"]
    lines += [".control", f"dc VD {-span:.6g} {span:.6g} {SWEEP_STEP:g}"]
    for index in range(len(candidates)):
        lines += [f"let out{index} = i(VON{index}) - i(VOP{index})", f"wrdata sweep{index}.txt out{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sweep data at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SizingError(f"{path} is garbled: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 5:
        raise SizingError(f"{path} holds {data.shape} values, not a sweep of two columns")
    return data[:, 0], data[:, 1]


def static_imd3(kit, corner, candidates, drive_vpp, folder, names=None):
    """IMD3 in dBc and the slope of each candidate from one ngspice run; `names`
    label the candidates in a failure."""
    names = names or [f"sweep {index}" for index in range(len(candidates))]
    try:
        spice.run(sweep_deck(kit, corner, candidates, drive_vpp, folder), folder, kit, "sweep")
    except spice.SpiceError as error:
        raise SizingError(f"the sweep of {', '.join(names)} at {corner['name']}: {error}") from error
    results = []
    for index, name in enumerate(names):
        try:
            voltage, current = read_sweep(Path(folder) / f"sweep{index}.txt")
            a1, a3 = equations.odd_coefficients(voltage, current)
        except (SizingError, equations.EquationError) as error:
            raise SizingError(f"{name} at {corner['name']}: {error}") from error
        results.append({"imd3_dbc": equations.imd3_dbc(a1, a3, drive_vpp / 4), "a1": a1, "a3": a3})
    return results
