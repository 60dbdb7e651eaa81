# ------------------------------------------------------------------------------
# matching.py  mismatch sensitivity budget of vm_top
# ------------------------------------------------------------------------------
import argparse
import cmath
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pegsize import netlist, spice
from pegsize.kits import KitError, corners as kit_corners, load as load_kit
from pegsize.measure import wrdata

TOP          = "vm_top"
CONDITIONS   = Path("benches") / "vm_top_conditions.sp"
FREQUENCY_HZ = 1e9
DATA_FILE    = "matching.dat"
VECTORS      = ["frequency", "perturbed", "vci", "vcq", "vout"]
SETTINGS     = ((1, 0), (-1, 0), (0, 1), (0, -1), (0, 0), (1, 1))
# a stepped device needs no (1, 1), which gives only the nominal gain that the
# feedthrough is counted against
STEPPED      = SETTINGS[:5]
CONTRIBUTORS = 5
JOBS         = 2
GLOBAL_NODES = ("0",)
TOLERANCE    = 1e-6
PARTS        = 4
DUT          = "xdut"
CONTROLS     = (("vcip", "vcin"), ("vcqp", "vcqn"))
STEPPINGS    = ("alter", "reset")

# Each device is stepped by one unit. A transistor's gate is raised 1 mV
# against its net, which is a threshold 1 mV lower on an n device and 1 mV
# higher in magnitude on a p device. A resistor or capacitor grows by 1%.
THRESHOLD_STEP_V = 1e-3
VALUE_STEP       = 0.01
UNITS = {"transistor": ("mV", 1e3), "resistor": ("%", 1e2), "capacitor": ("%", 1e2)}
STEPS = {"transistor": THRESHOLD_STEP_V, "resistor": VALUE_STEP, "capacitor": VALUE_STEP}


class MatchingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    index:    int
    name:     str
    kind:     str
    model:    str
    nodes:    tuple
    sizes:    dict
    width:    float
    length:   float
    fingers:  int
    geometry: int


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
def flatten(bodies, primitives, top=TOP):
    """`top` as one subcircuit of primitive instances with hierarchical names
    (XCORE.XGI.XMRA1) and nets (XCORE.XGI.TA), in the netlist's own order."""
    if top not in bodies:
        raise MatchingError(f"the netlist has no subcircuit {top}")
    primitives = set(primitives)
    found = []

    def walk(cell, prefix, nets, within):
        for item in bodies[cell].instances:
            nodes = tuple(nets.get(node, node if node in GLOBAL_NODES else prefix + node)
                          for node in item.nodes)
            name = prefix + item.name
            if item.model in primitives:
                found.append(netlist.Instance(name, nodes, item.model, dict(item.sizes)))
                continue
            if item.model not in bodies:
                raise MatchingError(f"{name} is an instance of {item.model}, which is no kit device "
                                    "and no subcircuit of the netlist")
            if item.model in within:
                raise MatchingError(f"{name}: subcircuit {item.model} contains itself")
            child = bodies[item.model]
            if len(child.ports) != len(nodes):
                raise MatchingError(f"{name} gives {len(nodes)} nodes to {item.model}, "
                                    f"which has {len(child.ports)} ports")
            walk(item.model, name + ".", dict(zip(child.ports, nodes)), within | {item.model})

    ports = bodies[top].ports
    walk(top, "", {port: port for port in ports}, {top})
    return netlist.Subcircuit(top, list(ports), found)


# ------------------------------------------------------------------------------
# Devices and their sigmas
# ------------------------------------------------------------------------------
def _micrometres(value):
    # SG13G2 netlists give sizes in metres (5u), SKY130 netlists in um
    return value * 1e6 if value < 1e-3 else value


def _size(item, key):
    if key not in item.sizes:
        raise MatchingError(f"{item.name} ({item.model}) has no {key}=")
    return _micrometres(item.sizes[key])


def _kind(kit, model):
    if model in (kit.NFET, kit.PFET):
        return "transistor"
    if model == kit.CAPACITOR:
        return "capacitor"
    if model in kit.PASSIVES:
        return "resistor"
    raise MatchingError(f"kit {kit.NAME} has no device {model}")


def _resistor_width(kit, item):
    if "w" in item.sizes:
        return _size(item, "w")
    for width, model in getattr(kit, "RESISTOR_MODELS", {}).items():
        if model == item.model:
            return width
    raise MatchingError(f"{item.name} ({item.model}) has no w= and its model names no width")


def devices(flat, kit):
    """Every instance of the flattened cell as a Device, with the index of its
    passive geometry (equal model and sizes share one) or -1 for a transistor."""
    found, geometries = [], {}
    for index, item in enumerate(flat.instances, 1):
        kind = _kind(kit, item.model)
        fingers = item.sizes.get("m", 1)
        if fingers != int(fingers) or fingers < 1:
            raise MatchingError(f"{item.name} has m={fingers:g}, not a whole count")
        for key in ("nf", "ng"):
            if item.sizes.get(key, 1) != 1:
                raise MatchingError(f"{item.name} has {key}={item.sizes[key]:g}; the kit's formula takes "
                                    "one gate a finger and the count in m")
        if kind == "transistor":
            width, geometry = _size(item, "w"), -1
        else:
            width = _resistor_width(kit, item) if kind == "resistor" else _size(item, "w")
            key = (item.model, tuple(sorted(item.sizes.items())))
            geometry = geometries.setdefault(key, len(geometries))
        found.append(Device(index, item.name, kind, item.model, item.nodes, item.sizes,
                            width, _size(item, "l"), int(fingers), geometry))
    return found


def sigmas(kit, found, jobs=1):
    """Sigma of each device in the units of its step: mV of threshold, % of value.
    Each geometry is asked once, `jobs` at a time, since a kit may run ngspice
    for it."""
    formula = getattr(kit, "mismatch_sigma", None)
    if formula is None:
        raise MatchingError(f"kit {kit.NAME} has no mismatch formula (mismatch_sigma)")
    geometries = list(dict.fromkeys((device.model, device.width, device.length, device.fingers)
                                    for device in found))

    def one(geometry):
        try:
            return formula(*geometry), None
        except (KitError, ValueError, KeyError) as error:
            return None, error

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        answers = dict(zip(geometries, pool.map(one, geometries)))
    values = []
    for device in found:
        sigma, error = answers[device.model, device.width, device.length, device.fingers]
        if error is not None:
            raise MatchingError(f"{device.name} ({device.model}): no mismatch sigma: {error}") from error
        if sigma is None or not math.isfinite(sigma) or sigma <= 0:
            raise MatchingError(f"{device.name} ({device.model}, w={device.width:g} l={device.length:g} "
                                f"m={device.fingers}): mismatch sigma {sigma!r} is not a positive number")
        values.append(sigma * UNITS[device.kind][1])
    return values


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _sizes(sizes):
    return " ".join(f"{key}={value:.12g}" for key, value in sizes.items())


def _perturbed_cell(flat, found):
    """The flattened cell with one perturbing element on every device, each set by
    its own parameter mismatch_N (0 by default)."""
    lines = [f".subckt {flat.name} {' '.join(flat.ports)}"]
    for device in found:
        step = f"mismatch_{device.index}"
        nodes = list(device.nodes)
        if device.kind == "transistor":
            lines.append(f"V{step} {step}_gate {nodes[1]} {{{step}}}")
            nodes[1] = f"{step}_gate"
        elif device.kind == "resistor":
            # ngspice raises a zero resistor to 1e-12 ohm, so the series resistor
            # is a current-controlled source, which is an exact short at zero
            lines.append(f"H{step} {nodes[0]} {step}_a V{step} {{{step} * nominal_{device.geometry}}}")
            lines.append(f"V{step} {step}_a {step}_b 0")
            nodes[0] = f"{step}_b"
        else:
            lines.append(f"C{step} {nodes[0]} {nodes[1]} {{{step} * nominal_{device.geometry}}}")
        lines.append(f"{device.name} {' '.join(nodes)} {device.model} {_sizes(device.sizes)}")
    lines.append(".ends")
    return lines


def _geometries(found):
    first = {}
    for device in found:
        if device.geometry >= 0:
            first.setdefault(device.geometry, device)
    return [first[index] for index in sorted(first)]


def _measurement(found, stepping="alter"):
    """A copy of each passive geometry on its own source, and the control lines that
    read its value into nominal_N: resistors at DC from 1 V, capacitors at 1 GHz.
    The value is kept as a parameter for the reset stepping and as a variable for
    the alter stepping, from the same printed text."""
    keep = "alterparam" if stepping == "reset" else "set"
    elements, resistors, capacitors = [], [], []
    for device in _geometries(found):
        name = f"measure_{device.geometry}"
        grounds = " ".join("0" for _ in device.nodes[1:])
        source = "dc 1" if device.kind == "resistor" else "dc 0 ac 1"
        elements.append(f"V{name} {name} 0 {source}")
        elements.append(f"X{name} {name} {grounds} {device.model} {_sizes(device.sizes)}")
        if device.kind == "resistor":
            resistors += [f"let {name} = 1 / (-i(V{name}))", f"print {name}",
                          f"{keep} nominal_{device.geometry} = $&{name}"]
        else:
            capacitors += [f"let {name} = imag(-i(V{name})) / (2 * pi * {FREQUENCY_HZ:g})", f"print {name}",
                           f"{keep} nominal_{device.geometry} = $&{name}"]
    control = ["op"] + resistors + [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"] + capacitors + ["destroy all"]
    return elements, control


def _response(index, setting_i, setting_q):
    # Every plot is destroyed once written, because ngspice keeps each of the
    # 600 or so plots of a corner and a SKY130 process passed 4 GB without it.
    return [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let perturbed = {index}", f"let vci = {setting_i}", f"let vcq = {setting_q}",
            "let vout = v(outp) - v(outn)",
            f"wrdata {DATA_FILE} perturbed vci vcq vout", "destroy all"]


def _reset_steps(stepped):
    """Control lines of the nominal run (perturbed 0) and one run for each stepped
    device, each at every setting of SETTINGS, with every value a parameter and
    the circuit rebuilt by reset before each run."""
    lines = []
    for device in [None] + list(stepped):
        index = 0 if device is None else device.index
        if device is not None:
            lines.append(f"alterparam mismatch_{index} = {STEPS[device.kind]:g}")
        for setting_i, setting_q in SETTINGS:
            lines += [f"alterparam ki = {setting_i}", f"alterparam kq = {setting_q}", "reset"]
            lines += _response(index, setting_i, setting_q)
        if device is not None:
            lines.append(f"alterparam mismatch_{index} = 0")
    return lines


def _element(device):
    """The perturbing element of a device as ngspice names it inside the bench's
    instance, and the instance parameter that sets it."""
    letter, parameter = {"transistor": ("v", "dc"), "resistor": ("h", "gain"),
                         "capacitor": ("c", "capacitance")}[device.kind]
    return f"{letter}.{DUT}.{letter}mismatch_{device.index}", parameter


def _altered_steps(stepped):
    """The runs of _reset_steps with the perturbing elements and the control
    sources set in place by alter, which ngspice takes without rebuilding the
    circuit, so that the models are not set up again for every run."""
    lines = []
    for pair in CONTROLS:
        positive, negative = pair
        lines += [f"let {positive}_cm = (@{positive}[dc] + @{negative}[dc]) / 2",
                  f"let {positive}_half = (@{positive}[dc] - @{negative}[dc]) / 2"]
    for device in [None] + list(stepped):
        index = 0 if device is None else device.index
        if device is not None:
            element, parameter = _element(device)
            scale = "" if device.kind == "transistor" else f" * $nominal_{device.geometry}"
            lines.append(f"alter {element} {parameter} = {STEPS[device.kind]:g}{scale}")
        for setting_i, setting_q in (SETTINGS if device is None else STEPPED):
            for (positive, negative), setting in zip(CONTROLS, (setting_i, setting_q)):
                lines += [f"alter {positive} dc = {positive}_cm + {setting} * {positive}_half",
                          f"alter {negative} dc = {positive}_cm - {setting} * {positive}_half"]
            lines += _response(index, setting_i, setting_q)
        if device is not None:
            lines.append(f"alter {element} {parameter} = 0")
    return lines


def deck(kit, corner, flat, found, includes, project=Path("."), stepped=None, stepping="alter"):
    """The sensitivity deck of one corner; every device of `found` is stepped
    unless `stepped` names a part of them, by alter or by parameters and reset."""
    if stepping not in STEPPINGS:
        raise MatchingError(f"no stepping {stepping!r}; the steppings are {', '.join(STEPPINGS)}")
    conditions = Path(project) / CONDITIONS
    if not conditions.is_file():
        raise MatchingError(f"no bench conditions at {conditions}")
    elements, measure = _measurement(found, stepping)
    lines = [f"* matching of {flat.name} at {corner['name']}"] + kit.header(corner)
    lines.append(f".param vdd = {corner['vdd']}")
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".param mismatch_{device.index} = 0" for device in found]
    lines += [f".param nominal_{device.geometry} = 1" for device in _geometries(found)]
    lines += _perturbed_cell(flat, found)
    lines.append(f".include {conditions.resolve()}")
    lines += elements
    lines += [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              "set appendwrite"]
    steps = _altered_steps if stepping == "alter" else _reset_steps
    lines += measure + steps(found if stepped is None else stepped)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the results
# ------------------------------------------------------------------------------
def read_responses(path, indices):
    """Differential response by perturbed index (0 nominal, then the devices'
    own indices) and setting, each present exactly once."""
    indices = [0] + [index for index in indices if index != 0]
    try:
        table = wrdata.read(path, VECTORS, ["vout"])
    except wrdata.BenchError as error:
        raise MatchingError(str(error)) from error
    vectors = table.vectors
    found = {}
    for row in range(len(table.lines)):
        where = table.where(row)
        frequency = vectors["frequency"][row]
        if abs(frequency - FREQUENCY_HZ) > FREQUENCY_HZ * TOLERANCE:
            raise MatchingError(f"{where}: frequency {frequency:.6g} Hz, expected {FREQUENCY_HZ:.6g} Hz")
        index = vectors["perturbed"][row]
        if index != round(index) or int(index) not in indices:
            raise MatchingError(f"{where}: perturbed device {index:g} was not run")
        setting = (vectors["vci"][row], vectors["vcq"][row])
        if setting not in SETTINGS:
            raise MatchingError(f"{where}: setting ({setting[0]:g}, {setting[1]:g}) is not one of {SETTINGS}")
        key = (int(index), tuple(int(value) for value in setting))
        if key in found:
            raise MatchingError(f"{where}: device {key[0]} at ({key[1][0]}, {key[1][1]}) repeated")
        found[key] = complex(vectors["vout"][row])
    missing = [(index, setting) for index in indices for setting in (SETTINGS if index == 0 else STEPPED)
               if (index, setting) not in found]
    if missing:
        listed = ", ".join(f"device {index} at ({setting[0]}, {setting[1]})" for index, setting in missing[:6])
        raise MatchingError(f"{path}: {len(missing)} rows missing: {listed}")
    return {index: {setting: found[(index, setting)] for setting in SETTINGS if (index, setting) in found}
            for index in indices}


def read_nominals(printed, found, where):
    values = {}
    for device in _geometries(found):
        name = f"measure_{device.geometry}"
        value = printed.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise MatchingError(f"{where}: no positive value of {name} ({device.model} "
                                f"{_sizes(device.sizes)}) in the log")
        values[device.geometry] = value
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(response):
    """Ratio (dB), phase (deg), the (0, 0) response and, where (1, 1) was run,
    the maximum gain, from the responses at the settings."""
    gain_i = (response[(1, 0)] - response[(-1, 0)]) / 2
    gain_q = (response[(0, 1)] - response[(0, -1)]) / 2
    if gain_i == 0 or gain_q == 0 or response.get((1, 1)) == 0:
        raise MatchingError("a response of zero at full scale has no ratio or phase")
    return {"ratio": 20 * math.log10(abs(gain_i) / abs(gain_q)),
            "phase": math.degrees(cmath.phase(gain_q / gain_i)),
            "zero": response[(0, 0)],
            "maximum": abs(response[(1, 1)]) if (1, 1) in response else None}


def _wrapped(degrees):
    return (degrees + 180) % 360 - 180


def sensitivities(nominal, perturbed, step):
    """Change of each figure for one step of the device: ratio in dB, phase in deg,
    and the (0, 0) response in parts of the maximum gain."""
    return {"ratio": (perturbed["ratio"] - nominal["ratio"]) / step,
            "phase": _wrapped(perturbed["phase"] - nominal["phase"]) / step,
            "feedthrough": abs(perturbed["zero"] - nominal["zero"]) / nominal["maximum"] / step}


def combine(names, slopes, sigma_values, count=CONTRIBUTORS):
    """Root sum of squares of slope times sigma, and the `count` largest terms with
    their share of the variance, largest first (netlist order among equals)."""
    if not (len(names) == len(slopes) == len(sigma_values)):
        raise MatchingError(f"{len(names)} names, {len(slopes)} sensitivities and {len(sigma_values)} sigmas")
    if not names:
        raise MatchingError("no devices to combine")
    terms = [slope * sigma for slope, sigma in zip(slopes, sigma_values)]
    if not all(math.isfinite(term) for term in terms):
        raise MatchingError("a sensitivity or sigma is not finite")
    variance = sum(term * term for term in terms)
    order = sorted(range(len(terms)), key=lambda index: -abs(terms[index]))
    largest = [{"name": names[index], "sensitivity": slopes[index], "sigma": sigma_values[index],
                "share": terms[index] ** 2 / variance if variance else 0.0} for index in order[:count]]
    return math.sqrt(variance), largest


def corner_record(found, sigma_values, responses):
    """Nominal figures, predicted sigmas and largest contributors at one corner."""
    nominal = figures(responses[0])
    slopes = {"ratio": [], "phase": [], "feedthrough": []}
    for device in found:
        step = STEPS[device.kind] * UNITS[device.kind][1]
        for figure, value in sensitivities(nominal, figures(responses[device.index]), step).items():
            slopes[figure].append(value)
    names = [device.name for device in found]
    units = [UNITS[device.kind][0] for device in found]
    record = {"ratio_db": nominal["ratio"], "phase_deg": nominal["phase"],
              "feedthrough_dbc": _dbc(abs(nominal["zero"]) / nominal["maximum"]),
              "gain_max_db": 20 * math.log10(nominal["maximum"]), "sigma": {}, "contributors": {}}
    for figure in slopes:
        sigma, largest = combine(names, slopes[figure], sigma_values)
        for entry in largest:
            entry["unit"] = units[names.index(entry["name"])]
        record["contributors"][figure] = largest
        record["sigma"][figure] = sigma
    record["sigma"]["ratio_db"] = record["sigma"].pop("ratio")
    record["sigma"]["phase_deg"] = record["sigma"].pop("phase")
    record["sigma"]["feedthrough_dbc"] = _dbc(record["sigma"].pop("feedthrough"))
    return record


def _dbc(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _inputs(kit, build, netlist_path=None):
    build = Path(build)
    if netlist_path is None:
        netlist_path = build / "netlist" / kit.NAME / f"{TOP}.spice"
    netlist_path = Path(netlist_path)
    params_folder = build / "params" / kit.NAME
    if not netlist_path.is_file():
        raise MatchingError(f"no netlist at {netlist_path}")
    includes = sorted(params_folder.glob("*.spice"))
    if params_folder / f"{TOP}.spice" not in includes:
        raise MatchingError(f"no parameter include at {params_folder / (TOP + '.spice')}")
    return netlist_path, includes


def _parts(stepped, count):
    """The stepped devices in `count` runs of nearly equal length, in order."""
    size, extra = divmod(len(stepped), count)
    parts, start = [], 0
    for index in range(count):
        end = start + size + (index < extra)
        parts.append(list(stepped[start:end]))
        start = end
    return [part for part in parts if part] or [[]]


def simulate(kit, corners, flat, found, includes, build=Path("build"), project=Path("."), jobs=JOBS,
             stepped=None, stepping="alter"):
    """The measured passive values and the responses of each corner, `jobs`
    ngspice processes at a time. The alter stepping splits each corner's devices
    over PARTS processes, a fixed count, so that the figures do not depend on
    `jobs`; the reset stepping runs a corner in one process."""
    stepped = found if stepped is None else stepped
    count = PARTS if stepping == "alter" else 1
    work, places = [], []
    for corner in corners:
        folder = Path(build) / "runs" / "matching" / kit.NAME / corner["name"]
        for index, part in enumerate(_parts(stepped, count)):
            where = folder / f"part{index}" if count > 1 else folder
            work.append((deck(kit, corner, flat, found, includes, project, part, stepping), where, kit, "matching"))
            places.append((corner["name"], where, part))
    printed = spice.run_many(work, jobs)

    results = {}
    for (name, where, part), values in zip(places, printed):
        nominals = read_nominals(values, found, where / "matching.log")
        responses = read_responses(where / DATA_FILE, [device.index for device in part])
        if name not in results:
            results[name] = (nominals, responses)
        else:
            results[name][1].update({index: response for index, response in responses.items() if index != 0})
    return [results[corner["name"]] for corner in corners]


def run(kit, build=Path("build"), project=Path("."), jobs=JOBS, netlist_path=None):
    """The matching record of vm_top at every corner of the kit, JSON-ready, from
    build/netlist/KIT or the netlist given."""
    built, includes = _inputs(kit, build, netlist_path)
    netlist_path = built
    try:
        bodies = netlist.read(netlist_path)
    except netlist.NetlistError as error:
        raise MatchingError(str(error)) from error
    flat = flatten(bodies, (kit.NFET, kit.PFET, *kit.PASSIVES))
    found = devices(flat, kit)
    sigma_values = sigmas(kit, found, jobs)
    corners = kit_corners(kit, project)

    started = time.monotonic()
    results = simulate(kit, corners, flat, found, includes, build, project, jobs)
    record = {"kit": kit.NAME, "cell": TOP, "frequency_hz": FREQUENCY_HZ,
              "threshold_step_mv": THRESHOLD_STEP_V * 1e3, "value_step_percent": VALUE_STEP * 1e2,
              "devices": len(found), "seconds": time.monotonic() - started, "corners": {}}
    for corner, (nominals, responses) in zip(corners, results):
        entry = corner_record(found, sigma_values, responses)
        entry["passives"] = {device.name: nominals[device.geometry] for device in found if device.geometry >= 0}
        record["corners"][corner["name"]] = entry
    record["worst_ratio_corner"] = max(record["corners"],
                                       key=lambda name: record["corners"][name]["sigma"]["ratio_db"])
    return record


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(record):
    """Printed lines: the predicted sigma of every corner and the worst of the ratio."""
    corners = record.get("corners")
    if not corners:
        raise MatchingError(f"matching record of {record.get('kit')} has no corners")
    lines = [f"matching of {record['cell']} on {record['kit']} at {record['frequency_hz'] / 1e9:g} GHz, "
             f"{record['devices']} devices",
             f"  {'corner':<10}{'ratio sigma dB':>16}{'phase sigma deg':>17}{'feedthrough rms dBc':>21}"]
    for name, entry in corners.items():
        sigma = entry["sigma"]
        lines.append(f"  {name:<10}{sigma['ratio_db']:>16.3f}{sigma['phase_deg']:>17.3f}"
                     f"{sigma['feedthrough_dbc']:>21.1f}")
    worst = max(corners, key=lambda name: corners[name]["sigma"]["ratio_db"])
    lines.append(f"  worst ratio sigma at {worst}: {corners[worst]['sigma']['ratio_db']:.3f} dB")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pegsize.sizing.matching",
                                     description="Predict the mismatch sigma of the I/Q ratio, phase and "
                                                 "feedthrough of vm_top at every corner of a kit.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build", help="folder of built files (default: build)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once (default: {JOBS})")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kit)
        record = run(kit, Path(args.build), jobs=args.jobs)
    except (MatchingError, KitError, spice.SpiceError) as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    path = Path(args.build) / "sizing" / f"{kit.NAME}_matching.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print("\n".join(report(record)))
    print(f"  {path}, {record['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
