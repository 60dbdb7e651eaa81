# ------------------------------------------------------------------------------
# magic.py  Magic Tcl writer and batch runner
# ------------------------------------------------------------------------------
import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):g}um"


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty {self.layer} rectangle {self}")


@dataclass(frozen=True)
class Label:
    """Text on metal; a port when `port` is a number, else a probed inner net."""
    text: str
    layer: str
    rect: Rect
    port: int = None


@dataclass(frozen=True)
class Instance:
    """A kit generator cell, or with `generator` None a project cell named `cell`."""
    name: str
    generator: str
    params: dict
    x: float
    y: float
    mirror: bool = False
    cell: str = None


@dataclass
class Cell:
    name: str
    instances: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, x0, y0, x1, y1, net=None):
        self.rects.append(Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net))


# ------------------------------------------------------------------------------
# Tcl script
# ------------------------------------------------------------------------------
def _params_text(params):
    return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                    for key, value in params.items())


def _label_lines(label):
    rect = label.rect
    return [f"    box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}",
            f"    label {label.text} c {label.layer}"]


def write_tcl(cell, path, mag_dir, gds_path):
    generators = {}
    for instance in cell.instances:
        if instance.generator is None:
            continue
        key = (instance.generator, _params_text(instance.params))
        generators.setdefault(key, f"gen{len(generators)}")

    lines = [f"# {'-' * 78}",
             f"# {Path(path).name}  {cell.name} layout, written by pegsize.layout",
             f"# {'-' * 78}",
             f"set mag_dir {mag_dir}",
             f"set gds_file {gds_path}",
             "",
             "proc build {mag_dir gds_file} {",
             "    # generator cells"]
    for (generator, params), handle in generators.items():
        lines.append(f"    set {handle} [magic::gencell_makecell sky130::{generator} {params}]")
        lines.append(f"    check_generated ${handle}")

    lines += ["",
              "    # the generators draw in internal units and misjudge sizes under microns",
              "    units microns"]
    if any(instance.generator is None for instance in cell.instances):
        lines.append("    addpath $mag_dir")
    lines += [f"    load {cell.name} -silent",
              "    box values 0 0 0 0",
              "",
              "    # device placement"]
    for instance in cell.instances:
        if instance.generator is None:
            child = instance.cell
        else:
            child = "$" + generators[(instance.generator, _params_text(instance.params))]
        orient = " h" if instance.mirror else ""
        lines.append(f"    getcell {child}{orient} child 0 0 parent "
                     f"{snap(instance.x):g} {snap(instance.y):g}")
        lines.append(f"    identify {instance.name}")

    lines += ["", "    # wiring"]
    for rect in cell.rects:
        lines.append(f"    box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}; "
                     f"paint {rect.layer}")

    lines += ["", "    # ports"]
    ports = sorted((label for label in cell.labels if label.port is not None), key=lambda item: item.port)
    for label in ports:
        lines += _label_lines(label) + [f"    port make {label.port}"]
    probes = [label for label in cell.labels if label.port is None]
    if probes:
        lines += ["", "    # probed inner nets"]
    for label in probes:
        lines += _label_lines(label)

    lines += ["",
              "    # views",
              "    file mkdir $mag_dir [file dirname $gds_file]",
              "    cd $mag_dir",
              "    writeall force",
              "    gds write $gds_file",
              "",
              "    # full-rule check after the views, because DRC switches the CIF output style",
              "    select top cell",
              "    drc style drc(full)",
              "    drc check",
              "    drc catchup",
              "    puts stdout \"magic_drc_count [drc list count total]\"",
              "}",
              "",
              "proc check_generated {name} {",
              "    load $name -silent",
              "    select top cell",
              "    set area [box values]",
              "    if {[lindex $area 2] <= [lindex $area 0]} {",
              "        error \"generator drew nothing in $name\"",
              "    }",
              "}",
              "",
              "if {[catch {build $mag_dir $gds_file} message]} {",
              "    puts stderr \"layout error: $message\"",
              "    exit 2",
              "}",
              "quit -noprompt",
              ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------
def run(script, run_dir, timeout=600):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic startup file at {rcfile}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"Magic took longer than {timeout} s") from error
    seconds = time.monotonic() - start
    (run_dir / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LayoutError(f"Magic exited with {result.returncode}, see {run_dir / 'magic.log'}\n{tail}")
    drc_count = None
    for line in result.stdout.splitlines():
        if line.startswith("magic_drc_count"):
            drc_count = int(line.split()[1])
    return seconds, drc_count
