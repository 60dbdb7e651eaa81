# ------------------------------------------------------------------------------
# test_parasitics.py  drawn wiring against the sizer's estimate
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pegsize import parasitics

CASE = Path(__file__).parent / "cases" / "ppf3_wiring.spice"
ESTIMATE = {"node_ff": [40.0, 36.0, 33.0, 24.0], "fringe_ff": 18.0}


def _drawn():
    return parasitics.summary(*parasitics.read(CASE))


def test_case_read():
    drawn = _drawn()
    assert drawn["node_ff"] == pytest.approx([40.0, 36.0, 33.0, 24.0])
    assert drawn["fringe_ff"] == pytest.approx(18.0)
    assert drawn["node_spread_ff"] == pytest.approx([0, 0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("level", range(4))
def test_just_inside_and_past_the_limit(level):
    inside = {"node_ff": list(ESTIMATE["node_ff"]), "fringe_ff": ESTIMATE["fringe_ff"]}
    inside["node_ff"][level] = ESTIMATE["node_ff"][level] / 1.14
    parasitics.compare(_drawn(), inside)
    past = {"node_ff": list(ESTIMATE["node_ff"]), "fringe_ff": ESTIMATE["fringe_ff"]}
    past["node_ff"][level] = ESTIMATE["node_ff"][level] / 1.16
    with pytest.raises(parasitics.ParasiticError, match=f"node level {level}"):
        parasitics.compare(_drawn(), past)


def test_fringe_past_the_limit():
    with pytest.raises(parasitics.ParasiticError, match="MIM fringe"):
        parasitics.compare(_drawn(), dict(ESTIMATE, fringe_ff=15.5))


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_worst_first_in_both_orders(order):
    estimate = {"node_ff": list(ESTIMATE["node_ff"]), "fringe_ff": ESTIMATE["fringe_ff"]}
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
