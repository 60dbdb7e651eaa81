# ------------------------------------------------------------------------------
# test_sizing_core.py  balun, Gilbert cells and bias from the tables
# ------------------------------------------------------------------------------
import copy
import json
import math
import re

import pytest

from pegsize import design, lookup, report
from pegsize.device import DeviceError, Transistor
from pegsize.sizing import (SizingError, balun, check_even, check_headroom, check_matching, check_supply,
                            check_targets, gilbert, order_squaring, passive, vm_top)

REQUEST = design.read("designs/vecmul.toml")


@pytest.fixture(scope="module")
def tt():
    return lookup.load("sky130", "tt")


def _record(built_design, name):
    return json.loads(built_design(name)["sizing"].read_text())


def _row(record, corner, node):
    return next(row for row in record["headroom"][corner] if row["node"] == node)


# ------------------------------------------------------------------------------
# Requests that cannot be met
# ------------------------------------------------------------------------------
def test_balun_current_below_what_50_ohm_needs_fails(tt):
    request = copy.deepcopy(REQUEST)
    request["balun"]["branch_ma"] = 0.2
    with pytest.raises(SizingError, match="the balun needs gm/ID of 50.0 /V"):
        balun.first_cut(tt, request, 1.8)


def test_wide_control_pair_still_has_a_full_scale(tt):
    # so wide that the on device alone carries the tail with the common VSG below zero
    full = gilbert.full_scale(tt, {"ctl_l": 0.15, "ctl_nf": 400}, 0.05e-3, 1.8)
    assert 0 < full < 0.9


def test_control_pair_too_weak_for_its_tail_fails_clearly(tt):
    with pytest.raises(SizingError, match="control pair"):
        gilbert.full_scale(tt, {"ctl_l": 2.0, "ctl_nf": 1}, 5e-3, 1.8)


# request (branch 0.56 mA, 50 ohm): a value just inside and just past each target
@pytest.mark.parametrize("branch, rin, failures", [
    (0.56e-3 * 1.049, 50.0, 0), (0.56e-3 * 1.051, 50.0, 1),
    (0.56e-3 * 0.951, 50.0, 0), (0.56e-3 * 0.949, 50.0, 1),
    (0.56e-3, 50.0 * 1.099, 0), (0.56e-3, 50.0 * 1.101, 1),
    (0.56e-3, 50.0 * 0.901, 0), (0.56e-3, 50.0 * 0.899, 1),
])
def test_targets_just_inside_and_past(branch, rin, failures):
    assert len(check_targets(REQUEST, branch, rin)) == failures


def test_matching_budget_just_past_the_limit_in_either_order():
    def corners(tt, ss_cold):
        return {"tt": {"sigma": {"ratio_db": tt}}, "ss_cold": {"sigma": {"ratio_db": ss_cold}}}
    assert check_matching(corners(0.05, 0.0999), 0.10) is None
    assert check_matching(corners(0.0999, 0.05), 0.10) is None
    for order in (corners(0.05, 0.1001), dict(reversed(list(corners(0.05, 0.1001).items())))):
        assert "0.100 dB at ss_cold" in check_matching(order, 0.10)


def test_supply_just_past_the_limit_in_either_order():
    under = {"tt": {"ibias_high_a": 7.99e-3}, "ff_hot": {"ibias_high_a": 7.0e-3}}
    over = {"tt": {"ibias_high_a": 7.0e-3}, "ff_hot": {"ibias_high_a": 8.01e-3}}
    assert check_supply(under, 8e-3) is None
    assert check_supply(dict(reversed(list(under.items()))), 8e-3) is None
    assert check_supply(over, 8e-3) == "ff_hot"
    assert check_supply(dict(reversed(list(over.items()))), 8e-3) == "ff_hot"


def test_headroom_just_past_zero_is_refused():
    rows = {"tt": [{"node": "tail nodes", "level_v": 0.3, "condition": "c", "margin_v": 0.0}],
            "ss_hot": [{"node": "tail nodes", "level_v": 0.3, "condition": "c", "margin_v": -0.001}]}
    assert check_headroom({"tt": rows["tt"]}) == []
    assert len(check_headroom(rows)) == 1 and "ss_hot" in check_headroom(rows)[0]


def test_kit_value_without_the_kit_fails():
    assert passive.kit_value(3, "sky130") == 3
    assert passive.kit_value({"sky130": 8, "sg13g2": 12}, "sg13g2") == 12
    with pytest.raises(SizingError, match="nokit"):
        passive.kit_value({"sky130": 8}, "nokit")


def test_request_without_a_core_entry_fails(tmp_path):
    text = re.sub(r"(?m)^tail_ma .*\n", "", open("designs/vecmul.toml").read())
    path = tmp_path / "request.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="tail_ma"):
        design.read(path)


# ------------------------------------------------------------------------------
# Transistors in table fingers
# ------------------------------------------------------------------------------
def test_vgs_for_inverts_current(tt):
    device = Transistor(tt, "nfet", 0.15, 3)
    vgs = device.vgs_for(0.55e-3, 1.2, 0.3)
    assert device.current(vgs, 1.2, 0.3) == pytest.approx(0.55e-3, rel=1e-5)
    diode = device.vgs_for(0.2e-3, 0.0, diode=True)
    assert device.current(diode, diode) == pytest.approx(0.2e-3, rel=1e-5)


def test_three_fingers_carry_three_times_one(tt):
    one, three = Transistor(tt, "nfet", 0.15, 1), Transistor(tt, "nfet", 0.15, 3)
    assert three.current(0.9, 0.6) == pytest.approx(3 * one.current(0.9, 0.6), rel=1e-9)
    assert one.current(-0.1, 0.6) == 0.0


@pytest.mark.parametrize("fingers", [0, 2.5])
def test_bad_finger_count_fails(tt, fingers):
    with pytest.raises(DeviceError):
        Transistor(tt, "nfet", 0.15, fingers)


def test_current_past_the_table_fails(tt):
    with pytest.raises(DeviceError, match="cannot carry"):
        Transistor(tt, "nfet", 0.15, 1).vgs_for(1.0, 0.6)


# ------------------------------------------------------------------------------
# Picks of least and best
# ------------------------------------------------------------------------------
def test_headroom_keeps_the_least_margin_in_either_order():
    low = [{"node": "tail nodes", "level_v": 0.30, "condition": "c", "margin_v": 0.01}]
    high = [{"node": "tail nodes", "level_v": 0.40, "condition": "c", "margin_v": 0.09}]
    for order in ([low, high], [high, low]):
        kept = vm_top.least(order)
        assert kept == [{"node": "tail nodes", "level_v": 0.30, "condition": "c", "margin_v": 0.01}]


def test_worst_corner_in_either_order():
    rows = {"tt": [{"margin_v": 0.05}], "ss_hot": [{"margin_v": 0.01}]}
    assert report.worst_corner(rows) == "ss_hot"
    assert report.worst_corner(dict(reversed(list(rows.items())))) == "ss_hot"


def _points(ids):
    return {name: {"id": value, "gm": 10 * value} for name, value in ids.items()}


def test_idle_side_is_the_pair_of_less_current_in_either_order():
    low, high = 2e-6, 1.0e-3
    for side, (a, b) in (("A", (low, high)), ("B", (high, low))):
        points = _points({"MRA1": a, "MRA2": a, "MRB1": b, "MRB2": b})
        assert gilbert.idle_side(points) == side
        assert gilbert.idle_current(points) == pytest.approx(2 * low)


# IMD3 target of the request on SKY130
TARGET = -46.0


def _trials(*pairs):
    return [{"worst_dbc": worst, "gate_f": gate} for worst, gate in pairs]


def test_squaring_order_takes_the_least_load_that_meets_the_target():
    trials = _trials((-46.01, 20e-15), (-45.99, 10e-15), (-50.0, 15e-15), (-46.0, 25e-15))
    for order in (trials, trials[::-1]):
        kept = order_squaring(order, TARGET)
        assert [trial["gate_f"] for trial in kept] == [15e-15, 20e-15, 25e-15]


@pytest.mark.parametrize("worst, kept", [(-46.01, 1), (-46.0, 1), (-45.99, 0)])
def test_squaring_target_just_either_side(worst, kept):
    assert len(order_squaring(_trials((worst, 10e-15)), TARGET)) == kept


def test_squaring_order_of_unequal_loads_in_either_order():
    light, heavy = _trials((-47.0, 12e-15), (-60.0, 30e-15))
    for order in ([light, heavy], [heavy, light]):
        assert order_squaring(order, TARGET) == [light, heavy]


def test_squaring_trial_of_no_figure_is_never_taken():
    trials = _trials((float("nan"), 5e-15), (-50.0, 15e-15))
    assert [trial["gate_f"] for trial in order_squaring(trials, TARGET)] == [15e-15]


def test_squaring_trial_without_its_worst_corner_fails():
    with pytest.raises(KeyError):
        order_squaring([{"gate_f": 10e-15}], TARGET)


def test_squaring_order_of_no_trials_fails():
    with pytest.raises(SizingError, match="no squaring trial"):
        order_squaring([], TARGET)


# ------------------------------------------------------------------------------
# Even finger counts of matched devices
# ------------------------------------------------------------------------------
MATCHED = {("gilbert", "rf_nf"): "gilbert RF devices", ("gilbert", "sq_nf"): "gilbert squaring devices",
           ("gilbert", "ctl_nf"): "gilbert control pair", ("balun", "m2_nf"): "balun M2",
           ("balun", "m3_nf"): "balun M3"}


def _matched(*changes):
    counts = {"gilbert": {"rf_nf": 2, "sq_nf": 4, "ctl_nf": 20, "tail_nf": 235},
              "balun": {"m1_nf": 31, "m2_nf": 34, "m3_nf": 18}}
    for (block, name), count in changes:
        counts[block][name] = count
    return counts


def test_even_matched_counts_pass():
    # the PMOS tail and M1 belong to no matched group and may be odd
    check_even(_matched())


@pytest.mark.parametrize("device", list(MATCHED), ids=lambda device: device[1])
@pytest.mark.parametrize("count", [1, 3, 19, 0, -2, 2.5])
def test_odd_or_too_few_matched_fingers_are_refused(device, count):
    with pytest.raises(SizingError) as caught:
        check_even(_matched((device, count)))
    assert f"{MATCHED[device]} ({count})" in str(caught.value)
    others = [name for key, name in MATCHED.items() if key != device]
    assert not any(name in str(caught.value) for name in others)


def test_every_odd_matched_device_is_named():
    with pytest.raises(SizingError) as caught:
        check_even(_matched((("gilbert", "rf_nf"), 3), (("balun", "m3_nf"), 17)))
    assert "gilbert RF devices (3)" in str(caught.value) and "balun M3 (17)" in str(caught.value)


def test_matched_count_missing_fails():
    counts = _matched()
    del counts["balun"]["m2_nf"]
    with pytest.raises(KeyError):
        check_even(counts)


# Python rounds a half to the even integer, so 5 fingers give round(2.5) = 2 pairs
@pytest.mark.parametrize("value, fingers", [(2.9, 2), (3.1, 4), (0.2, 2), (5, 4), (6, 6), (7, 8), (0, 2)])
def test_even_fingers_nearest_even_count(value, fingers):
    assert passive.even_fingers(value) == fingers


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_even_fingers_of_no_number_fails(value):
    with pytest.raises((ValueError, OverflowError)):
        passive.even_fingers(value)


# ------------------------------------------------------------------------------
# The sized design in build/
# ------------------------------------------------------------------------------
def test_current_with_ibias_raised_at_ff_cold(built_design):
    # design review R3-3: IBIAS at 60 uA and ff_cold stay under 8 mA
    record = _record(built_design, "sky130")
    assert record["design"]["ibias"] * REQUEST["bias"]["ibias_high"] == pytest.approx(60e-6)
    assert record["supply"]["ff_cold"]["ibias_high_a"] < 8e-3
    assert max(value["ibias_high_a"] for value in record["supply"].values()) < record["supply_limit_a"]


def test_m1_gate_below_vdd_at_ss_cold(built_design):
    # design review R3-3: the gate of M1 at least 0.25 V below VDD at ss_cold
    record = _record(built_design, "sky130")
    row = _row(record, "ss_cold", "balun gate (M1)")
    assert record["vdd"] - row["level_v"] >= 0.25
    assert row["margin_v"] >= 0


def test_pmos_tail_headroom_at_ss_cold(built_design):
    # design review R2-5: the PMOS control tail keeps at least 0.25 V at ss_cold
    record = _record(built_design, "sky130")
    row = _row(record, "ss_cold", "PMOS pair sources")
    assert record["vdd"] - row["level_v"] >= 0.25
    assert row["margin_v"] >= 0


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_every_margin_holds_at_every_corner(name, built_design):
    record = _record(built_design, name)
    for corner, rows in record["headroom"].items():
        assert len(rows) == 9
        for row in rows:
            assert row["margin_v"] >= 0, (corner, row)


def test_filter_load_feeds_ppf3(built_design):
    record = _record(built_design, "sky130")
    request = record["ppf3"]["request"]
    assert request["load_predicted"]
    assert request["load_f"] == pytest.approx(record["filter_load"]["total_f"])
    assert record["params"]["ppf3"]["ppf_cload"] == pytest.approx(request["load_f"] + request["wiring_f"])


@pytest.mark.parametrize("length, inside", [(0.149, False), (0.15, True), (2.0, True), (2.01, False)])
def test_rf_length_inside_the_tables(tt, length, inside):
    request = copy.deepcopy(REQUEST)
    request["gilbert"]["rf_l_um"] = length
    if inside:
        assert gilbert.first_cut(tt, request, 1.8, 0.35)["rf_l"] == length
    else:
        with pytest.raises(SizingError, match="outside the tables"):
            gilbert.first_cut(tt, request, 1.8, 0.35)


def test_rf_pair_hand_check(built_design, tt):
    # hand check: an RF device at +FS carries half a tail near the request's
    # gm/ID (6 on SKY130), at the request's length, in whole fingers
    record = _record(built_design, "sky130")
    cell = record["design"]["gilbert"]
    target = passive.kit_value(REQUEST["gilbert"]["rf_gm_id"], "sky130")
    assert cell["rf_l"] == passive.kit_value(REQUEST["gilbert"]["rf_l_um"], "sky130")
    finger = Transistor(tt, "nfet", cell["rf_l"], 1)
    half = REQUEST["gilbert"]["tail_ma"] * 1e-3 / 2
    per_finger = half / cell["rf_nf"]
    vgs = finger.vgs_for(per_finger, 1.25, 0.33)
    point = finger.point(vgs, 1.25, 0.33)
    assert 0.875 * target < point["gm"] / point["id"] < 1.3125 * target


# ------------------------------------------------------------------------------
# Idle pair at full scale
# ------------------------------------------------------------------------------
def test_tail_count_is_the_least_ratio_sigma_of_its_neighbours_that_hold_the_cutoff(built_design):
    # a neighbour that lets the idle pair on scores infinite, and so never wins
    search = _record(built_design, "sky130")["design"]["tail_search"]
    assert search["idle_drawn_a"] <= search["bound_a"]
    assert math.isfinite(search["worst_db"])
    assert search["worst_db"] <= search["more_db"]
    if search["fewer_idle_drawn_a"] <= search["bound_a"]:
        assert search["worst_db"] <= search["fewer_db"]
    else:
        assert search["fewer_db"] == math.inf
    assert search["fingers"] > search["equal_fingers"]


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_pmos_tail_folds_more_than_a_squaring_tail(name, built_design):
    record = _record(built_design, name)
    for corner, value in record["fold"].items():
        assert value["tail_a"] > value["squaring_tail_a"], corner


def test_idle_pair_is_off_at_full_scale_at_tt_and_ss_cold(built_design):
    record = _record(built_design, "sky130")
    for corner in ("tt", "ss_cold"):
        value = record["fold"][corner]
        assert value["idle_a"] < 0.01 * value["squaring_tail_a"], corner


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_table_ratio_sigma_agrees_with_the_sensitivity_run(name, built_design):
    # second method at every corner: the tables' one-cell model, which counts the
    # squaring devices and PMOS tails only, against ngspice on the whole of vm_top
    record = _record(built_design, name)
    for corner, value in record["fold"].items():
        measured = record["matching"]["corners"][corner]["sigma"]["ratio_db"]
        assert value["ratio_sigma_db"] == pytest.approx(measured, rel=0.4), corner
