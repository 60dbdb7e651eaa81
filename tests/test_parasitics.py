# ------------------------------------------------------------------------------
# test_parasitics.py  drawn wiring against the sizer's estimate
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pegsize import parasitics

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
