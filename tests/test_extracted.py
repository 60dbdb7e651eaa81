# ------------------------------------------------------------------------------
# test_extracted.py  extracted cell against its schematic at the operating point
# ------------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from pegsize import cli, extracted, kits, proofbench

CASES     = Path(__file__).resolve().parent / "cases" / "extracted"
SCHEMATIC = CASES / "gilbert_schematic.spice"
DRAWN     = CASES / "gilbert_extracted.spice"
PORTS     = "RFP RFN SQP SQN VCP VCN VBP OUTP OUTN VDD VSS"


def _bench():
    return json.loads((CASES / "bench.json").read_text())


def _levels():
    return {"tt": _bench()}


def _record(bench):
    """A sizing record whose tt operating points hold the bench levels, as the sizer's do."""
    bias = {key: bench[key] for key in ("v_rf", "v_sq", "v_bp")}
    return {"bench": bench,
            "operating_points": {"tt/zero": {"bias": bias, "gilbert": {"v_out": bench["v_out"]}},
                                 "tt/max": {"bias": bias, "gilbert": {"v_out": bench["v_out_fs"]}}}}


def _values(outp=0.36e-3, ta=0.441, rfp=0.0):
    return {"currents": {"RFP": rfp, "OUTP": outp, "VDD": 1.37e-3},
            "voltages": {"TA": ta, "PS": 1.349},
            "margins":  {"XMSA1": 0.157}}


def _failed(rows):
    return [row.item for row in rows if not row.ok]


def _build(tmp_path):
    """A build folder holding the case's schematic and bench levels."""
    build = tmp_path / "build"
    (build / "netlist" / "sky130").mkdir(parents=True)
    shutil.copy(SCHEMATIC, build / "netlist" / "sky130" / "gilbert.spice")
    (build / "sizing").mkdir()
    (build / "sizing" / "sky130.json").write_text(json.dumps(_record(_bench())))
    return build


def _made_up(tmp_path, text):
    path = tmp_path / "gilbert.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_current_just_inside_and_past_one_percent(sign):
    schematic = _values(outp=sign * 0.36e-3)
    inside = extracted.compare(schematic, _values(outp=sign * 0.36e-3 * 1.0099))
    assert _failed(inside) == []
    past = extracted.compare(schematic, _values(outp=sign * 0.36e-3 * 1.0101))
    assert _failed(past) == ["OUTP"]
    below = extracted.compare(schematic, _values(outp=sign * 0.36e-3 * 0.9899))
    assert _failed(below) == ["OUTP"]


def test_voltage_past_two_millivolts():
    schematic = _values()
    assert _failed(extracted.compare(schematic, _values(ta=0.441 + 2.1e-3))) == ["TA"]
    assert _failed(extracted.compare(schematic, _values(ta=0.441 - 2.1e-3))) == ["TA"]
    assert _failed(extracted.compare(schematic, _values(ta=0.441 + 1.9e-3))) == []
    assert _failed(extracted.compare(schematic, _values(ta=0.441 - 1.9e-3))) == []


def test_gate_current_under_the_floor():
    rows = extracted.compare(_values(rfp=-2e-13), _values(rfp=6e-10))
    assert _failed(rows) == []
    assert next(row for row in rows if row.item == "RFP").limit == extracted.CURRENT_FLOOR_A


def test_gate_current_above_the_floor_on_one_side():
    rows = extracted.compare(_values(rfp=-2e-13), _values(rfp=1.5e-9))
    assert _failed(rows) == ["RFP"]


def test_failed_row_fails_the_check():
    rows = extracted.compare(_values(), _values(ta=0.441 + 2.1e-3))
    margin = extracted.Margin("XMSA1", 0.157)
    comparison = extracted.Comparison("tt", "maximum", rows, margin, margin)
    with pytest.raises(extracted.ExtractedError, match="tt maximum gain TA"):
        extracted.check([comparison])
    extracted.check([comparison._replace(rows=extracted.compare(_values(), _values()))])


@pytest.mark.parametrize("order", [("X3", "X12"), ("X12", "X3")])
def test_least_margin_in_both_orders(order):
    values = {"X3": 0.071, "X12": 0.064}
    margins = {name: values[name] for name in order}
    assert extracted.least_margin(margins, "extracted") == ("X12", 0.064)


def test_no_margin_fails():
    with pytest.raises(extracted.ExtractedError, match="no squaring finger"):
        extracted.least_margin({}, "extracted")


# ------------------------------------------------------------------------------
# Missing and garbled values
# ------------------------------------------------------------------------------
def _printed(fingers):
    values = {}
    for state in extracted.STATES:
        values.update({f"{state}_i_{port.lower()}": 1e-3 for port in extracted.CELLS["gilbert"]["ports"]})
        values.update({f"{state}_v_{net.lower()}": 0.4 for net in extracted.CELLS["gilbert"]["nets"]})
        values.update({f"{state}_margin_{index}": 0.1 for index in range(len(fingers))})
    return values


@pytest.mark.parametrize("name", ["maximum_i_vss", "zero_v_ps", "maximum_margin_1"])
def test_value_not_printed_fails(name):
    fingers = [("X0", "sky130_fd_pr__nfet_01v8"), ("X1", "sky130_fd_pr__nfet_01v8")]
    values = _printed(fingers)
    for state in extracted.STATES:
        extracted.measured(values, state, "gilbert", fingers, "case")
    del values[name]
    with pytest.raises(extracted.ExtractedError, match=f"printed no {name}"):
        extracted.measured(values, name.split("_")[0], "gilbert", fingers, "case")


def test_value_missing_on_the_extracted_side_fails():
    drawn = _values()
    del drawn["voltages"]["TA"]
    with pytest.raises(extracted.ExtractedError, match="no voltage of TA"):
        extracted.compare(_values(), drawn)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_value_that_is_no_number_fails(value):
    with pytest.raises(extracted.ExtractedError, match="no number"):
        extracted.compare(_values(), _values(outp=value))


# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------
def test_squaring_fingers_through_the_split_gate_net(sky130):
    schematic = extracted.read_cell(SCHEMATIC, "gilbert")
    drawn = extracted.read_cell(DRAWN, "gilbert")
    assert [name for name, _ in extracted.squaring_fingers(schematic, "gilbert", sky130)] == \
        ["XMSA1", "XMSA2", "XMSB1", "XMSB2"]
    fingers = extracted.squaring_fingers(drawn, "gilbert", sky130)
    assert [name for name, _ in fingers] == [f"X{index}" for index in range(8)]
    assert {item.nodes[1] for item in drawn.instances if item.name in ("X1", "X5")} == {"SQP.n1"}


def test_decks_hold_the_same_sources(sky130):
    corner = next(corner for corner in kits.corners(sky130) if corner["name"] == "tt")
    fingers, rails = extracted.prepare(sky130, "gilbert", SCHEMATIC, DRAWN)
    decks = {side: extracted.deck(sky130, corner, "gilbert", path, _bench(), fingers[side], rails[side]).splitlines()
             for side, path in (("schematic", SCHEMATIC), ("extracted", DRAWN))}
    sources, maximum = proofbench._sources("gilbert", _bench())

    def bench_lines(lines):
        return [line for line in lines if not line.startswith(".include") and "margin" not in line
                and "_drop_" not in line]

    assert bench_lines(decks["schematic"]) == bench_lines(decks["extracted"])
    for lines in decks.values():
        body = lines[lines.index(sources[0]):lines.index(".control")]
        assert body == sources + ["VSS vss 0 0", f"XDUT {PORTS.lower()} gilbert"]
        assert [line for line in lines if line.startswith("alter")] == maximum
        assert lines.count("op") == 2
    assert sum("_margin_" in line and line.startswith("let") for line in decks["extracted"]) == 16


def test_missing_netlist_fails(sky130, tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no netlist at"):
        extracted.prepare(sky130, "gilbert", SCHEMATIC, tmp_path / "gilbert.spice")


def test_netlist_without_the_cell_fails(sky130, tmp_path):
    path = _made_up(tmp_path, DRAWN.read_text().replace("gilbert", "vm_core"))
    with pytest.raises(extracted.ExtractedError, match="no subcircuit gilbert"):
        extracted.prepare(sky130, "gilbert", SCHEMATIC, path)


@pytest.mark.parametrize("ports", ["RFP RFN SQP SQN VCP VCN VBP OUTP OUTN VDD VSS VSUBS",
                                   "RFN RFP SQP SQN VCP VCN VBP OUTP OUTN VDD VSS",
                                   "RFP RFN SQP SQN VCP VCN VBP OUTP OUTN VDD"])
def test_port_list_unlike_the_schematic_fails(sky130, tmp_path, ports):
    path = _made_up(tmp_path, DRAWN.read_text().replace(f"gilbert {PORTS}", f"gilbert {ports}"))
    with pytest.raises(extracted.ExtractedError, match="has ports"):
        extracted.prepare(sky130, "gilbert", SCHEMATIC, path)


def test_no_squaring_finger_fails(sky130, tmp_path):
    lines = [line for line in DRAWN.read_text().splitlines()
             if not (line.startswith("X") and line.split()[2] in ("SQP", "SQN", "SQP.n1"))]
    path = _made_up(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(extracted.ExtractedError, match="extracted gilbert has no squaring finger"):
        extracted.prepare(sky130, "gilbert", SCHEMATIC, path)


def test_labelled_net_lost_fails(sky130, tmp_path):
    path = _made_up(tmp_path, re.sub(r"\bPS\b", "a_1210_388#", DRAWN.read_text()))
    with pytest.raises(extracted.ExtractedError, match="no net PS"):
        extracted.prepare(sky130, "gilbert", SCHEMATIC, path)


def test_garbled_netlist_fails(sky130, tmp_path):
    path = _made_up(tmp_path, DRAWN.read_text().replace(".ends gilbert", ""))
    with pytest.raises(extracted.ExtractedError, match="no .ends"):
        extracted.prepare(sky130, "gilbert", SCHEMATIC, path)


@pytest.mark.parametrize("text, reason", [(None, "no sizing record"), ("{\"bench\": {", "no bench levels"),
                                          ("{\"kit\": \"sky130\"}", "no bench levels"),
                                          ("{\"bench\": {}, \"operating_points\": {}}", "no operating point")])
def test_sizing_record_without_bench_levels_fails(tmp_path, text, reason):
    path = tmp_path / "sky130.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match=reason):
        extracted.bench_levels(path)


def test_bench_level_missing_fails(sky130):
    corner = next(corner for corner in kits.corners(sky130) if corner["name"] == "tt")
    bench = _bench()
    del bench["v_out_fs"]
    with pytest.raises(extracted.ExtractedError, match="v_out_fs"):
        extracted.deck(sky130, corner, "gilbert", SCHEMATIC, bench, [("XMSA1", sky130.NFET)])


def test_unknown_corner_fails(sky130, tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no corner nocorner"):
        extracted.run(sky130, "gilbert", SCHEMATIC, DRAWN, _levels(), ["nocorner"], tmp_path)


def test_no_corner_fails(sky130, tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no corner to run"):
        extracted.run(sky130, "gilbert", SCHEMATIC, DRAWN, _levels(), [], tmp_path)


def test_command_fails_without_the_extraction(tmp_path, capsys):
    build = _build(tmp_path)
    with pytest.raises(SystemExit) as stop:
        cli.main(["extracted-op", "--kit", "sky130", "--build", str(build), "--corner", "tt"])
    assert stop.value.code == 1
    assert "no netlist at" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# ngspice runs at tt
# ------------------------------------------------------------------------------
@pytest.mark.slow
def test_schematic_standing_in_for_the_extraction_passes(sky130, tmp_path):
    comparisons = extracted.run(sky130, "gilbert", SCHEMATIC, SCHEMATIC, _levels(), ["tt"], tmp_path)
    assert [(comparison.state, comparison.variant) for comparison in comparisons] == [
        ("zero", "extracted"), ("zero", "joined"), ("maximum", "extracted"), ("maximum", "joined")]
    extracted.check(comparisons)
    for comparison in comparisons:
        assert len(comparison.rows) == (16 if comparison.variant == "extracted" else 14)
        assert comparison.schematic_margin == comparison.extracted_margin
        drops = [row.extracted for row in comparison.rows if row.kind == "drop"]
        assert drops == ([0.0, 0.0] if comparison.variant == "extracted" else [])
    assert comparisons[2].schematic_margin.value < comparisons[0].schematic_margin.value


def _variant(comparisons, state, variant):
    return next(item for item in comparisons if item.state == state and item.variant == variant)


@pytest.mark.slow
def test_rail_drop_of_the_made_up_extraction(sky130, tmp_path):
    # The 1.5 ohm rail segments under the squaring quad lower its gate drive by a
    # few mV, so the quad sinks less current and the tail nodes rise; the 90 ohm
    # terminal resistors move them far more and are shorted in the joined netlist.
    comparisons = extracted.run(sky130, "gilbert", SCHEMATIC, DRAWN, _levels(), ["tt"], tmp_path)
    for comparison in comparisons:
        for row in comparison.rows:
            assert row.ok == (abs(row.difference) <= row.limit
                              or max(abs(row.schematic), abs(row.extracted)) < extracted.CURRENT_FLOOR_A)
    joined = _variant(comparisons, "maximum", "joined")
    shift = joined.extracted_margin.value - joined.schematic_margin.value
    assert 1e-3 < abs(shift) < 10e-3
    assert joined.extracted_margin.device in ("X4", "X5")
    assert {"OUTP", "OUTN", "TA"} <= set(_failed(joined.rows))
    assert "VDD" not in _failed(joined.rows)
    whole_rows = _variant(comparisons, "maximum", "extracted").rows
    drop = next(row for row in whole_rows if row.kind == "drop" and row.item == "VSS")
    assert 2e-3 < drop.extracted and not drop.ok
    assert next(row for row in whole_rows if row.kind == "drop" and row.item == "VDD").ok
    assert not [row for row in joined.rows if row.kind == "drop"]
    rail = next(row for row in joined.rows if row.item == "TA").difference
    whole = next(row for row in _variant(comparisons, "maximum", "extracted").rows if row.item == "TA").difference
    assert 0 < rail < whole
    with pytest.raises(extracted.ExtractedError, match="tt maximum gain OUTP"):
        extracted.check(comparisons)


@pytest.mark.parametrize("order", [(1.0e-3, 2.1e-3), (2.1e-3, 1.0e-3)])
def test_largest_drop_in_both_orders(order):
    values = {f"zero_drop_vss_{index}": value for index, value in enumerate(order)}
    values.update({"zero_i_rfp": 0.0, "zero_v_ta": 0.4, "zero_margin_0": 0.1})
    table = dict(extracted.CELLS["gilbert"], ports={"RFP": "ERFP"}, nets=("TA",))
    original = extracted.CELLS["gilbert"]
    extracted.CELLS["gilbert"] = table
    try:
        found = extracted.measured(values, "zero", "gilbert", [("X0", "nfet")], "test", {"VSS": ["a", "b"]})
    finally:
        extracted.CELLS["gilbert"] = original
    assert found["drops"]["VSS"] == 2.1e-3


@pytest.mark.parametrize("drop, ok", [(1.99e-3, True), (2.01e-3, False)])
def test_drop_just_inside_and_past_two_millivolts(drop, ok):
    schematic = dict(_values(), drops={"VSS": 0.0})
    rows = extracted.compare(schematic, dict(_values(), drops={"VSS": drop}))
    assert next(row for row in rows if row.kind == "drop").ok is ok


def test_drop_missing_on_the_extracted_side_fails():
    with pytest.raises(extracted.ExtractedError, match="no drop on VSS"):
        extracted.compare(dict(_values(), drops={"VSS": 0.0}), dict(_values(), drops={"VDD": 0.0}))


def test_joined_netlist_shorts_terminal_resistors_only(sky130):
    body = extracted.read_cell(DRAWN, "gilbert")
    text, count = extracted.joined(DRAWN.read_text(), body, sky130)
    assert count == 9
    resistors = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("R")}
    assert resistors["R0"] == resistors["R1"] == "1.5"
    assert resistors["R2"] == resistors["R3"] == resistors["R10"] == "1e-3"


def test_only_the_joined_netlist_is_judged():
    past = extracted.compare(_values(), _values(outp=0.3e-3))
    inside = extracted.compare(_values(), _values())
    margin = extracted.Margin("XMSA1", 0.157)
    extracted.check([extracted.Comparison("tt", "zero", past, margin, margin, "extracted"),
                     extracted.Comparison("tt", "zero", inside, margin, margin, "joined")])
    with pytest.raises(extracted.ExtractedError, match="tt zero control OUTP"):
        extracted.check([extracted.Comparison("tt", "zero", inside, margin, margin, "extracted"),
                         extracted.Comparison("tt", "zero", past, margin, margin, "joined")])
    with pytest.raises(extracted.ExtractedError, match="no comparison of the joined netlist"):
        extracted.check([extracted.Comparison("tt", "zero", inside, margin, margin, "extracted")])


def test_levels_of_a_corner_come_from_its_operating_point(tmp_path):
    record = _record(_bench())
    record["operating_points"]["ff_hot/zero"] = {"bias": {"v_rf": 1.30, "v_sq": 0.96, "v_bp": 0.90},
                                                 "gilbert": {"v_out": 1.68}}
    record["operating_points"]["ff_hot/max"] = {"bias": {}, "gilbert": {"v_out": 1.66}}
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(record))
    levels = extracted.bench_levels(path, ["tt", "ff_hot"])
    assert levels["tt"] == _bench()
    assert (levels["ff_hot"]["v_rf"], levels["ff_hot"]["v_bp"], levels["ff_hot"]["v_out_fs"]) == (1.30, 0.90, 1.66)
    assert levels["ff_hot"]["full_scale"] == _bench()["full_scale"]


@pytest.mark.slow
def test_ngspice_failure_fails(sky130, tmp_path):
    text = DRAWN.read_text().replace(".ends gilbert", "X291 TA VSS nocell\n.ends gilbert")
    path = _made_up(tmp_path, text)
    with pytest.raises(extracted.ExtractedError, match="ngspice in .* exited"):
        extracted.run(sky130, "gilbert", SCHEMATIC, path, _levels(), ["tt"], tmp_path / "runs")


@pytest.mark.slow
def test_command_prints_both_states(tmp_path, capsys):
    build = _build(tmp_path)
    status = cli.main(["extracted-op", "--kit", "sky130", "--build", str(build), "--cell", "gilbert",
                       "--extracted", str(SCHEMATIC), "--corner", "tt"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "gilbert at tt, zero control, transistor terminals joined" in printed
    assert "gilbert at tt, maximum gain, as extracted, printed and not judged" in printed
    assert printed.count("tail-node margin") == 4
    assert (build / "runs" / "extracted" / "sky130" / "gilbert" / "tt" / "joined" / "op.log").is_file()
