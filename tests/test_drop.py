# ------------------------------------------------------------------------------
# test_drop.py  supply drop of the drawn straps, spines, tracks and columns
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from pegsize.layout import drop, rows
from pegsize.layout.magic import Rect

NETLIST = Path(__file__).resolve().parent / "cases" / "layout" / "gilbert.spice"
DEVICES = ["MRA1", "MRA2", "MRB1", "MRB2", "MSA1", "MSA2", "MSB1", "MSB2", "MC1", "MC2", "MT"]


def one_finger_row(devices=("M1",), widened=("VSS",)):
    slots = [rows.Slot(None, "VSS", "VSS", "VSS")]
    slots += [rows.Slot(name, "D", "G", "VSS") for name in devices]
    slots += [rows.Slot(None, "VSS", "VSS", "VSS", True)]
    return rows.Row("r", "sky130_fd_pr__nfet_01v8", 5.0, 0.2, "VSS", slots, ["VSS", "D"], ["G"],
                    {"VSS": 1.0}, widened)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
def test_cut_arrays():
    assert drop.cuts("via1", 0.26, 0.26) == 1
    assert drop.cuts("via1", 0.38, 1.46) == 4
    assert drop.cuts("via2", 0.88, 0.88) == 4
    assert drop.cuts("via3", 1.46, 2.26) == 15
    with pytest.raises(drop.DropError, match="holds no cut"):
        drop.cuts("via2", 0.2, 1.0)


def test_one_finger_against_a_hand_calculation():
    row = one_finger_row()
    spine = rows.Spine("VSS", 3.0, -5.0, 4.155, 1.0)
    strap = Rect("metal4", -4.0, -5.0, 4.0, -3.0, "VSS")
    amps = 1e-3
    value, where, total = drop.drops("VSS", [row], [spine], strap, lambda device: amps)

    # pin in the middle of the strap, along it to the spine, down the spine to the
    # track, along the track to the source column, down the column and half of it
    # over the diffusion
    track_centre = 2.5 + 0.155 + 0.5 + 0.5
    column_x = -(0.1 + 0.03 + 0.115)
    ohm = (0.047 * 3.0 / 2.0
           + 3.41 / (2 * 4)
           + 0.047 * (track_centre - (-4.0)) / 1.0
           + 3.41 / (2 * 2)
           + 0.125 * (3.0 - column_x) / 1.0
           + 4.5 / 2
           + 0.125 * 1.0 / 0.38
           + 0.125 * 5.0 / 0.38 / 2)
    assert total == amps
    assert where == ("finger", "r", 1)
    assert value == pytest.approx(amps * ohm, rel=1e-9)


def test_narrow_source_column_against_a_hand_calculation():
    # the same finger with its source column at the generator's 0.23 um and a 0.26 um via
    spine = rows.Spine("VSS", 3.0, -5.0, 4.155, 1.0)
    strap = Rect("metal4", -4.0, -5.0, 4.0, -3.0, "VSS")
    wide, _, _ = drop.drops("VSS", [one_finger_row()], [spine], strap, lambda device: 1e-3)
    narrow, _, _ = drop.drops("VSS", [one_finger_row(widened=())], [spine], strap, lambda device: 1e-3)
    column = 0.125 * 1.0 / 0.23 + 0.125 * 5.0 / 0.23 / 2 - (0.125 * 1.0 / 0.38 + 0.125 * 5.0 / 0.38 / 2)
    via = 4.5 / drop.cuts("via1", 0.26, 0.86) - 4.5 / 2
    assert narrow - wide == pytest.approx(1e-3 * (column + via), rel=1e-9)


@pytest.mark.parametrize("currents", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_worst_finger_in_both_orders(currents):
    row = one_finger_row(("M1", "M2"))
    spine = rows.Spine("VSS", 0.0, -5.0, 4.155, 1.0)
    strap = Rect("metal4", -4.0, -5.0, 4.0, -3.0, "VSS")
    amps = dict(zip(("M1", "M2"), currents))
    _, where, _ = drop.drops("VSS", [row], [spine], strap, amps.get)
    heavier = max(amps, key=amps.get)
    assert row.slots[where[2]].device == heavier


def test_net_without_spine_fails():
    strap = Rect("metal4", -4.0, -5.0, 4.0, -3.0, "VSS")
    with pytest.raises(drop.DropError, match="VSS has no spine"):
        drop.drops("VSS", [one_finger_row()], [], strap, lambda device: 1e-3)


def test_track_that_no_spine_reaches_fails():
    strap = Rect("metal4", -4.0, -5.0, 4.0, -3.0, "VSS")
    short = rows.Spine("VSS", 3.0, -5.0, 2.0, 1.0)
    with pytest.raises(drop.DropError, match="no spine of VSS reaches its track"):
        drop.drops("VSS", [one_finger_row()], [short], strap, lambda device: 1e-3)


# ------------------------------------------------------------------------------
# Limit and inputs
# ------------------------------------------------------------------------------
def record(tmp_path, scale, missing=None):
    devices = {name: {"id": scale * (2.0 if name == "MT" else 1.0)} for name in DEVICES if name != missing}
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps({"proof": {"gilbert": {"devices": devices}}}))
    return path


def worst_vss(tmp_path, scale):
    lines, failed = drop.report("gilbert", NETLIST, record(tmp_path, scale))
    value = float(next(line for line in lines if line.startswith("VSS")).split()[3]) * 1e-3
    return value, failed


def test_vss_just_inside_and_past_two_millivolts(tmp_path):
    unit, _ = worst_vss(tmp_path, 1e-3)
    inside, failed = worst_vss(tmp_path, 1e-3 * 1.99e-3 / unit)
    assert inside == pytest.approx(1.99e-3, abs=2e-6) and not [item for item in failed if item.startswith("VSS")]
    past, failed = worst_vss(tmp_path, 1e-3 * 2.01e-3 / unit)
    assert past == pytest.approx(2.01e-3, abs=2e-6) and [item for item in failed if item.startswith("VSS")]


def test_largest_proof_current_of_each_device(tmp_path):
    found = {name: {"fingers": 2} for name in ("MSA1", "MT")}
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps({"proof": {
        "gilbert": {"devices": {"MSA1": {"id": 1e-3}, "MT": {"id": 4e-3}}},
        "vm_top@ff_hot": {"devices": {"XCORE.XGI.MSA1": {"id": 3e-3}, "XCORE.XGQ.MT": {"id": -2e-3}}}}}))
    amps = drop.finger_currents(path, found)
    assert amps("MSA1") == 1.5e-3 and amps("MT") == 2e-3


def test_missing_record_fails(tmp_path):
    with pytest.raises(drop.DropError, match="no sizing record"):
        drop.finger_currents(tmp_path / "none.json", {"MT": {"fingers": 1}})


@pytest.mark.parametrize("text", ["{", "{\"kit\": \"sky130\"}"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "sky130.json"
    path.write_text(text)
    with pytest.raises(drop.DropError, match="no operating-point proof"):
        drop.finger_currents(path, {"MT": {"fingers": 1}})


def test_device_without_current_fails(tmp_path):
    with pytest.raises(drop.DropError, match="no drain current of MT"):
        drop.report("gilbert", NETLIST, record(tmp_path, 1e-3, missing="MT"))


def test_command_fails_without_a_build(tmp_path, capsys):
    assert drop.main(["--kit", "sky130", "--build", str(tmp_path)]) == 1
    assert capsys.readouterr().err
