# ------------------------------------------------------------------------------
# test_gilbert_wiring.py  wiring allowance and tail-node pole of the sizer
# ------------------------------------------------------------------------------
import copy
import json
import math

import numpy as np
import pytest

from pegsize import design, kits, lookup, report, spice
from pegsize.kits import corners as kit_corners
from pegsize.sizing import SizingError, gilbert, wiring

REQUEST = design.read("designs/vecmul.toml")
NODE = {"node": "TA", "conductance_s": 6.0e-3, "devices_f": 90e-15}


def _record(built_design, name="sky130"):
    return json.loads(built_design(name)["sizing"].read_text())


def _points(record, corner="tt"):
    """Every device's table point of the built cell at maximum gain."""
    found = record["operating_points"][f"{corner}/max"]
    design_record = record["design"]
    full = design_record["full_scale"]
    control = (design_record["vcm"] + full / 2, design_record["vcm"] - full / 2)
    table = lookup.load(record["kit"], corner)
    levels = gilbert.levels_of(found["bias"], record["vdd"])
    return table, gilbert.solve(table, design_record["gilbert"], levels, control, found["gilbert"]["v_out"])


# ------------------------------------------------------------------------------
# Design request
# ------------------------------------------------------------------------------
def test_allowance_covers_every_net():
    allowed = wiring.allowance(REQUEST, "sky130")
    assert sorted(allowed) == sorted(["RFP", "RFN", "SQP", "SQN", "TA", "TB", "PS", "OUTP", "OUTN"])
    assert allowed["TA"] == allowed["TB"] == pytest.approx(21.5e-15)
    assert allowed["OUTP"] == allowed["OUTN"] == pytest.approx(6e-15)
    assert allowed["RFP"] == pytest.approx(REQUEST["ppf3"]["wiring_ff"] / 3 * 1e-15)
    assert wiring.coupling(REQUEST, "sky130") == pytest.approx({"TA": 87e-15, "TB": 87e-15})


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_pole_target_of_both_kits(name):
    assert wiring.pole_target(REQUEST, name) == 10e9


def test_allowance_by_kit():
    request = copy.deepcopy(REQUEST)
    request["gilbert"]["wiring"]["tail_nodes_ff"] = {"sky130": 6, "sg13g2": 9}
    request["gilbert"]["wiring"]["tail_coupling_ff"] = {"sky130": 80, "sg13g2": 90}
    assert wiring.allowance(request, "sg13g2")["TB"] == pytest.approx(9e-15)
    assert wiring.coupling(request, "sg13g2")["TB"] == pytest.approx(90e-15)
    with pytest.raises(SizingError, match="no value for nokit"):
        wiring.allowance(request, "nokit")
    with pytest.raises(SizingError, match="no value for nokit"):
        wiring.coupling(request, "nokit")


def test_request_without_table_fails():
    request = copy.deepcopy(REQUEST)
    del request["gilbert"]["wiring"]
    for read in (wiring.allowance, wiring.coupling, wiring.pole_target):
        with pytest.raises(wiring.WiringError, match=r"no \[gilbert.wiring\]"):
            read(request, "sky130")


def _read_allowances(request):
    return wiring.allowance(request, "sky130"), wiring.coupling(request, "sky130")


@pytest.mark.parametrize("key", list(wiring.NETS) + [wiring.COUPLING])
def test_request_without_an_entry_fails(key):
    request = copy.deepcopy(REQUEST)
    del request["gilbert"]["wiring"][key]
    with pytest.raises(wiring.WiringError, match=key):
        _read_allowances(request)


@pytest.mark.parametrize("key", ["tail_nodes_ff", wiring.COUPLING])
@pytest.mark.parametrize("value", [-0.1, "6", True, float("nan")])
def test_garbled_allowance_fails(key, value):
    request = copy.deepcopy(REQUEST)
    request["gilbert"]["wiring"][key] = value
    with pytest.raises(wiring.WiringError, match=key):
        _read_allowances(request)


@pytest.mark.parametrize("value", [0, -10, "10", None])
def test_garbled_pole_target_fails(value):
    request = copy.deepcopy(REQUEST)
    request["gilbert"]["wiring"]["tail_pole_ghz"] = value
    with pytest.raises(wiring.WiringError, match="tail_pole_ghz"):
        wiring.pole_target(request, "sky130")


# ------------------------------------------------------------------------------
# Pole and its check
# ------------------------------------------------------------------------------
def test_pole_of_the_figures():
    assert wiring.pole(NODE, 10e-15) == pytest.approx(6.0e-3 / (2 * math.pi * 100e-15))


@pytest.mark.parametrize("node, wiring_f", [(dict(NODE, conductance_s=0.0), 0.0), (dict(NODE, devices_f=None), 0.0),
                                            (NODE, -1e-15), (NODE, "6e-15"), ("TA", 0.0)])
def test_garbled_pole_figures_fail(node, wiring_f):
    with pytest.raises(wiring.WiringError):
        wiring.pole(node, wiring_f)


def _poles(**values):
    return {corner: {"node": "TA", "wiring_f": 6e-15, "pole_hz": value} for corner, value in values.items()}


def test_pole_just_above_and_under_the_target():
    assert wiring.check_tail_pole(_poles(tt=13e9, ss_hot=10.001e9), 10e9) == ("ss_hot", None)
    assert wiring.check_tail_pole(_poles(tt=13e9, ss_hot=10e9), 10e9) == ("ss_hot", None)
    worst, shortfall = wiring.check_tail_pole(_poles(tt=13e9, ss_hot=9.99e9), 10e9)
    assert worst == "ss_hot"
    assert shortfall == "under the 10 GHz target of the bandwidth budget at ss_hot: 9.99 GHz"
    assert wiring.check_tail_pole(_poles(tt=13e9, ss_hot=9.999e9), 10e9)[1] is not None


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_pole_in_both_orders(order):
    first, second = order
    worst, shortfall = wiring.check_tail_pole(_poles(**{first: 9.0e9, second: 9.5e9}), 10e9)
    assert worst == first and shortfall.endswith(f"at {first}: 9.00 GHz")
    worst, shortfall = wiring.check_tail_pole(_poles(**{first: 11.0e9, second: 11.5e9}), 10e9)
    assert (worst, shortfall) == (first, None)


@pytest.mark.parametrize("poles", [{}, {"tt": {"pole_hz": "fast"}}, {"tt": {"pole_hz": float("nan")}}, {"tt": None}])
def test_garbled_poles_fail(poles):
    with pytest.raises(wiring.WiringError):
        wiring.check_tail_pole(poles, 10e9)


def _corner_points(record):
    return {"tt": _points(record)[1]["points"], "ss_hot": _points(record, "ss_hot")[1]["points"]}


def test_record_keeps_a_slow_tail(built_design):
    # the request's own wiring puts the pole under 10 GHz at ss_hot, which is
    # recorded with its shortfall and does not stop the sizer
    found = wiring.record(REQUEST, "sky130", _corner_points(_record(built_design)))
    assert found["tail_pole_met"] is False and found["worst_corner"] == "ss_hot"
    assert found["shortfall"].startswith("under the 10 GHz target of the bandwidth budget at ss_hot: ")
    node = found["tail_pole"]["ss_hot"]
    assert node["wiring_f"] == pytest.approx(108.5e-15)
    assert node["pole_hz"] == pytest.approx(wiring.pole(node, 108.5e-15))
    assert node["pole_hz"] < 10e9


def test_record_of_a_tail_that_meets_the_target(built_design):
    # the devices alone keep the pole above 10 GHz at every corner
    request = copy.deepcopy(REQUEST)
    request["gilbert"]["wiring"].update(tail_nodes_ff=0, tail_coupling_ff=0)
    found = wiring.record(request, "sky130", _corner_points(_record(built_design)))
    assert found["tail_pole_met"] is True and found["shortfall"] is None
    assert min(node["pole_hz"] for node in found["tail_pole"].values()) >= 10e9


def test_record_with_garbled_coupling_fails(built_design):
    request = copy.deepcopy(REQUEST)
    request["gilbert"]["wiring"]["tail_coupling_ff"] = "87 fF"
    with pytest.raises(wiring.WiringError, match="tail_coupling_ff"):
        wiring.record(request, "sky130", _corner_points(_record(built_design)))


# ------------------------------------------------------------------------------
# The built design
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_built_record_holds_the_allowance_and_poles(built_design, name):
    record = _record(built_design, name)
    found = record["gilbert_wiring"]
    assert found["allowance_f"] == pytest.approx(wiring.allowance(REQUEST, name))
    assert sorted(found["tail_pole"]) == sorted(record["fold"])
    assert found["coupling_f"] == pytest.approx(wiring.coupling(REQUEST, name))
    target = wiring.pole_target(REQUEST, name)
    assert found["tail_pole_target_hz"] == target
    for node in found["tail_pole"].values():
        assert node["wiring_f"] == pytest.approx(found["allowance_f"][node["node"]] + found["coupling_f"][node["node"]])
    least = min(node["pole_hz"] for node in found["tail_pole"].values())
    assert found["tail_pole_met"] is (least >= target)
    assert (found["shortfall"] is None) is found["tail_pole_met"]
    assert found["worst_corner"] == min(found["tail_pole"], key=lambda corner: found["tail_pole"][corner]["pole_hz"])


def test_tail_pole_at_tt_by_hand(built_design):
    # the active RF pair's sources, the squaring drains and the control drain,
    # each read per um from the tt table at its own bias and times its width
    record = _record(built_design)
    table, solution = _points(record)
    points = solution["points"]
    assert gilbert.idle_side(points) == "B"
    values = record["params"]["gilbert"]

    def per_um(device, quantity, point):
        return table.at(device, quantity, point["l"], point["vgs"], point["vds"], point["vsb"])

    rf = dict(points["MRA1"], l=values["gc_rf_l"])
    squaring = dict(points["MSA1"], l=values["gc_sq_l"])
    control = dict(points["MC1"], l=values["gc_ctl_l"])
    rf_width = values["gc_rf_nf"] * values["gc_w"]
    squaring_width = values["gc_sq_nf"] * values["gc_w"]
    control_width = values["gc_ctl_nf"] * values["gc_w"]

    conductance = (2 * rf_width * sum(per_um("nfet", name, rf) for name in ("gm", "gmb", "gds"))
                   + 2 * squaring_width * per_um("nfet", "gds", squaring)
                   + control_width * per_um("pfet", "gds", control))
    capacitance = (2 * rf_width * (per_um("nfet", "cgs", rf) + per_um("nfet", "cdd", rf) - per_um("nfet", "cgd", rf))
                   + 2 * squaring_width * per_um("nfet", "cdd", squaring)
                   + control_width * per_um("pfet", "cdd", control))
    allowance = record["gilbert_wiring"]["allowance_f"]["TA"] + record["gilbert_wiring"]["coupling_f"]["TA"]
    by_hand = conductance / (2 * math.pi * (capacitance + allowance))

    recorded = record["gilbert_wiring"]["tail_pole"]["tt"]
    assert recorded["node"] == "TA"
    assert recorded["conductance_s"] == pytest.approx(conductance, rel=1e-6)
    assert recorded["devices_f"] == pytest.approx(capacitance, rel=1e-6)
    assert recorded["pole_hz"] == pytest.approx(by_hand, rel=1e-6)
    assert 10e9 < conductance / (2 * math.pi * capacitance) < 20e9
    assert 5e9 < by_hand < 10e9


def test_tail_pole_at_tt_against_ngspice(built_design, tmp_path):
    # AC current into TA of the built cell at maximum gain, with RF and
    # squaring gates and both outputs held by sources; the 3 dB point of the
    # node's impedance against the tables' pole without wiring
    record = _record(built_design)
    built = built_design("sky130")
    kit = kits.load("sky130")
    tt = next(corner for corner in kit_corners(kit) if corner["name"] == "tt")
    bench = record["bench"]
    node = record["gilbert_wiring"]["tail_pole"]["tt"]
    lines = []
    for line in (built["netlists"] / "gilbert.spice").read_text().splitlines():
        if line.lower().startswith(".subckt gilbert "):
            line = line.replace(".subckt gilbert ", ".subckt gilbert TA ", 1)
        lines.append(line)
    deck = (["* tail node of the gilbert cell"] + kit.header(tt) + lines
            + [f"VDD vdd 0 {bench['vdd']}", f"VRF rf 0 {bench['v_rf']}", f"VSQ sq 0 {bench['v_sq']}",
               f"VBP bp 0 {bench['v_bp']}", f"VCP cp 0 {bench['vcm'] + bench['full_scale'] / 2}",
               f"VCN cn 0 {bench['vcm'] - bench['full_scale'] / 2}", f"VOUT out 0 {bench['v_out_fs']}",
               "IA 0 ta dc 0 ac 1", "X1 ta rf rf sq sq cp cn bp out out vdd 0 gilbert",
               ".control", "ac dec 100 1e8 1e12", "let z = abs(v(ta))", "wrdata pole.txt z", ".endc", ".end"])
    spice.run("\n".join(deck) + "\n", tmp_path, kit, "pole")
    data = np.loadtxt(tmp_path / "pole.txt", ndmin=2)
    frequency, impedance = data[:, 0], data[:, 1]
    below = np.nonzero(impedance < impedance[0] / math.sqrt(2))[0]
    assert below.size, "no 3 dB point up to 1 THz"
    simulated = frequency[below[0]]
    tables = wiring.pole(node, 0.0)
    assert tables == pytest.approx(simulated, rel=0.10)
    assert 1 / impedance[0] == pytest.approx(node["conductance_s"], rel=0.05)


# ------------------------------------------------------------------------------
# Sizing report
# ------------------------------------------------------------------------------
def test_report_prints_the_tail_pole(built_design):
    lines = report.wiring_table(_record(built_design))
    assert lines[0].startswith("gilbert wiring allowance to VSS, fF: RFP 10.0")
    assert lines[1] == "gilbert tail nodes' allowance to the other nets, fF: TA 87.0, TB 87.0"
    assert any(line.split()[:2] == ["ss_hot", "TA"] for line in lines)
    assert lines[-1].startswith("tail-node pole under the 10 GHz target of the bandwidth budget at ss_hot: ")


def test_report_of_a_met_target(built_design):
    record = _record(built_design)
    found = record["gilbert_wiring"]
    found.update(tail_pole_target_hz=4e9, tail_pole_met=True, shortfall=None)
    least = found["tail_pole"][found["worst_corner"]]["pole_hz"]
    assert report.wiring_table(record)[-1] == (f"tail-node pole meets the 4 GHz target at every corner, least "
                                               f"{least / 1e9:.1f} GHz at {found['worst_corner']}")


@pytest.mark.parametrize("entry", [None, {}, {"allowance_f": {}, "tail_pole": {}}, "no coupling"])
def test_report_without_the_entry_fails(built_design, entry):
    record = _record(built_design)
    if entry is None:
        del record["gilbert_wiring"]
    elif entry == "no coupling":
        del record["gilbert_wiring"]["coupling_f"]
    else:
        record["gilbert_wiring"] = entry
    with pytest.raises(report.SizingError, match="gilbert_wiring"):
        report.wiring_table(record)


@pytest.mark.parametrize("met, shortfall", [("no", None), (False, None), (None, "under")])
def test_report_with_a_garbled_target_state_fails(built_design, met, shortfall):
    record = _record(built_design)
    record["gilbert_wiring"].update(tail_pole_met=met, shortfall=shortfall)
    with pytest.raises(report.SizingError, match="tail_pole_met"):
        report.wiring_table(record)
