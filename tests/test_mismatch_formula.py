# ------------------------------------------------------------------------------
# test_mismatch_formula.py  kit mismatch formulas against single-device Monte Carlo
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from pegsize import kits, spice

ROOT    = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "garbled_model.spice"

SAMPLES   = 200
PASSIVES  = 400
SEED      = 11
TOLERANCE = 0.12
FREQUENCY = 1e6

# The SG13G2 threshold formula is itself a Monte Carlo of 400 devices, so the
# draws it is checked against are taken twice as many.
SAMPLES_SG13G2 = 800

# geometries of the design: squaring devices, bias mirrors, PMOS tails, the
# filter's first resistors and capacitors, the bias network's RS
SKY130 = {"transistors": (("NFET", 5.0, 0.18), ("NFET", 5.0, 0.5), ("PFET", 5.0, 0.5)),
          "resistors":   ((5.73, 5.18), (1.41, 2.82)),
          "capacitors":  ((8.98, 8.98),)}
SG13G2 = {"transistors": (("NFET", 5.0, 0.13),),
          "resistors":   ((4.0, 1.48), (1.0, 19.19)),
          "capacitors":  ((28.81, 28.81),)}


# ------------------------------------------------------------------------------
# Single-device Monte Carlo
# ------------------------------------------------------------------------------
def resistor_line(kit, name, node, width, length):
    if kit.NAME == "sky130":
        return f"{name} {node} 0 0 {kit.resistor_model(width)} l={length:g}"
    return kit.resistor(name, node, "0", width, length)


def monte_carlo(kit, geometries, folder, samples=SAMPLES, seed=SEED):
    """`samples` devices of every geometry in one ngspice run under the kit's
    mismatch: the threshold of each transistor and its delvto draw from the
    model, the resistance of each resistor at 1 V and the capacitance of each
    capacitor at 1 MHz."""
    half = kit.VDD / 2
    lines = [f"* single-device draws of {kit.NAME}"] + kit.header(kits.corners(kit)[0], seed=seed)
    lines += [f"vg g 0 {half:g}", f"vd d 0 {half:g}", f"vs s 0 {kit.VDD:g}"]
    operating, alternating = [], []
    for group, (kind, width, length) in enumerate(geometries.get("transistors", ())):
        device = getattr(kit, kind)
        source = "0" if kind == "NFET" else "s"
        for index in range(samples):
            name = f"t{group}_{index}"
            probe = kit.probe("x" + name, device)
            lines.append(kit.mosfet(f"x{name}", "d", "g", source, source, device, width, length))
            operating += [f"let {name} = {probe}[vth]", f"let d{name} = {probe}[delvto]",
                          f"print {name} d{name}"]
    for group, (width, length) in enumerate(geometries.get("resistors", ())):
        for index in range(samples):
            name = f"r{group}_{index}"
            lines += [f"v{name} n{name} 0 dc 1", resistor_line(kit, f"x{name}", f"n{name}", width, length)]
            operating += [f"let {name} = 1 / abs(i(v{name}))", f"print {name}"]
    for group, (width, length) in enumerate(geometries.get("capacitors", ())):
        for index in range(samples):
            name = f"c{group}_{index}"
            lines += [f"v{name} n{name} 0 dc 0 ac 1", kit.capacitor(f"x{name}", f"n{name}", "0", width, length)]
            alternating += [f"let {name} = abs(imag(i(v{name}))) / (2 * pi * {FREQUENCY:g})",
                            f"print {name}"]
    control = [".control", "op"] + operating + [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + alternating
    values = spice.run("\n".join(lines + control + [".endc", ".end"]) + "\n", folder, kit, "draws")

    spreads = {}
    for prefix, key in (("t", "transistors"), ("r", "resistors"), ("c", "capacitors")):
        for group, geometry in enumerate(geometries.get(key, ())):
            found = sample_set(values, f"{prefix}{group}", samples)
            sigma = found.std(ddof=1)
            spreads[key, geometry] = sigma if prefix == "t" else sigma / found.mean()
            if prefix == "t":
                shift = sample_set(values, f"dt{group}", samples)
                # the p device reports its threshold as a magnitude
                spreads["rest", geometry] = min(np.std(found - shift, ddof=1), np.std(found + shift, ddof=1))
    return spreads


def sample_set(values, prefix, samples=SAMPLES):
    found = [values.get(f"{prefix}_{index}") for index in range(samples)]
    if None in found:
        raise ValueError(f"{found.count(None)} of {samples} samples of {prefix} are missing")
    return np.array(found)


def draws(name, geometries, folder, samples):
    """Transistors and passives of a kit in two ngspice runs, one after the other,
    because ngspice slows down more than in proportion to the instances of a deck."""
    kit = kits.load(name)
    passives = {key: value for key, value in geometries.items() if key != "transistors"}
    found = monte_carlo(kit, {"transistors": geometries["transistors"]}, folder / "transistors", samples)
    found.update(monte_carlo(kit, passives, folder / "passives", PASSIVES))
    return found


@pytest.fixture(scope="module")
def sky130_draws(tmp_path_factory):
    return draws("sky130", SKY130, tmp_path_factory.mktemp("sky130"), SAMPLES)


@pytest.fixture(scope="module")
def sg13g2_draws(tmp_path_factory):
    return draws("sg13g2", SG13G2, tmp_path_factory.mktemp("sg13g2"), SAMPLES_SG13G2)


def formula(kit, kind, geometry):
    if kind == "transistors":
        device, width, length = geometry
        return kit.mismatch_sigma(getattr(kit, device), width, length)
    width, length = geometry
    device = kit.CAPACITOR if kind == "capacitors" else kit.resistor_model(width)
    return kit.mismatch_sigma(device, width, length)


def cases(geometries):
    return [(kind, geometry) for kind, found in geometries.items() for geometry in found]


# ------------------------------------------------------------------------------
# SKY130
# ------------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("key", cases(SKY130), ids=str)
def test_sky130_formula_against_draws(sky130_draws, key):
    assert formula(kits.load("sky130"), *key) == pytest.approx(sky130_draws[key], rel=TOLERANCE)


@pytest.mark.slow
def test_sky130_area_law_alone_is_caught(sky130_draws):
    # the n device's geometry factor is 1.45 at 5 by 0.18 um
    kit = kits.load("sky130")
    path = kits.pdk_root() / kit.PDK / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    coefficient = float(kits.parameters(kits.statements(path))[f"sw_mm_vth0_{kit.NFET}"])
    area_law = coefficient / math.sqrt(5.0 * 0.18)
    measured = sky130_draws["transistors", ("NFET", 5.0, 0.18)]
    assert abs(area_law / measured - 1) > TOLERANCE
    assert kit.mismatch_sigma(kit.NFET, 5.0, 0.18) / area_law == pytest.approx(1.45, abs=0.01)


@pytest.mark.slow
@pytest.mark.parametrize("geometry", SKY130["transistors"], ids=str)
def test_sky130_threshold_is_its_delvto_draw(sky130_draws, geometry):
    assert sky130_draws["rest", geometry] < 0.02 * sky130_draws["transistors", geometry]


def test_sky130_fingers_and_hand_values():
    kit = kits.load("sky130")
    one = kit.mismatch_sigma(kit.NFET, 5.0, 0.18)
    assert kit.mismatch_sigma(kit.NFET, 5.0, 0.18, 4) == pytest.approx(one / 2)
    assert kit.mismatch_sigma(kit.PFET, 5.0, 0.5) == pytest.approx(5.856e-3 / math.sqrt(2.5), rel=1e-6)
    assert kit.mismatch_sigma(kit.CAPACITOR, 8.98, 8.98) == pytest.approx(4.7e-3 / 9.13, rel=1e-6)


# ------------------------------------------------------------------------------
# SG13G2
# ------------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("key", cases(SG13G2), ids=str)
def test_sg13g2_formula_against_draws(sg13g2_draws, key):
    assert formula(kits.load("sg13g2"), *key) == pytest.approx(sg13g2_draws[key], rel=TOLERANCE)


@pytest.mark.slow
def test_sg13g2_threshold_is_more_than_its_delvto_draw(sg13g2_draws):
    # the 2 nm length draw moves the threshold by about 2 mV at 0.13 um
    kit = kits.load("sg13g2")
    closed = kit.threshold_term(kit.NFET, 5.0, 0.13)
    assert closed == pytest.approx(3.9e-3 / math.sqrt(0.65), rel=1e-6)
    assert sg13g2_draws["rest", ("NFET", 5.0, 0.13)] > 0.3 * closed


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_unknown_device_and_bad_sizes_fail(name):
    kit = kits.load(name)
    with pytest.raises(kits.KitError, match="no mismatch formula"):
        kit.mismatch_sigma("nokit_nfet", 5.0, 0.5)
    with pytest.raises(kits.KitError, match="no finger count"):
        kit.mismatch_sigma(kit.NFET, 5.0, 0.5, 1.5)
    with pytest.raises(kits.KitError, match="no area"):
        kit.mismatch_sigma(kit.CAPACITOR, 0.0, 5.0)


def test_wrong_strip_width_fails():
    kit = kits.load("sky130")
    with pytest.raises(kits.KitError, match="is 5.73 um wide"):
        kit.mismatch_sigma(kit.RESISTOR_MODELS[5.73], 2.85, 5.0)


def test_missing_and_garbled_model_files_fail(tmp_path):
    with pytest.raises(kits.KitError, match="no model file"):
        kits.statements(tmp_path / "models_fet.spice")
    with pytest.raises(kits.KitError, match="open_fet has no .ends"):
        kits.subcircuit(kits.statements(GARBLED), "open_fet", GARBLED)


def test_undefined_parameter_and_unknown_syntax_fail():
    with pytest.raises(kits.KitError, match="sw_mm_vth0_open is not given"):
        kits.Expressions({"x": "{sw_mm_vth0_open*2}"})["x"]
    with pytest.raises(kits.KitError, match="not an expression"):
        kits.Expressions({"x": "{swx_vth*(}"})["x"]


def test_missing_sample_fails():
    values = {f"t0_{index}": 0.5 for index in range(SAMPLES - 1)}
    with pytest.raises(ValueError, match="1 of 200 samples of t0"):
        sample_set(values, "t0")
