# ------------------------------------------------------------------------------
# test_parasitics.py  drawn wiring against the sizer's estimate
# ------------------------------------------------------------------------------
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from pegsize import cli, layout, parasitics
from pegsize.layout import gilbert as gilbert_layout
from pegsize.layout.magic import Rect

CASE = Path(__file__).parent / "cases" / "ppf3_wiring.spice"
# every MIM of the case is 14 um square
ESTIMATE = {"node_ff": [40.0, 36.0, 33.0, 24.0], "fringe_ff": 8.2, "fringe_ff_um2": 0.05}


def _drawn():
    return parasitics.summary(*parasitics.read(CASE))


def test_case_read():
    drawn = _drawn()
    assert drawn["node_ff"] == pytest.approx([40.0, 36.0, 33.0, 24.0])
    assert drawn["fringe_ff"] == pytest.approx([18.0, 18.0, 18.0])
    assert drawn["fringe_spread_ff"] == pytest.approx([0, 0, 0], abs=1e-9)
    assert drawn["plate_um2"] == pytest.approx([196.0, 196.0, 196.0])
    assert parasitics.fringe_estimate(ESTIMATE, 196.0) == pytest.approx(18.0)
    assert drawn["node_spread_ff"] == pytest.approx([0, 0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("level", range(4))
def test_just_inside_and_past_the_limit(level):
    inside = dict(ESTIMATE, node_ff=list(ESTIMATE["node_ff"]))
    inside["node_ff"][level] = ESTIMATE["node_ff"][level] / 1.14
    parasitics.compare(_drawn(), inside)
    past = dict(ESTIMATE, node_ff=list(ESTIMATE["node_ff"]))
    past["node_ff"][level] = ESTIMATE["node_ff"][level] / 1.16
    with pytest.raises(parasitics.ParasiticError, match=f"node level {level}"):
        parasitics.compare(_drawn(), past)


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_fringe_past_the_limit(stage):
    # 15% of the 18 fF estimate is 2.7 fF; the drawn fringe of one stage moves past it
    drawn = _drawn()
    drawn["fringe_ff"][stage - 1] = 18.0 * 1.16
    with pytest.raises(parasitics.ParasiticError, match=f"MIM fringe stage {stage}"):
        parasitics.compare(drawn, ESTIMATE)
    drawn["fringe_ff"][stage - 1] = 18.0 * 1.14
    parasitics.compare(drawn, ESTIMATE)


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_worst_first_in_both_orders(order):
    estimate = dict(ESTIMATE, node_ff=list(ESTIMATE["node_ff"]))
    small, large = order
    estimate["node_ff"][small] += 1.0
    estimate["node_ff"][large] += 2.0
    rows = parasitics.compare(_drawn(), estimate)
    assert rows[0][0] == f"node level {large}" and rows[1][0] == f"node level {small}"


def test_missing_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticError, match="no extracted netlist"):
        parasitics.read(tmp_path / "ppf3.spice")


@pytest.mark.parametrize("change", [("Cw0 INP VSS 4e-14", "Cw0 INP VSS 4e-1x"),
                                    ("Cw0 INP VSS 4e-14", "Cw0 INP VSS"),
                                    ("Cw0 INP VSS 4e-14", "* INP dropped")])
def test_garbled_file_fails(tmp_path, change):
    path = tmp_path / "ppf3.spice"
    path.write_text(CASE.read_text().replace(*change))
    with pytest.raises(parasitics.ParasiticError):
        parasitics.read(path)


def test_fringe_kept_by_stage(tmp_path):
    # stage 3's plates drawn larger than stage 1's, as a tapered filter draws them
    path = tmp_path / "ppf3.spice"
    text = CASE.read_text()
    for name in ("Cw22 OIP n2_3", "Cw23 OQP n2_0", "Cw24 OIN n2_1", "Cw25 OQN n2_2"):
        text = text.replace(f"{name} 1.8e-14", f"{name} 2.6e-14")
    text = text.replace("Cw14 n1_0 INN 1.8e-14", "Cw14 n1_0 INN 1.0e-14")
    path.write_text(text)
    drawn = parasitics.summary(*parasitics.read(path))
    assert drawn["fringe_ff"] == pytest.approx([16.0, 18.0, 26.0])
    assert drawn["fringe_spread_ff"] == pytest.approx([8.0, 0.0, 0.0], abs=1e-9)


def test_plate_without_size_fails(tmp_path):
    path = tmp_path / "ppf3.spice"
    path.write_text(CASE.read_text().replace("sky130_fd_pr__cap_mim_m3_1 w=14 l=14",
                                             "sky130_fd_pr__cap_mim_m3_1 w=14", 1))
    with pytest.raises(parasitics.ParasiticError, match="no plate size"):
        parasitics.read(path)


# ------------------------------------------------------------------------------
# Gilbert cell
# ------------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases" / "parasitics"
GILBERT = CASES / "gilbert_rc.spice"
RECORD = CASES / "gilbert_record.json"
EXTRACTED = Path(__file__).parent / "fixtures" / "gilbert_extracted_capacitors.spice"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
# capacitance of the case to VSS, and to the other nets, by net in fF
DRAWN = {"RFP": 8.0, "RFN": 8.0, "SQP": 7.0, "SQN": 7.0, "TA": 5.5, "TB": 5.5, "PS": 60.0, "OUTP": 4.0, "OUTN": 4.0}
COUPLED = {"RFP": 0.5, "RFN": 1.5, "SQP": 0.0, "SQN": 0.0, "TA": 12.0, "TB": 14.0, "PS": 422.0, "OUTP": 1.0,
           "OUTN": 0.0}


ORDER = [("RFP", "VSS"), ("RFN", "VSS"), ("SQP", "VSS"), ("SQN", "VSS"), ("TA", "VSS"), ("TB", "VSS"),
         ("TA", "other nets"), ("TB", "other nets"), ("PS", "VSS"), ("OUTP", "VSS"), ("OUTN", "VSS")]


def _cell_wiring(coupling_ff=None, **allowance_ff):
    found = json.loads(RECORD.read_text())["gilbert_wiring"]
    for net, value in allowance_ff.items():
        found["allowance_f"][net] = value / 1e15
    for net, value in (coupling_ff or {}).items():
        found["coupling_f"][net] = value / 1e15
    return found


def _case(tmp_path, *changes):
    text = GILBERT.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "gilbert.spice"
    path.write_text(text)
    return path


def _rows(path=GILBERT, coupling_ff=None, **allowance_ff):
    rows = parasitics.gilbert_rows(*parasitics.read_gilbert(path), _cell_wiring(coupling_ff, **allowance_ff))
    return rows, parasitics.gilbert_failures(rows)


def _poles(cell_wiring=None):
    return {pole.node: pole for pole in parasitics.tail_poles(*parasitics.read_gilbert(GILBERT),
                                                              cell_wiring or _cell_wiring())}


def test_gilbert_case_read():
    # every piece of a net counts, the one tied in by a wire resistor alone too
    ground, coupled = parasitics.read_gilbert(GILBERT)
    assert ground == pytest.approx(DRAWN)
    assert coupled == pytest.approx(COUPLED)


def test_gilbert_case_passes():
    rows, failures = _rows()
    assert failures == []
    assert [(row.net, row.to) for row in rows] == ORDER
    coupling = [row for row in rows if row.to == "other nets"]
    assert [row.drawn_ff for row in coupling] == pytest.approx([12.0, 14.0])
    assert [row.allowance_ff for row in coupling] == pytest.approx([13.0, 13.0])
    poles = _poles()
    assert sorted(poles) == ["TA", "TB"]
    # 17.5 fF of drawn wiring on TA, 19.5 fF on TB, ss_hot the slower corner
    assert poles["TA"].wiring_ff == pytest.approx(17.5)
    assert poles["TA"].pole_hz == pytest.approx(6.74e-3 / (2 * math.pi * 97.5e-15))
    assert poles["TB"].pole_hz == pytest.approx(6.74e-3 / (2 * math.pi * 99.5e-15))
    assert poles["TA"].corner == poles["TB"].corner == "ss_hot"
    assert poles["TA"].met and poles["TB"].met


@pytest.mark.parametrize("net, inside, past", [
    ("RFP", 8.0 / 1.149, 8.0 / 1.151),      # 15% of the allowance, above 1 fF
    ("OUTP", 4.0 - 0.99, 4.0 - 1.01),       # 1 fF, above 15% of the allowance
])
def test_gilbert_just_inside_and_past_the_limit(net, inside, past):
    _, failures = _rows(**{net: inside})
    assert failures == []
    _, failures = _rows(**{net: past})
    assert len(failures) == 1 and failures[0].startswith(f"{net} drawn {DRAWN[net]:.2f} fF to VSS")


@pytest.mark.parametrize("net", ["TA", "TB"])
def test_gilbert_coupling_just_inside_and_past_the_limit(net):
    # 15% of the allowance, above 1 fF; the twin keeps an allowance above its own
    twin = "TB" if net == "TA" else "TA"
    drawn = COUPLED[net]
    _, failures = _rows(coupling_ff={net: drawn / 1.149, twin: 20.0})
    assert failures == []
    _, failures = _rows(coupling_ff={net: drawn / 1.151, twin: 20.0})
    assert failures == [f"{net} drawn {drawn:.2f} fF to other nets against an allowance of {drawn / 1.151:.2f} fF"]


def test_gilbert_under_the_allowance_passes():
    _, failures = _rows(SQP=100.0, PS=500.0, coupling_ff={"TA": 100.0, "TB": 100.0})
    assert failures == []


@pytest.mark.parametrize("order", [("SQP", "SQN"), ("SQN", "SQP")])
def test_gilbert_twins_adjacent_in_both_orders(order):
    # the rows keep the mirror twins side by side, whichever is over more
    larger, smaller = order
    rows, failures = _rows(**{larger: 5.0, smaller: 5.5})
    assert [(row.net, row.to) for row in rows] == ORDER
    assert [failure.split()[0] for failure in failures] == ["SQP", "SQN"]
    over = {row.net: row.over_ff for row in rows}
    assert over[larger] == pytest.approx(2.0) and over[smaller] == pytest.approx(1.5)


@pytest.mark.parametrize("scale, met", [(0.999, True), (1.0, True), (1.001, False)])
def test_gilbert_tail_pole_just_above_and_under_the_target(scale, met):
    # TB carries more wiring than TA, so it is the slower node; the pole is
    # printed against the target and is no failure of the comparison
    cell_wiring = _cell_wiring()
    slowest = _poles(cell_wiring)["TB"].pole_hz
    cell_wiring["tail_pole_target_hz"] = slowest * scale
    poles = _poles(cell_wiring)
    assert poles["TB"].met is met and poles["TA"].met
    assert parasitics.gilbert_failures(parasitics.gilbert_rows(*parasitics.read_gilbert(GILBERT), cell_wiring)) == []


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_gilbert_slowest_corner_in_both_orders(order):
    slow, fast = order
    cell_wiring = _cell_wiring()
    cell_wiring["tail_pole"][slow]["conductance_s"] = 5e-3
    cell_wiring["tail_pole"][fast]["conductance_s"] = 9e-3
    assert {pole.corner for pole in _poles(cell_wiring).values()} == {slow}


def test_gilbert_missing_net_fails(tmp_path):
    path = _case(tmp_path, ("Cw4 SQN VSS 7e-15\n", ""))
    with pytest.raises(parasitics.ParasiticError, match="no capacitance to VSS on SQN"):
        parasitics.read_gilbert(path)


@pytest.mark.parametrize("change", [("Cw3 SQP VSS 7e-15", "Cw3 SQP VSS 7e-1x"),
                                    ("Cw3 SQP VSS 7e-15", "Cw3 SQP VSS"),
                                    ("Cw3 SQP VSS 7e-15", "Cw3 SQP VSS 7e-15 m=2"),
                                    ("Cw3 SQP VSS 7e-15", "Cw3 SQP VSS nan"),
                                    ("Rw3 ta__label0xn0 ta__label0xt0 12.0", "Rw3 ta__label0xn0 ta__label0xt0")])
def test_gilbert_unparsable_line_fails(tmp_path, change):
    with pytest.raises(parasitics.ParasiticError, match=r"gilbert.spice:\d+"):
        parasitics.read_gilbert(_case(tmp_path, change))


def test_gilbert_missing_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticError, match="no extracted netlist"):
        parasitics.read_gilbert(tmp_path / "gilbert.spice")


@pytest.mark.parametrize("change, message", [
    ((".subckt gilbert", ".subckt ppf3"), "no subcircuit gilbert"),
    (("VBP OUTP OUTN", "VBP OUTP"), "no port OUTN"),
    (("Rw5 ta__label0xn0 a_512_n80# 3.0\n", ""), "a_512_n80# holds 1 fF to VSS"),
    (("Rw5 ta__label0xn0 a_512_n80# 3.0", "Rw5 ta__label0xn0 tb 3.0"), "join TA and TB"),
    (("Cw", "* Cw"), "no capacitor"),
])
def test_gilbert_garbled_file_fails(tmp_path, change, message):
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.read_gilbert(_case(tmp_path, change))


def test_gilbert_node_of_no_net_away_from_vss_is_kept(tmp_path):
    # a stray node matters only where it holds capacitance to VSS
    path = _case(tmp_path, ("Cw7 a_512_n80# VSS 1e-15", "Cw7 a_512_n80# VDD 1e-15"),
                 ("Rw5 ta__label0xn0 a_512_n80# 3.0\n", ""))
    ground, _ = parasitics.read_gilbert(path)
    assert ground["TA"] == pytest.approx(DRAWN["TA"] - 1.0)


def _build(tmp_path, record=RECORD):
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    shutil.copy(record, build / "sizing" / "sky130.json")
    return build


def _command(build, extracted=GILBERT):
    return cli.main(["parasitics", "--kit", "sky130", "--cell", "gilbert", "--build", str(build),
                     "--extracted", str(extracted)])


def _edit_record(build, change):
    path = build / "sizing" / "sky130.json"
    record = json.loads(path.read_text())
    change(record["gilbert_wiring"])
    path.write_text(json.dumps(record))


def test_gilbert_command_prints_the_table(tmp_path, capsys):
    status = _command(_build(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[1].split()[:4] == ["net", "to", "drawn", "fF"]
    assert [tuple(line.split()[:2]) for line in lines[2:13]] == [(net, to.split()[0]) for net, to in ORDER]
    assert lines[13].startswith("capacitance to the other nets without an allowance, fF: RFP 0.50, RFN 1.50")
    tail = next(line for line in lines if line.startswith("TB ") and "ss_hot" in line)
    assert tail.split() == ["TB", "19.50", "10.78", "ss_hot", "10.00", "met"]


def test_gilbert_command_passes_with_the_pole_under_the_target(tmp_path, capsys):
    build = _build(tmp_path)
    _edit_record(build, lambda found: found.update(tail_pole_target_hz=20e9))
    status = _command(build)
    out = capsys.readouterr().out
    assert status == 0
    assert "against the 20 GHz target of the bandwidth budget" in out
    states = [line.split()[-1] for line in out.splitlines() if line.split()[:1] in (["TA"], ["TB"])
              and "ss_hot" in line]
    assert states == ["under", "under"]


def test_gilbert_command_fails_past_the_limit(tmp_path, capsys):
    status = _command(_build(tmp_path), _case(tmp_path, ("Cw9 ps VSS 6e-14", "Cw9 ps VSS 6.95e-14")))
    assert status == 2
    assert "PS drawn 69.50 fF to VSS against an allowance of 60.00 fF" in capsys.readouterr().err


def test_gilbert_command_fails_past_the_coupling_limit(tmp_path, capsys):
    build = _build(tmp_path)
    _edit_record(build, lambda found: found["coupling_f"].update(TB=12e-15))
    status = _command(build)
    assert status == 2
    assert "TB drawn 14.00 fF to other nets against an allowance of 12.00 fF" in capsys.readouterr().err


def test_gilbert_command_with_garbled_tail_figures_fails(tmp_path, capsys):
    build = _build(tmp_path)
    _edit_record(build, lambda found: found["tail_pole"]["ss_hot"].update(devices_f="98 fF"))
    status = _command(build)
    assert status == 2
    assert "no positive conductance and capacitance" in capsys.readouterr().err


@pytest.mark.parametrize("entry", ["missing", "garbled", "no allowance", "no coupling", "garbled coupling"])
def test_gilbert_command_without_the_record_fails(tmp_path, capsys, entry):
    build = _build(tmp_path)
    path = build / "sizing" / "sky130.json"
    if entry == "missing":
        path.unlink()
    elif entry == "garbled":
        path.write_text("{")
    elif entry == "no allowance":
        path.write_text(json.dumps({"gilbert_wiring": {"tail_pole": {}, "tail_pole_target_hz": 1e10}}))
    elif entry == "no coupling":
        _edit_record(build, lambda found: found.pop("coupling_f"))
    else:
        _edit_record(build, lambda found: found["coupling_f"].update(TA="13 fF"))
    status = _command(build)
    assert status == 2
    assert "sky130.json" in capsys.readouterr().err


def test_command_compares_ppf3_unless_told(capsys):
    status = cli.main(["parasitics", "--kit", "sky130", "--extracted", str(CASE)])
    assert status == 2
    assert "estimate in the design request is stale: node level" in capsys.readouterr().err


def test_gilbert_command_on_another_kit_fails(tmp_path, capsys):
    status = cli.main(["parasitics", "--kit", "sg13g2", "--cell", "gilbert", "--build", str(_build(tmp_path)),
                       "--extracted", str(GILBERT)])
    assert status == 2
    assert "no cell is drawn on sg13g2" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Hand estimate of a drawn wire
# ------------------------------------------------------------------------------
def test_tech_file_values():
    tech = parasitics.tech_capacitance(TECH)
    assert {layer: (tech[layer]["area"], tech[layer]["perimeter"]) for layer in ("allm1", "allm2", "allm3")} == {
        "allm1": (25.78, 40.57), "allm2": (17.5, 37.76), "allm3": (12.37, 40.99)}


def test_tech_file_nominal_variant(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text("tech\n format 35\nend\n\nextract\n style ngspice variants (),(hrhc)\n"
                    " variants (hrhc)\n defaultareacap allm1 metal1 30.0\n defaultperimeter allm1 metal1 50.0\n"
                    " variants (),(si)\n defaultareacap allm1 metal1 25.0\n defaultperimeter allm1 metal1 40.0\n"
                    " defaultoverlap allm1 metal1 nwell,pwell well 25.0\nend\n")
    tech = parasitics.tech_capacitance(path)
    assert tech["allm1"] == {"area": 25.0, "area_line": 11, "perimeter": 40.0, "perimeter_line": 12}


def test_tech_file_garbled_value_fails(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text("extract\n variants *\n defaultareacap allm1 metal1 25.x\nend\n")
    with pytest.raises(parasitics.ParasiticError, match="kit.tech:3"):
        parasitics.tech_capacitance(path)


def test_tech_file_missing_or_without_extract_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticError, match="no Magic tech file"):
        parasitics.tech_capacitance(tmp_path / "kit.tech")
    (tmp_path / "kit.tech").write_text("tech\nend\n")
    with pytest.raises(parasitics.ParasiticError, match="no extract section"):
        parasitics.tech_capacitance(tmp_path / "kit.tech")


TECH_VALUES = {"allm1": {"area": 25.0, "perimeter": 40.0}, "allm2": {"area": 17.5, "perimeter": 37.5}}


def test_wire_estimate_by_hand():
    # an L of metal1 (10 x 1 and 1 x 4 overlapping by 1 um2), a via cut, and a
    # metal2 strip; other nets are left out
    rects = [Rect("metal1", 0, 0, 10, 1, "A"), Rect("metal1", 9, 0, 10, 4, "A"),
             Rect("via1", 9.2, 0.2, 9.5, 0.5, "A"), Rect("metal2", 0, 0, 2, 0.5, "A"),
             Rect("metal1", 0, 5, 10, 6, "B")]
    total, layers = parasitics.wire_estimate(rects, "A", TECH_VALUES)
    assert layers["metal1"] == pytest.approx((13.0, 28.0, (13.0 * 25.0 + 28.0 * 40.0) / 1e3))
    assert layers["metal2"] == pytest.approx((1.0, 5.0, (1.0 * 17.5 + 5.0 * 37.5) / 1e3))
    assert total == pytest.approx(1.445 + 0.205)


@pytest.mark.parametrize("rects, message", [
    ([Rect("nwell", 0, 0, 1, 1, "A")], "nwell"),
    ([Rect("metal1", 0, 0, 1, 1, "B")], "no wiring of A"),
    ([Rect("metal3", 0, 0, 1, 1, "A")], "allm3"),
])
def test_wire_estimate_refuses(rects, message):
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.wire_estimate(rects, "A", TECH_VALUES)


def test_squaring_input_by_hand_against_the_extraction(built_design):
    # SQP runs on its metal2 gate tracks below the squaring rows and a metal3
    # spine down to the cell's edge, with nothing drawn beneath most of it. The
    # fixture holds the capacitors of the extraction of the drawing at main
    # 0f12a1e, so a change to that wiring needs a fresh copy of it.
    cell, _ = gilbert_layout.draw(layout.devices(built_design("sky130")["netlists"] / "gilbert.spice", "gilbert"))
    estimate, layers = parasitics.wire_estimate(cell.rects, "SQP", parasitics.tech_capacitance(TECH))
    assert sorted(layers) == ["metal1", "metal2", "metal3"]
    ground, _ = parasitics.read_gilbert(EXTRACTED)
    assert estimate == pytest.approx(ground["SQP"], rel=0.20)


@pytest.mark.xfail(strict=True, reason="listed miss: the same estimate of SQN falls 24% under its extraction "
                                       "(4.91 against 6.49 fF at main 0f12a1e). Its lower gate track in the first "
                                       "squaring row lies beside the VSS strap, where SQP's lies beside TB in the "
                                       "second, and the estimate counts only area and fringe to the substrate")
def test_squaring_twin_by_hand_against_the_extraction(built_design):
    cell, _ = gilbert_layout.draw(layout.devices(built_design("sky130")["netlists"] / "gilbert.spice", "gilbert"))
    estimate, _ = parasitics.wire_estimate(cell.rects, "SQN", parasitics.tech_capacitance(TECH))
    ground, _ = parasitics.read_gilbert(EXTRACTED)
    assert estimate == pytest.approx(ground["SQN"], rel=0.20)
