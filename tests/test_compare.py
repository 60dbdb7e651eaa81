# ------------------------------------------------------------------------------
# test_compare.py  comparison of two sizer runs
# ------------------------------------------------------------------------------
import copy
import json

import pytest

from pegsize.sizing import compare

RECORD = {"kit": "sky130", "stages": {"tables read": 3.4, "whole sizer": 61.0},
          "design": {"gilbert": {"tail_nf": 235, "sq_l": 0.18}, "vcm": 0.48},
          "matching": {"seconds": 18.6, "corners": {"tt": {"sigma": {"ratio_db": 0.0812},
                                                           "contributors": {"ratio": [
                                                               {"name": "XCORE.XGQ.XMSB1", "share": 0.1223},
                                                               {"name": "XCORE.XGQ.XMSA1", "share": 0.1223}]}}}},
          "imd3": {"worst_dbc": -46.7}}
INCLUDE = "* gilbert sizes for sky130\n.param gc_rf_nf = 2\n.param gc_sq_l  = 0.18\n"


def build(folder, record=RECORD, include=INCLUDE):
    (folder / "params" / "sky130").mkdir(parents=True)
    (folder / "sizing").mkdir()
    (folder / "params" / "sky130" / "gilbert.spice").write_text(include)
    (folder / "sizing" / "sky130.json").write_text(json.dumps(record))
    return folder


def edited(change):
    record = copy.deepcopy(RECORD)
    change(record)
    return record


def test_equal_runs_are_the_same(tmp_path, capsys):
    old, new = build(tmp_path / "old"), build(tmp_path / "new", edited(lambda r: r["stages"].update(balun=0.1)))
    assert compare.main([str(old), str(new), "--kit", "sky130"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].strip() == "same"


@pytest.mark.parametrize("factor, agree", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_figure_just_inside_and_past_the_tolerance(tmp_path, factor, agree):
    record = edited(lambda r: r["imd3"].update(worst_dbc=-46.7 * factor))
    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", record), "sky130")
    assert same is agree
    assert any("/imd3/worst_dbc" in line for line in lines)


@pytest.mark.parametrize("order", [(1.0005, 1.0009), (1.0009, 1.0005)])
def test_largest_difference_in_either_order(tmp_path, order):
    def change(record):
        record["imd3"]["worst_dbc"] *= order[0]
        record["design"]["vcm"] *= order[1]

    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", edited(change)), "sky130")
    largest = next(line for line in lines if line.strip().startswith("largest:"))
    wanted = "/imd3/worst_dbc" if order[0] > order[1] else "/design/vcm"
    assert wanted in largest and same


def test_finger_count_one_off_is_different(tmp_path):
    record = edited(lambda r: r["design"]["gilbert"].update(tail_nf=236))
    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", record), "sky130")
    assert not same
    assert any("/design/gilbert/tail_nf: 235 -> 236" in line for line in lines)


def test_include_value_changed_is_different(tmp_path):
    include = INCLUDE.replace("gc_sq_l  = 0.18", "gc_sq_l  = 0.1801")
    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", include=include), "sky130")
    assert not same
    assert any("gc_sq_l" in line for line in lines)


def test_twins_that_trade_places_are_the_same(tmp_path):
    record = edited(lambda r: r["matching"]["corners"]["tt"]["contributors"]["ratio"].reverse())
    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", record), "sky130")
    assert same


def test_contributor_of_another_name_is_different(tmp_path):
    record = edited(lambda r: r["matching"]["corners"]["tt"]["contributors"]["ratio"][1].update(
        name="XCORE.XGI.XMSA1"))
    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", record), "sky130")
    assert not same


def test_figure_that_one_run_lacks_is_different(tmp_path):
    record = edited(lambda r: r["imd3"].pop("worst_dbc"))
    lines, same = compare.compare(build(tmp_path / "old"), build(tmp_path / "new", record), "sky130")
    assert not same


def test_missing_record_fails(tmp_path, capsys):
    old = build(tmp_path / "old")
    new = build(tmp_path / "new")
    (new / "sizing" / "sky130.json").unlink()
    assert compare.main([str(old), str(new), "--kit", "sky130"]) == 1
    assert "no sizing record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    new = build(tmp_path / "new")
    (new / "sizing" / "sky130.json").write_text('{"kit": "sky130", "design": ')
    with pytest.raises(compare.CompareError, match="garbled"):
        compare.compare(build(tmp_path / "old"), new, "sky130")


def test_garbled_or_missing_include_fails(tmp_path):
    new = build(tmp_path / "new", include=INCLUDE + "gc_tail_nf 235\n")
    with pytest.raises(compare.CompareError, match="not a .param line"):
        compare.compare(build(tmp_path / "old"), new, "sky130")
    with pytest.raises(compare.CompareError, match="no parameter include"):
        compare.compare(build(tmp_path / "old2"), tmp_path / "none", "sky130")
