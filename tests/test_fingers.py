# ------------------------------------------------------------------------------
# test_fingers.py  finger count reaching each kit's mismatch draw
# ------------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pegsize import kits, spice

ROOT   = Path(__file__).resolve().parents[1]
FAULT  = ROOT / "tests" / "faults" / "mult_missing.patch"
SIZES  = ROOT / "tests" / "cases" / "finger_sizes.spice"
COPIED = ("pegsize/kits/sky130.py", "xschem/pegsize.tcl")

INSTANCES = 100
FINGERS   = 4
SEED      = 7
BAND      = (0.35, 0.70)

# Length and gate voltage of the n device, in saturation at VDS = VDD. SG13G2
# is run at 0.26 um because its 2 nm length draw is not scaled by m, which at
# 0.13 um lifts the ratio to about 0.58.
BIAS = {"sky130": (0.15, 0.9), "sg13g2": (0.26, 0.6)}


# ------------------------------------------------------------------------------
# Spread of one-finger and four-finger sets
# ------------------------------------------------------------------------------
def spread_deck(kit, writer, length, gate):
    lines = [f"* finger spread of {kit.NFET}"] + kit.header(kits.corners(kit)[0], seed=SEED)
    lines += [f"vg g 0 {gate:g}", f"vd d 0 {kit.VDD:g}"]
    control = [".control", "op"]
    for fingers in (1, FINGERS):
        for index in range(INSTANCES):
            name = f"f{fingers}_{index}"
            lines.append(writer(f"x{name}", f"d{name}", "g", "0", "0", kit.NFET, kit.TABLE_WIDTH, length,
                                fingers))
            lines.append(f"v{name} d d{name} 0")
            control += [f"let i{name} = i(v{name}) / {fingers}", f"print i{name}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def spread_ratio(values):
    """Relative spread per finger of the four-finger set over the one-finger set's,
    and the ratio of their mean currents per finger."""
    spreads, means = {}, {}
    for fingers in (1, FINGERS):
        currents = [values.get(f"if{fingers}_{index}") for index in range(INSTANCES)]
        if None in currents:
            raise ValueError(f"{currents.count(None)} of {INSTANCES} currents of m={fingers} are missing")
        currents = np.array(currents)
        means[fingers] = currents.mean()
        spreads[fingers] = currents.std(ddof=1) / means[fingers]
    return spreads[FINGERS] / spreads[1], means[FINGERS] / means[1]


def run_spread(kit, writer, folder):
    length, gate = BIAS[kit.NAME]
    return spread_ratio(spice.run(spread_deck(kit, writer, length, gate), folder, kit, "fingers"))


# ------------------------------------------------------------------------------
# Fault copy
# ------------------------------------------------------------------------------
def patched_copy(folder, fault=FAULT):
    """The writers of both places, copied to `folder` with the fault applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    if not fault.is_file():
        pytest.fail(f"no fault patch at {fault}")
    for name in COPIED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return apply(folder, fault)


def apply(folder, fault):
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(fault)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{fault.name} does not apply: {result.stdout}{result.stderr}")
    return folder


def load_module(path, name):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def tcl_transistor(script):
    """The SKY130 line that the drawings' Tcl writes for finger_sizes.spice."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    program = (f"source {{{script}}}\npegsize::use sky130 {{{SIZES}}}\n"
               "puts [pegsize::mosfet nfet XM1 finger_w finger_l finger_n]\n")
    result = subprocess.run(["tclsh"], input=program, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout:
        pytest.fail(f"pegsize.tcl failed: {result.stdout}{result.stderr}")
    return result.stdout.split()


def python_transistor(kit):
    line = kit.mosfet("XM1", "d", "g", "s", "b", kit.NFET, 5.0, 0.15, 4)
    return line.split()[5:]


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_four_fingers_halve_the_spread(name, tmp_path):
    ratio, mean = run_spread(kits.load(name), kits.load(name).mosfet, tmp_path / "run")
    assert BAND[0] <= ratio <= BAND[1], ratio
    assert mean == pytest.approx(1, abs=0.02)


def test_both_writers_pass_mult():
    words = python_transistor(kits.load("sky130"))
    assert "m=4" in words and "mult=4" in words
    assert tcl_transistor(ROOT / "xschem" / "pegsize.tcl") == words


@pytest.mark.slow
def test_fault_without_mult_fails_the_spread(tmp_path):
    folder = patched_copy(tmp_path / "copy")
    patched = load_module(folder / "pegsize" / "kits" / "sky130.py", "sky130_mult_missing")
    words = python_transistor(patched)
    assert "m=4" in words and not any(word.startswith("mult=") for word in words)
    assert tcl_transistor(folder / "xschem" / "pegsize.tcl") == words

    ratio, _ = run_spread(patched, patched.mosfet, tmp_path / "run")
    assert not BAND[0] <= ratio <= BAND[1]
    assert ratio == pytest.approx(1, abs=0.25)


def test_fault_applied_twice_fails(tmp_path):
    folder = patched_copy(tmp_path / "copy")
    with pytest.raises(RuntimeError, match="does not apply"):
        apply(folder, FAULT)


def test_missing_current_fails():
    values = {f"if{fingers}_{index}": 1e-4 * (1 + 0.01 * index) for fingers in (1, FINGERS)
              for index in range(INSTANCES)}
    assert spread_ratio(values)[0] == pytest.approx(1)
    del values[f"if{FINGERS}_3"]
    with pytest.raises(ValueError, match="1 of 100 currents of m=4"):
        spread_ratio(values)
