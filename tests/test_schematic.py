# ------------------------------------------------------------------------------
# test_schematic.py  xschem drawings netlisted in batch for both kits
# ------------------------------------------------------------------------------
import re
import shutil

import pytest

from pegsize import kits, netlist, params, xschem
from pegsize.cli import main
from pegsize.sizing import vm_core

OTHER = {"sky130": ("sg13_", "rppd", "cap_cmim"), "sg13g2": ("sky130_",)}
OWN = {"sky130": {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
                  "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__res_high_po_2p85",
                  "sky130_fd_pr__res_high_po_5p73"},
       "sg13g2": {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}}

SIZES = {"ppf_r1_w": 5.73, "ppf_r1_l": 3.0, "ppf_r1_n": 2, "ppf_r2_w": 5.73, "ppf_r2_l": 3.0, "ppf_r2_n": 1,
         "ppf_r3_w": 5.73, "ppf_r3_l": 7.4, "ppf_r3_n": 1, "ppf_c1_w": 12.5, "ppf_c1_l": 12.5,
         "ppf_c2_w": 14.0, "ppf_c2_l": 14.0, "ppf_c3_w": 16.5, "ppf_c3_l": 16.5}


def _params(built, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(built["params"], build / "params" / built["kit"])
    return build


def _drawings(tmp_path):
    """A copy of the drawings' folder that a test may change."""
    folder = tmp_path / "xschem"
    shutil.copytree(xschem.FOLDER, folder)
    return folder


def _ppf3(tmp_path, sizes=SIZES, kit="sky130"):
    _, cells = xschem.subcircuit(kit, "ppf3", sizes, tmp_path / "ppf3")
    return {item.name: item for item in cells["ppf3"].instances}


# ------------------------------------------------------------------------------
# Netlists of the built design
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_netlists_name_only_their_kits_devices(name, built_design):
    folder = built_design(name)["netlists"]
    for cell in xschem.CELLS:
        text = (folder / f"{cell}.spice").read_text()
        assert text.splitlines()[0].endswith(f"xschem/{cell}.sch"), cell
        for word in OTHER[name]:
            assert word not in text, (cell, word)
        models = {item.model for body in netlist.read_text(text).values() for item in body.instances}
        assert models - set(xschem.CELLS) <= OWN[name], (cell, models)
        assert models & OWN[name], cell


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_transistor_lines_match_the_kit_description(name, built_design):
    # the drawings' Tcl and the kit module of the tables must write a finger alike
    kit = kits.load(name)
    cells = netlist.read(built_design(name)["netlists"] / "vm_top.spice")
    checked = 0
    for body in cells.values():
        for item in body.instances:
            if item.model not in (kit.NFET, kit.PFET):
                continue
            count = int(item.sizes.get("m", 1))
            scale = 1e6 if name == "sg13g2" else 1
            line = kit.mosfet(item.name, *item.nodes, item.model, item.sizes["w"] * scale,
                              item.sizes["l"] * scale, count)
            assert netlist.read_text(f".subckt t\n{line}\n.ends\n")["t"].instances[0] == item
            checked += 1
    assert checked > 40


def test_ports_follow_the_symbols(built_design):
    cells = netlist.read(built_design("sky130")["netlists"] / "vm_top.spice")
    assert cells["ppf3"].ports == netlist.PORTS
    assert cells["vm_top"].ports == ["RFIN", "OUTP", "OUTN", "VCIP", "VCIN", "VCQP", "VCQN", "TVCIP", "TVCIN",
                                     "TVCQP", "TVCQN", "TEST", "IBIAS", "VDD", "VSS"]


# ------------------------------------------------------------------------------
# The ppf3 drawing
# ------------------------------------------------------------------------------
def test_type_two_first_stage(tmp_path):
    devices = {name: list(item.nodes) for name, item in _ppf3(tmp_path).items()}
    assert devices["XR10a"][:2] == ["INP", "n1_0"] and devices["XR11a"][:2] == ["INP", "n1_1"]
    assert devices["XR12a"][:2] == ["INN", "n1_2"] and devices["XR13a"][:2] == ["INN", "n1_3"]
    assert devices["XC10"] == ["n1_0", "INN"] and devices["XC11"] == ["n1_1", "INP"]
    assert devices["XC31"] == ["OQP", "n2_0"]
    assert len(devices) == 4 * (2 + 1 + 1) + 12


def test_sizes_come_from_the_include(tmp_path):
    devices = _ppf3(tmp_path)
    assert devices["XR31"].model == "sky130_fd_pr__res_high_po_5p73"
    assert devices["XR31"].sizes == {"l": 7.4}
    assert devices["XC22"].sizes == {"w": 14.0, "l": 14.0}
    sg13g2 = _ppf3(tmp_path / "sg13g2", dict(SIZES, ppf_r1_w=0.9), "sg13g2")
    assert sg13g2["XR12b"].model == "rppd"
    assert sg13g2["XR12b"].sizes == pytest.approx({"w": 0.9e-6, "l": 3.0e-6})


def test_unknown_resistor_width_fails(tmp_path):
    with pytest.raises(xschem.SchematicError, match="ppf_r2_w = 3 um is no resistor width of sky130"):
        _ppf3(tmp_path, dict(SIZES, ppf_r2_w=3.0))
    with pytest.raises(xschem.SchematicError, match="no resistor width of sg13g2"):
        _ppf3(tmp_path / "sg13g2", dict(SIZES, ppf_r2_w=0.4), "sg13g2")


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
def test_missing_include_fails_with_its_file(built_design, tmp_path):
    build = _params(built_design("sky130"), tmp_path)
    (build / "params" / "sky130" / "bias.spice").unlink()
    with pytest.raises(xschem.SchematicError, match="no parameter include at .*bias.spice"):
        xschem.write_all("sky130", build)
    assert not (build / "netlist").exists()


def test_undefined_parameter_fails_with_its_name(built_design, tmp_path):
    build = _params(built_design("sky130"), tmp_path)
    path = build / "params" / "sky130" / "gilbert.spice"
    path.write_text(re.sub(r"(?m)^\.param gc_sq_l .*\n", "", path.read_text()))
    with pytest.raises(xschem.SchematicError, match="parameter gc_sq_l is not defined in .*gilbert.spice"):
        xschem.write_all("sky130", build)
    assert not (build / "netlist").exists()


def test_fractional_finger_count_fails(built_design, tmp_path):
    build = _params(built_design("sky130"), tmp_path)
    path = build / "params" / "sky130" / "gilbert.spice"
    path.write_text(re.sub(r"(?m)^(\.param gc_rf_nf\s*=\s*)\S+", r"\g<1>2.5", path.read_text()))
    with pytest.raises(xschem.SchematicError, match="gc_rf_nf = 2.5 is no whole count"):
        xschem.write_all("sky130", build)


def test_garbled_include_fails_with_its_line(built_design, tmp_path):
    build = _params(built_design("sky130"), tmp_path)
    path = build / "params" / "sky130" / "balun.spice"
    path.write_text(path.read_text() + ".param bl_extra = 1oo\n")
    with pytest.raises(xschem.SchematicError, match=r"balun.spice:\d+: bl_extra = 1oo is not a plain number"):
        xschem.write_all("sky130", build)


def test_name_given_twice_fails(built_design, tmp_path):
    build = _params(built_design("sky130"), tmp_path)
    path = build / "params" / "sky130" / "vm_top.spice"
    path.write_text(path.read_text() + ".param gc_rf_l = 0.2\n")
    with pytest.raises(xschem.SchematicError, match="gc_rf_l is given twice"):
        xschem.write_all("sky130", build)


def test_number_typed_into_a_drawing_fails(built_design, tmp_path):
    drawings = _drawings(tmp_path)
    drawing = drawings / "ppf3.sch"
    drawing.write_text(drawing.read_text().replace("{name=C31 w=ppf_c3_w", "{name=C31 w=14.8"))
    includes = [built_design("sky130")["params"] / "ppf3.spice"]
    with pytest.raises(xschem.SchematicError, match="width of XC31 14.8 is a number typed into the drawing"):
        xschem.write("sky130", ["ppf3"], includes, tmp_path / "out", drawings)
    assert not (tmp_path / "out").exists()


def test_missing_drawing_fails(built_design, tmp_path):
    drawings = _drawings(tmp_path)
    (drawings / "bias.sch").unlink()
    includes = [built_design("sky130")["params"] / "bias.spice"]
    with pytest.raises(xschem.SchematicError, match="no drawing at .*bias.sch"):
        xschem.write("sky130", ["bias"], includes, tmp_path / "out", drawings)


def test_nokit_writes_nothing(tmp_path, capsys):
    assert main(["netlists", "--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_nokit_is_refused_by_the_drawings(built_design, tmp_path):
    # the Tcl side refuses the kit too, before any cell is netlisted
    includes = " ".join(str(path) for path in sorted(built_design("sky130")["params"].glob("*.spice")))
    with pytest.raises(xschem.SchematicError, match="unknown kit nokit"):
        xschem.run("netlist.tcl", {"PEGSIZE_KIT": "nokit", "PEGSIZE_PARAMS": includes,
                                   "PEGSIZE_CELLS": "ppf3", "PEGSIZE_OUT": str(tmp_path)}, tmp_path)
    assert not any(tmp_path.iterdir())
    with pytest.raises(xschem.SchematicError, match="unknown kit 'nokit'"):
        xschem.write("nokit", ["ppf3"], [], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_trial_cell_gets_its_own_name(sky130, built_design, tmp_path):
    values = params.read(built_design("sky130")["params"] / "gilbert.spice")
    lines = vm_core.trial_cell(sky130, values, "gilbert3", tmp_path)
    cells = netlist.read_text("\n".join(lines))
    assert list(cells) == ["gilbert3"]
    assert len(cells["gilbert3"].instances) == 11


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt gilbert", ".subckt gilbert_cut"), "uses gilbert in vm_core"),
    (lambda text: text.replace("XGI ", "?\nXGI ", 1), "was not evaluated"),
    (lambda text: text.replace(".subckt vm_core", ".subckt core"), "holds no subcircuit vm_core"),
])
def test_damaged_netlist_is_refused(sky130, built_design, tmp_path, change, message):
    path = tmp_path / "vm_core.spice"
    path.write_text(change((built_design("sky130")["netlists"] / "vm_core.spice").read_text()))
    with pytest.raises(xschem.SchematicError, match=message):
        xschem._check(path, "vm_core", sky130)
    xschem._check(built_design("sky130")["netlists"] / "vm_core.spice", "vm_core", sky130)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_figures_show_the_kits_sizes(built_design, tmp_path):
    build = _params(built_design("sg13g2"), tmp_path)
    written = xschem.figures("sg13g2", build)
    assert [path.name for path in written] == [f"{cell}.svg" for cell in xschem.CELLS]
    gilbert = (build / "figures" / "sg13g2" / "gilbert.svg").read_text()
    values = params.read(build / "params" / "sg13g2" / "gilbert.spice")
    assert f"{values['gc_tail_nf']:g} x {values['gc_w']:g} / {values['gc_tail_l']:g}" in gilbert
    assert "gc_tail_nf" not in gilbert


def test_figures_of_nokit_fail(tmp_path):
    with pytest.raises(xschem.SchematicError, match="unknown kit 'nokit'"):
        xschem.figures("nokit", tmp_path)
    assert not any(tmp_path.iterdir())
