# ------------------------------------------------------------------------------
# test_placement.py  centroids, dummies and sizes of matched rows
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from pegsize.layout import placement

CASES   = Path(__file__).resolve().parent / "cases" / "placement"
RECORD  = CASES / "quad.json"
NETLIST = CASES / "quad.spice"
SIZES   = placement.netlist_sizes(NETLIST, "quad")


def good():
    return json.loads(RECORD.read_text())


def row(record, name):
    return next(item for group in record["groups"] for item in group["rows"] if item["name"] == name)


def fingers(record, device):
    return [slot for group in record["groups"] for item in group["rows"] for slot in item["slots"]
            if slot["device"] == device]


def failures(record, sizes=SIZES):
    return placement.check(record, sizes)[1]


def named(found, *words):
    return [failure for failure in found if all(word in failure for word in words)]


def written(tmp_path, record):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    return str(path)


# ------------------------------------------------------------------------------
# Good record
# ------------------------------------------------------------------------------
def test_good_record_passes():
    rows, found = placement.check(good(), SIZES)
    assert found == []
    assert [row["device"] for row in rows] == ["MRA1", "MRA2", "MRB1", "MRB2", "MC1", "MC2", "MT"]
    assert {row["device"]: row["fingers"] for row in rows} == {
        "MRA1": (2, 2), "MRA2": (2, 2), "MRB1": (2, 2), "MRB2": (2, 2), "MC1": (4, 4), "MC2": (4, 4), "MT": (7, 7)}
    assert all(row["distance_nm"] < 1e-6 for row in rows)
    assert rows[0]["centroid"] == pytest.approx((0.0, 33.5))


def test_command_passes_good_record(capsys):
    assert placement.main([str(RECORD)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "placement check of quad: pass"
    assert any(line.split()[:2] == ["MT", "7/7"] for line in lines)


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------
def test_finger_moved_by_one_place_fails():
    record = good()
    slots = row(record, "rf_lower")["slots"]
    slots[1]["device"], slots[2]["device"] = slots[2]["device"], slots[1]["device"]
    assert named(failures(record), "centroids", "MRA1", "MRB1")


def test_device_on_one_row_fails_on_height():
    record = good()
    lower, upper = row(record, "rf_lower")["slots"], row(record, "rf_upper")["slots"]
    lower[1]["device"], upper[1]["device"] = upper[1]["device"], lower[1]["device"]
    rows, found = placement.check(record, SIZES)
    assert named(found, "centroids", "MRA1", "MRA2")
    assert rows[0]["distance_nm"] == pytest.approx(6000.0)


@pytest.mark.parametrize("shift_nm, passes", [(4, True), (6, False)])
def test_centroid_limit(shift_nm, passes):
    record = good()
    for slot in fingers(record, "MRB1"):
        slot["x"] += shift_nm * 1e-3
    rows, found = placement.check(record, SIZES)
    assert rows[0]["distance_nm"] == pytest.approx(shift_nm)
    assert (found == []) == passes
    if not passes:
        assert named(found, "rf_quad", "MRB1")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_distance_in_both_orders(reverse):
    record = good()
    group = record["groups"][0]
    for device, shift in (("MRA2", 0.006), ("MRB1", -0.002)):
        for slot in fingers(record, device):
            slot["x"] += shift
    if reverse:
        group["devices"].reverse()
    rows, found = placement.check(record, SIZES)
    assert rows[0]["distance_nm"] == pytest.approx(8.0)
    assert len(named(found, "8.0 nm", "MRA2", "MRB1")) == 1


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["rf_lower", "control", "tail_row"])
@pytest.mark.parametrize("end, word", [(0, "begins"), (-1, "ends")])
def test_missing_dummy_fails(name, end, word):
    record = good()
    del row(record, name)["slots"][end]
    found = failures(record)
    assert found == named(found, f"row {name}", word, "dummy") and len(found) == 1


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
def test_one_finger_too_few_fails():
    record = good()
    slots = row(record, "rf_upper")["slots"]
    del slots[[slot["device"] for slot in slots].index("MRA1")]
    found = failures(record)
    assert named(found, "MRA1", "finger count 1 drawn, 2 in the netlist")
    assert named(found, "MRA1", "total width 5 um drawn, 10 um in the netlist")


@pytest.mark.parametrize("width", [5.1, 4.9])
def test_one_finger_width_off_fails(width):
    record = good()
    fingers(record, "MRB2")[0]["w"] = width
    found = failures(record)
    assert named(found, "MRB2", f"{width:g} um wide")
    assert named(found, "MRB2", "total width", "10 um in the netlist")


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_every_finger_two_percent_off_fails(factor):
    record = good()
    for slot in fingers(record, "MC2"):
        slot["w"] = 5.0 * factor
    assert named(failures(record), "MC2", "total width", "20 um in the netlist")


def test_width_just_inside_one_nanometre_passes():
    record = good()
    fingers(record, "MT")[3]["w"] = 5.0009
    assert failures(record) == []
    fingers(record, "MT")[3]["w"] = 5.0011
    assert named(failures(record), "MT", "total width")


def test_wrong_length_fails():
    record = good()
    fingers(record, "MRA2")[1]["l"] = 0.18
    assert named(failures(record), "MRA2", "row rf_upper", "l 0.18")


def mux_record():
    slots = [{"device": None, "x": -7.5, "w": 20.0, "l": 0.15}]
    slots += [{"device": "MX", "x": -6.5 + index, "w": 20.0, "l": 0.15} for index in range(14)]
    slots.append({"device": None, "x": 7.5, "w": 20.0, "l": 0.15})
    return {"cell": "bb_mux", "netlist": "unused",
            "groups": [{"name": "gate", "devices": ["MX"],
                        "rows": [{"name": "gate_row", "y": 0.0, "rail": "VSS", "slots": slots}]}]}


@pytest.mark.parametrize("count, passes", [(56, True), (55, False)])
def test_fingers_four_times_table_width(count, passes):
    rows, found = placement.check(mux_record(), {"MX": {"w": 5.0, "l": 0.15, "m": count, "mult": count}})
    assert rows[0]["slots"] == 14 and rows[0]["width"][0] == pytest.approx(280.0)
    if passes:
        assert found == []
    else:
        assert named(found, "MX", "total width 280 um drawn, 275 um in the netlist")


# ------------------------------------------------------------------------------
# Garbled or missing input
# ------------------------------------------------------------------------------
def refused(record, *words):
    with pytest.raises(placement.PlacementError) as error:
        placement.check(record, SIZES)
    assert all(word in str(error.value) for word in words), str(error.value)


def test_row_without_slots_is_refused():
    record = good()
    row(record, "rf_lower")["slots"] = []
    refused(record, "rf_lower", "slots")
    del row(record, "rf_lower")["slots"]
    refused(record, "rf_lower", "slots")


def test_coordinate_not_a_number_is_refused():
    record = good()
    fingers(record, "MC1")[0]["x"] = "-4.2"
    refused(record, "control", "x")
    record = good()
    row(record, "rf_upper")["y"] = None
    refused(record, "rf_upper", "y")


def test_missing_key_is_refused():
    record = good()
    del record["groups"][2]["devices"]
    refused(record, "tail", "devices")
    record = good()
    del fingers(record, "MT")[0]["w"]
    refused(record, "tail_row", "w")


def test_device_outside_its_group_is_refused():
    record = good()
    fingers(record, "MRA1")[0]["device"] = "MC1"
    refused(record, "rf_lower", "MC1")


def test_group_device_without_fingers_is_refused():
    record = good()
    record["groups"][1]["devices"].append("MT")
    refused(record, "MT")


def test_device_the_netlist_lacks_is_refused():
    record = good()
    record["groups"][0]["devices"][0] = "MRA3"
    for slot in fingers(record, "MRA1"):
        slot["device"] = "MRA3"
    refused(record, "MRA3", "netlist")


def test_bad_json_fails(tmp_path, capsys):
    path = tmp_path / "record.json"
    path.write_text(RECORD.read_text()[:-40])
    assert placement.main([str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert placement.main([str(tmp_path / "none.json")]) == 1
    assert "no placement record" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    record = good()
    record["netlist"] = str(tmp_path / "none.spice")
    assert placement.main([written(tmp_path, record)]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert placement.main([str(RECORD), "--netlist", str(tmp_path / "none.spice")]) == 1


def test_cell_the_netlist_lacks_fails(tmp_path, capsys):
    record = good()
    record["cell"] = "gilbert"
    assert placement.main([written(tmp_path, record)]) == 1
    assert "gilbert" in capsys.readouterr().err


def test_one_failing_record_of_two_fails(tmp_path, capsys):
    record = good()
    del row(record, "control")["slots"][-1]
    assert placement.main([str(RECORD), written(tmp_path, record)]) == 1
    out = capsys.readouterr().out
    assert "placement check of quad: pass" in out
    assert "placement check of quad: fail" in out and "row control: ends with MC1" in out
