# ------------------------------------------------------------------------------
# budget.py  bandwidth budget of vm_top by stage
# ------------------------------------------------------------------------------
import math
from pathlib import Path

from pegsize import spice
from pegsize.kits import corners as kit_corners

CONDITIONS = Path("benches") / "vm_top_conditions.sp"
BAND_HZ = (1e9, 2e9)

# gates of the two Gilbert cells, as vm_core names the filter outputs
GATES = "v(xdut.xcore.oip) - v(xdut.xcore.oin) + v(xdut.xcore.oqp) - v(xdut.xcore.oqn)"

# stage, numerator, denominator, run of each
STAGES = [
    ("input", "rfin", "source", "open"),
    ("balun and filter", "gates", "rfin", "open"),
    ("gilbert internal nodes", "current", "gates_short", "short"),
    ("core output", "vout", "transfer", None),
]


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def fall_db(low, high):
    """Fall in dB of a complex transfer from the band's bottom to its top."""
    if low == 0 or high == 0 or not all(math.isfinite(abs(value)) for value in (low, high)):
        raise BudgetError(f"transfer of {low!r} and {high!r} has no finite fall")
    return 20 * math.log10(abs(low) / abs(high))


def pole_for_fall(fall):
    """Single real pole that falls `fall` dB from 1 to 2 GHz, in Hz; None at no fall."""
    if fall <= 0:
        return None
    ratio = 10 ** (fall / 10)
    low, high = BAND_HZ
    if ratio >= (high / low) ** 2:
        raise BudgetError(f"a fall of {fall:.2f} dB is steeper than one pole gives")
    return math.sqrt((high ** 2 - ratio * low ** 2) / (ratio - 1))


def stage_falls(values):
    """Fall of each stage from the probes of the open run and the shorted run.

    values: {"open": {name: (low, high)}, "short": {...}}, complex transfers at 1 and
    2 GHz. The core output is the open run's output over the shorted run's current,
    both taken against the gate voltage of their own run."""
    falls = {}
    for stage, numerator, denominator, run in STAGES:
        if run is None:
            continue
        probes = values[run]
        falls[stage] = fall_db(probes[numerator][0] / probes[denominator][0],
                               probes[numerator][1] / probes[denominator][1])
    opened, shorted = values["open"], values["short"]
    impedance = [(opened["vout"][index] / opened["gates"][index])
                 / (shorted["current"][index] / shorted["gates_short"][index]) for index in (0, 1)]
    falls["core output"] = fall_db(*impedance)
    falls["whole path"] = fall_db(opened["vout"][0] / opened["source"][0], opened["vout"][1] / opened["source"][1])
    return falls


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def _conditions(project):
    path = Path(project) / CONDITIONS
    if not path.is_file():
        raise BudgetError(f"no bench conditions at {path}")
    return path.read_text().splitlines()


def deck(kit, corner, netlist, include, project=Path("."), short=False):
    """vm_top at maximum gain under the bench conditions, printing the probes at 1 and
    2 GHz; with short, each output is held at AC ground through a sense source."""
    lines = [f"* budget of vm_top at {corner['name']}"] + kit.header(corner)
    lines += [f".param vdd={corner['vdd']}", f".include {Path(include).resolve()}",
              f".include {Path(netlist).resolve()}"]
    lines += _conditions(project)
    if short:
        lines += ["vsensep outp shortp 0", "cshortp shortp 0 1", "vsensen outn shortn 0", "cshortn shortn 0 1"]
    # the EMF node reads as a scalar in ngspice, so it is widened to the sweep
    probes = {"source": "v(rf_emf) + 0 * v(rfin)", "rfin": "v(rfin)", "gates": GATES, "vout": "v(outp) - v(outn)"}
    if short:
        probes = {"gates_short": GATES, "current": "i(vsensep) - i(vsensen)"}
    # ngspice's lin sweep of two points stops after the first, so three are run
    lines += [".control", "set num_threads=1", f"ac lin 3 {BAND_HZ[0]:g} {BAND_HZ[1]:g}"]
    # every vector is prefixed, because a bare name such as source is a command
    for name, expression in probes.items():
        lines.append(f"let p_{name} = {expression}")
        for index, point in ((0, 0), (1, 2)):
            lines += [f"let p_{name}_re{index} = real(p_{name}[{point}])", f"print p_{name}_re{index}",
                      f"let p_{name}_im{index} = imag(p_{name}[{point}])", f"print p_{name}_im{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(probes)


def _probes(printed, names, where):
    found = {}
    for name in names:
        try:
            found[name] = tuple(complex(printed[f"p_{name}_re{index}"], printed[f"p_{name}_im{index}"])
                                for index in (0, 1))
        except KeyError as error:
            raise BudgetError(f"{where}: ngspice printed no {error}") from None
    return found


def run(kit, build=Path("build"), project=Path("."), workers=None):
    """Fall of every stage from 1 to 2 GHz at each corner of the kit."""
    build = Path(build)
    netlist = build / "netlist" / kit.NAME / "vm_top.spice"
    include = build / "params" / kit.NAME / "vm_top.spice"
    for path in (netlist, include):
        if not path.is_file():
            raise BudgetError(f"no file {path}")
    found = kit_corners(kit, project)
    jobs, names = [], []
    for corner in found:
        for short in (False, True):
            text, probes = deck(kit, corner, netlist, include, project, short)
            folder = build / "runs" / "budget" / kit.NAME / f"{corner['name']}_{'short' if short else 'open'}"
            jobs.append((text, folder, kit, "budget"))
            names.append(probes)
    results = spice.run_many(jobs, workers or 1)
    table = {}
    for index, corner in enumerate(found):
        values = {run: _probes(results[2 * index + offset], names[2 * index + offset], f"{corner['name']} {run}")
                  for offset, run in enumerate(("open", "short"))}
        table[corner["name"]] = stage_falls(values)
    return table
