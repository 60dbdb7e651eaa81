# ------------------------------------------------------------------------------
# test_proof.py  predictions against the operating point
# ------------------------------------------------------------------------------
import copy
import math
from pathlib import Path

import pytest

from pegsize import proof

CASES = Path(__file__).resolve().parent / "cases" / "proof"


@pytest.fixture
def predicted():
    return proof.read_predictions(CASES / "sky130.json", "sky130")


def _shifted(cell, item, quantity, amount, relative):
    measured = copy.deepcopy(cell)
    values = measured["figures"] if quantity == proof.FIGURE else measured["devices"][item]
    key = item if quantity == proof.FIGURE else quantity
    values[key] += amount * abs(values[key]) if relative else amount
    return measured


def _row(rows, item, quantity):
    return next(row for row in rows if row.item == item and row.quantity == quantity)


# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------
# cell, item, quantity, shift, relative, inside
EDGES = [
    ("balun",   "M1",         "id",          0.049, True,  True),
    ("balun",   "M1",         "id",          0.051, True,  False),
    ("balun",   "M1",         "id",         -0.049, True,  True),
    ("balun",   "M1",         "id",         -0.051, True,  False),
    ("gilbert", "M5",         "gm",          0.099, True,  True),
    ("gilbert", "M5",         "gm",          0.101, True,  False),
    ("gilbert", "M5",         "gm",         -0.099, True,  True),
    ("gilbert", "M5",         "gm",         -0.101, True,  False),
    ("gilbert", "M9",         "vov",         0.049, False, True),
    ("gilbert", "M9",         "vov",         0.051, False, False),
    ("gilbert", "M9",         "vov",        -0.049, False, True),
    ("gilbert", "M9",         "vov",        -0.051, False, False),
    ("balun",   "gain_cs_db", proof.FIGURE,  0.99,  False, True),
    ("balun",   "gain_cs_db", proof.FIGURE,  1.01,  False, False),
    ("balun",   "gain_cs_db", proof.FIGURE, -0.99,  False, True),
    ("balun",   "gain_cs_db", proof.FIGURE, -1.01,  False, False),
    ("balun",   "rin_ohm",    proof.FIGURE,  0.099, True,  True),
    ("balun",   "rin_ohm",    proof.FIGURE,  0.101, True,  False),
    ("balun",   "rin_ohm",    proof.FIGURE, -0.099, True,  True),
    ("balun",   "rin_ohm",    proof.FIGURE, -0.101, True,  False),
    ("gilbert", "gm_rf_s",    proof.FIGURE,  0.099, True,  True),
    ("gilbert", "gm_rf_s",    proof.FIGURE,  0.101, True,  False),
    ("gilbert", "gm_rf_s",    proof.FIGURE, -0.099, True,  True),
    ("gilbert", "gm_rf_s",    proof.FIGURE, -0.101, True,  False),
    ("vm_top",  "supply_a",   proof.FIGURE,  0.049, True,  True),
    ("vm_top",  "supply_a",   proof.FIGURE,  0.051, True,  False),
    ("vm_top",  "supply_a",   proof.FIGURE, -0.049, True,  True),
    ("vm_top",  "supply_a",   proof.FIGURE, -0.051, True,  False),
    ("vm_top",  "vrf_v",      proof.FIGURE,  0.019, False, True),
    ("vm_top",  "vrf_v",      proof.FIGURE,  0.021, False, False),
    ("vm_top",  "vrf_v",      proof.FIGURE, -0.019, False, True),
    ("vm_top",  "vrf_v",      proof.FIGURE, -0.021, False, False),
]


@pytest.mark.parametrize("cell, item, quantity, shift, relative, inside", EDGES)
def test_just_inside_and_past_each_tolerance(predicted, cell, item, quantity, shift, relative, inside):
    rows = proof.compare(cell, predicted[cell], _shifted(predicted[cell], item, quantity, shift, relative))
    row = _row(rows, item, quantity)
    assert row.deviation == pytest.approx(shift)
    assert row.ok is inside
    assert all(other.ok for other in rows if other is not row)
    if inside:
        proof.check(rows)
    else:
        with pytest.raises(proof.ProofError, match=f"{cell} {item}"):
            proof.check(rows)


def test_every_quantity_and_figure_gets_a_row(predicted):
    rows = proof.compare("balun", predicted["balun"], predicted["balun"])
    assert len(rows) == 3 * 3 + 3
    assert all(row.ok and row.deviation == 0 for row in rows)


def test_cell_without_figures(predicted):
    rows = proof.compare("vm_core", predicted["vm_core"], {"devices": predicted["vm_core"]["devices"]})
    assert [(row.item, row.quantity) for row in rows] == [("M20", "id"), ("M20", "gm"), ("M20", "vov")]


# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------
def test_worst_is_independent_of_order(predicted):
    near = proof.compare("gilbert", predicted["gilbert"], _shifted(predicted["gilbert"], "M1", "id", 0.03, True))
    far = proof.compare("gilbert", predicted["gilbert"], _shifted(predicted["gilbert"], "M9", "vov", -0.04, False))
    first, second = _row(near, "M1", "id"), _row(far, "M9", "vov")
    assert proof.worst([first, second])["gilbert"] is second
    assert proof.worst([second, first])["gilbert"] is second


def test_worst_keeps_the_first_of_a_tie(predicted):
    rows = proof.compare("balun", predicted["balun"], predicted["balun"])
    assert proof.worst(rows)["balun"] is rows[0]
    assert proof.worst(rows[::-1])["balun"] is rows[-1]


def test_worst_of_each_cell(predicted):
    rows = (proof.compare("balun", predicted["balun"], _shifted(predicted["balun"], "rin_ohm", proof.FIGURE, 0.2, True))
            + proof.compare("gilbert", predicted["gilbert"], predicted["gilbert"]))
    found = proof.worst(rows)
    assert set(found) == {"balun", "gilbert"}
    assert found["balun"].item == "rin_ohm" and not found["balun"].ok


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_table_marks_a_miss_in_engineering_units(predicted):
    rows = proof.compare("balun", predicted["balun"], _shifted(predicted["balun"], "M2", "id", 0.08, True))
    lines = proof.table(rows).splitlines()
    assert lines[0].split() == ["cell", "item", "quantity", "predicted", "measured", "deviation", "limit"]
    assert len(lines) == 1 + len(rows)
    missed = [line for line in lines if line.endswith("miss")]
    assert len(missed) == 1
    assert "M2" in missed[0] and "560.0 uA" in missed[0] and "604.8 uA" in missed[0] and "+8.0%" in missed[0]
    assert "10.00 mS" in proof.table(rows) and "50.0 mV" in proof.table(rows)
    assert "50.0 ohm" in proof.table(rows) and "-0.20 dB" in proof.table(rows)
    ends = {len(line) for line in lines if not line.endswith("miss")}
    assert len(ends) == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_predictions_are_read(predicted):
    assert set(predicted) == {"balun", "gilbert", "vm_core", "vm_top"}
    assert predicted["balun"]["devices"]["M1"]["id"] == pytest.approx(5.6e-4)


@pytest.mark.parametrize("name, kit", [
    ("absent.json",           "sky130"),
    ("garbled.json",          "sky130"),
    ("sky130.json",           "sg13g2"),
    ("sg13g2.json",           "sky130"),
    ("no_proof.json",         "sky130"),
    ("no_devices.json",       "sky130"),
    ("not_finite.json",       "sky130"),
    ("bool_value.json",       "sky130"),
    ("unknown_suffix.json",   "sky130"),
    ("unknown_quantity.json", "sky130"),
])
def test_bad_sizing_file_fails(name, kit):
    with pytest.raises(proof.ProofError, match=name):
        proof.read_predictions(CASES / name, kit)


def test_missing_measured_device_fails(predicted):
    measured = copy.deepcopy(predicted["balun"])
    del measured["devices"]["M3"]
    with pytest.raises(proof.ProofError, match="M3"):
        proof.compare("balun", predicted["balun"], measured)


def test_measured_device_without_prediction_fails(predicted):
    measured = copy.deepcopy(predicted["balun"])
    measured["devices"]["M4"] = dict(measured["devices"]["M3"])
    with pytest.raises(proof.ProofError, match="M4"):
        proof.compare("balun", predicted["balun"], measured)


def test_missing_measured_figure_fails(predicted):
    measured = copy.deepcopy(predicted["balun"])
    del measured["figures"]["rin_ohm"]
    with pytest.raises(proof.ProofError, match="rin_ohm"):
        proof.compare("balun", predicted["balun"], measured)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, True])
def test_measured_value_not_finite_fails(predicted, value):
    measured = copy.deepcopy(predicted["gilbert"])
    measured["devices"]["M5"]["gm"] = value
    with pytest.raises(proof.ProofError, match="M5 gm"):
        proof.compare("gilbert", predicted["gilbert"], measured)


def test_zero_prediction_of_a_relative_quantity_fails(predicted):
    cell = copy.deepcopy(predicted["vm_core"])
    cell["devices"]["M20"]["id"] = 0.0
    with pytest.raises(proof.ProofError, match="zero"):
        proof.compare("vm_core", cell, predicted["vm_core"])


def test_zero_prediction_of_an_absolute_quantity_is_allowed(predicted):
    cell = copy.deepcopy(predicted["vm_core"])
    cell["devices"]["M20"]["vov"] = 0.0
    measured = _shifted(cell, "M20", "vov", 0.02, False)
    assert _row(proof.compare("vm_core", cell, measured), "M20", "vov").ok
