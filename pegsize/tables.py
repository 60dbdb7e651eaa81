# ------------------------------------------------------------------------------
# tables.py  gm/ID tables from one ngspice sweep a corner
# ------------------------------------------------------------------------------
import json
import math
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pegsize import rawfile, spice
from pegsize.kits import corners as kit_corners

DEVICES = ("nfet", "pfet")

# per um of width
SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
VOLTAGES = ("vth", "vdsat")
DERIVED = ("gm_id", "gm_gds", "ft")
QUANTITIES = SCALED + VOLTAGES + DERIVED
AXES = ("l", "vsb", "vds", "vgs")


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
def grid(kit, corner, lengths=None):
    """Axes of one table: L in um, VSB, VDS and VGS in volts as magnitudes."""
    vdd = float(corner["vdd"])
    step = kit.TABLE_STEP
    count = int(round(vdd / step))
    if not math.isclose(count * step, vdd, abs_tol=1e-9):
        raise TableError(f"{kit.NAME}: supply {vdd} V is no multiple of the {step} V step")
    lengths = tuple(kit.TABLE_LENGTHS if lengths is None else lengths)
    if not lengths or any(b <= a for a, b in zip(lengths, lengths[1:])):
        raise TableError(f"{kit.NAME}: table lengths must rise: {lengths}")
    vsb = tuple(kit.TABLE_VSB)
    if max(vsb) >= vdd:
        raise TableError(f"{kit.NAME}: VSB of {max(vsb)} V reaches the supply")
    return {"l": np.array(lengths, float), "vsb": np.array(vsb, float),
            "vds": step * np.arange(1, count + 1), "vgs": step * np.arange(0, count + 1)}


def _instance(device, index):
    return f"x{device[0]}{index}"


def _model(kit, device):
    return {"nfet": kit.NFET, "pfet": kit.PFET}[device]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(kit, corner, axes, devices=DEVICES, lengths=None):
    """One deck that sweeps every device and length of `devices` at every VSB.

    The n devices have their sources at ground. The p devices see the same
    voltages negated through controlled sources, so one nested sweep serves both."""
    lengths = axes["l"] if lengths is None else lengths
    step = kit.TABLE_STEP
    lines = [f"* gm/ID sweep of {kit.NAME} at {corner['name']}"] + kit.header(corner)
    lines += ["vg  g  0 dc 0", "vd  d  0 dc 0", "vb  b  0 dc 0",
              "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    saves = ["v(d)", "v(b)"]
    nodes = {"nfet": ("d", "g", "b"), "pfet": ("dp", "gp", "bp")}
    for device in devices:
        drain, gate, bulk = nodes[device]
        for index, length in enumerate(lengths):
            name = _instance(device, index)
            lines.append(kit.mosfet(name, drain, gate, "0", bulk, _model(kit, device),
                                    kit.TABLE_WIDTH, length))
            saves += [f"{kit.probe(name, _model(kit, device))}[{item}]" for item in kit.OPERATING_POINT]

    lines += [".control", "set filetype=binary"]
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    vgs, vds = axes["vgs"], axes["vds"]
    for index, vsb in enumerate(axes["vsb"]):
        lines.append(f"alter vb dc = {-vsb:.6g}")
        lines.append(f"dc vg {vgs[0]:.6g} {vgs[-1]:.6g} {step:.6g} vd {vds[0]:.6g} {vds[-1]:.6g} {step:.6g}")
        lines.append(f"write vsb{index}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Raw sweeps to table arrays
# ------------------------------------------------------------------------------
def _series_resistance(op, vgs, vds):
    """Source and drain resistance seen between the terminals and the model's inner
    nodes, at the point of most current, where the voltage drops are largest."""
    peak = int(np.argmax(op["id"]))
    current = op["id"][peak]
    if not current > 0:
        raise TableError("no positive drain current in the sweep")
    source = (vgs[peak] - op["vgs"][peak]) / current
    drain = (vds[peak] - op["vds"][peak]) / current - source
    for name, value in (("source", source), ("drain", drain)):
        if value < -1e-3 or not math.isfinite(value):
            raise TableError(f"{name} resistance of {value:.4g} ohm from the inner node voltages")

    # a model that reported signed inner voltages would show up here as a
    # resistance that takes most of the drive
    source, drain = max(source, 0.0), max(drain, 0.0)
    if (op["gm"][peak] + op["gds"][peak] + op["gmb"][peak]) * source + op["gds"][peak] * drain > 1:
        raise TableError(f"series resistances of {source:.4g} and {drain:.4g} ohm would take "
                         "more than half of the drive")
    return source, drain


def convert(kit, sweeps, axes, devices=DEVICES, lengths=None):
    """Table arrays from the vectors of the raw files, one file per VSB.

    Conductances are referred to the terminals: with resistances Rs and Rd in
    series, each falls by D = 1 + (gm + gds + gmb) Rs + gds Rd. The gate then
    pulls the inner source up by gm Rs / D and the inner drain down by gm Rd / D,
    which takes that share of Cgs off the input capacitance and adds that of Cgd."""
    lengths = axes["l"] if lengths is None else lengths
    vgs, vds = axes["vgs"], axes["vds"]
    shape = (len(lengths), len(axes["vsb"]), len(vds), len(vgs))
    expected_vgs = np.tile(vgs, len(vds))
    expected_vds = np.repeat(vds, len(vgs))
    if len(sweeps) != len(axes["vsb"]):
        raise TableError(f"{len(sweeps)} sweeps for {len(axes['vsb'])} values of VSB")

    tables = {device: {name: np.empty(shape) for name in SCALED + VOLTAGES} for device in devices}
    for index, (vsb, vectors) in enumerate(zip(axes["vsb"], sweeps)):
        # the nested sweep steps VGS inside VDS
        for name, expected in (("v(v-sweep)", expected_vgs), ("v(d)", expected_vds),
                               ("v(b)", np.full(expected_vds.shape, -vsb))):
            found = vectors.get(name)
            if found is None or found.shape != expected.shape or not np.allclose(found, expected, atol=1e-9):
                raise TableError(f"sweep {index}: {name} is not the expected grid")

        for device in devices:
            for position, length in enumerate(lengths):
                prefix = kit.probe(_instance(device, position), _model(kit, device))
                op = {}
                for item in kit.OPERATING_POINT:
                    # ngspice names a current i(...) and a voltage v(...)
                    key = f"{prefix}[{item}]"
                    matches = [name for name in (key, f"i({key})", f"v({key})") if name in vectors]
                    if len(matches) != 1:
                        raise TableError(f"sweep {index}: no vector {key}")
                    op[item] = vectors[matches[0]]
                values = kit.terminal(op)
                source, drain = _series_resistance(values, expected_vgs, expected_vds)
                drop = 1 + (values["gm"] + values["gds"] + values["gmb"]) * source + values["gds"] * drain
                values["cgg"] = values["cgg"] - values["gm"] * (values["cgs"] * source
                                                                - values["cgd"] * drain) / drop
                for name in ("gm", "gds", "gmb"):
                    values[name] = values[name] / drop
                for name in SCALED:
                    tables[device][name][position, index] = (values[name] / kit.TABLE_WIDTH).reshape(shape[2:])
                for name in VOLTAGES:
                    tables[device][name][position, index] = values[name].reshape(shape[2:])

    # Conductances may fall to zero or below where leakage carries the current
    # (a long p device at VGS = 0 under body bias), so only the current and the
    # gate capacitance must be positive everywhere.
    for device in devices:
        table = tables[device]
        for name in ("id", "cgg"):
            if not np.all(table[name] > 0):
                worst = np.unravel_index(np.argmin(table[name]), shape)
                raise TableError(f"{device}: {name} is not positive at L {lengths[worst[0]]} um, "
                                 f"VSB {axes['vsb'][worst[1]]}, VDS {vds[worst[2]]:.3f}, "
                                 f"VGS {vgs[worst[3]]:.3f}")
        table["gm_id"] = table["gm"] / table["id"]
        table["gm_gds"] = table["gm"] / table["gds"]
        table["ft"] = table["gm"] / (2 * math.pi * table["cgg"])
    return tables


def save(path, kit, corner, axes, tables):
    """Write the table through a temporary file, so no table is ever half written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {name: axes[name] for name in AXES}
    for device, table in tables.items():
        for name in QUANTITIES:
            arrays[f"{device}.{name}"] = table[name].astype(np.float32)
    meta = {"kit": kit.NAME, "corner": corner, "width_um": kit.TABLE_WIDTH,
            "devices": {"nfet": kit.NFET, "pfet": kit.PFET}, "units":
            "per um of width: id A, gm gds gmb S, cgg cgs cgd cdd F; ft Hz; volts as magnitudes"}
    arrays["meta"] = np.array(json.dumps(meta))
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, **arrays)
    os.replace(partial, path)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def build_corner(kit, corner, build=Path("build"), lengths=None):
    """Sweep one corner in one ngspice process and write build/tables/KIT/CORNER.npz."""
    axes = grid(kit, corner, lengths)
    folder = Path(build) / "runs" / "tables" / kit.NAME / corner["name"]
    target = Path(build) / "tables" / kit.NAME / f"{corner['name']}.npz"

    # an older table must not outlive a failed run
    target.unlink(missing_ok=True)
    start = time.monotonic()
    spice.run(deck(kit, corner, axes), folder, kit, "tables")
    sweeps = [rawfile.read(folder / f"vsb{index}.raw") for index in range(len(axes["vsb"]))]
    save(target, kit, corner, axes, convert(kit, sweeps, axes))

    # the raw files are large and never read again
    for index in range(len(axes["vsb"])):
        (folder / f"vsb{index}.raw").unlink()
    return target, time.monotonic() - start


def build(kit, names=None, build=Path("build"), workers=None, project=Path("."), lengths=None):
    """Tables of the named corners (default: every corner of the kit), one worker a corner."""
    found = kit_corners(kit, project)
    if names:
        known = {corner["name"] for corner in found}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise TableError(f"{kit.NAME} has no corner {', '.join(unknown)}; "
                             f"its corners are {', '.join(sorted(known))}")
        found = [corner for corner in found if corner["name"] in names]
    workers = max(1, min(len(found), workers or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda corner: build_corner(kit, corner, build, lengths), found))


# ------------------------------------------------------------------------------
# Benchmark
# ------------------------------------------------------------------------------
def benchmark(kit, corner, build=Path("build")):
    """Seconds of the one-process sweep, and of one process per device and length.

    Both run one after the other on one core, so the ratio is the cost of
    loading the models again for each point list."""
    axes = grid(kit, corner)
    folder = Path(build) / "runs" / "bench-tables" / kit.NAME
    if folder.exists():
        shutil.rmtree(folder)

    start = time.monotonic()
    spice.run(deck(kit, corner, axes), folder / "one", kit, "tables")
    one = time.monotonic() - start

    start = time.monotonic()
    runs = 0
    for device in DEVICES:
        for index, length in enumerate(axes["l"]):
            spice.run(deck(kit, corner, axes, (device,), (length,)),
                      folder / f"{device}_{index}", kit, "tables")
            runs += 1
    many = time.monotonic() - start
    shutil.rmtree(folder)
    return one, many, runs
