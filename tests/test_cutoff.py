# ------------------------------------------------------------------------------
# test_cutoff.py  idle RF pair held off against threshold draws
# ------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from pegsize import design, kits, lookup, report, sizing, spice
from pegsize.kits import corners as kit_corners
from pegsize.lookup import LookupTableError
from pegsize.sizing import SizingError, check_cutoff, check_even, cutoff_sigmas, gilbert, passive

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "sizing"
REQUEST = design.read(ROOT / "designs" / "vecmul.toml")
BOUND   = 2e-6
DEVICES = ("replica", "squaring", "rf", "tail", "control")

# distinct sigmas, so that a draw taken from the wrong device shows
SIGMA   = {"replica": 1e-3, "squaring": 2e-3, "rf": 3e-3, "tail": 4e-3, "control": 5e-3}
LEVELS  = {"v_rf": 1.25, "v_sq": 0.95, "vsg_tail": 1.17, "vdd": 1.8}
CONTROL = (0.72, 0.24)

# second simulation of the idle pair
IDLE_CORNER   = "ff_cold"
DRAWN_COUNTS  = (3, 4, 5, 6)
DRAWN_RANGE_A = (10e-6, 60e-6)


def _record(built_design, name="sky130"):
    return json.loads(built_design(name)["sizing"].read_text())


def _reversed(table):
    return dict(reversed(list(table.items())))


def _full_scale(record, corner):
    """Table, cell, levels, control and output level of the +FS point at `corner`."""
    chosen = record["design"]
    point = record["operating_points"][f"{corner}/max"]
    control = (chosen["vcm"] + chosen["full_scale"] / 2, chosen["vcm"] - chosen["full_scale"] / 2)
    return (lookup.load("sky130", corner), chosen["gilbert"], gilbert.levels_of(point["bias"], chosen["vdd"]),
            control, point["gilbert"]["v_out"])


# ------------------------------------------------------------------------------
# Cut-off check over the corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("current, held", [(1.999e-6, True), (2.0e-6, True), (2.001e-6, False)])
def test_cutoff_just_either_side_of_the_bound(current, held):
    idle = {"tt": 0.5e-6, "ff_cold": current}
    for order in (idle, _reversed(idle)):
        found = check_cutoff(order, BOUND)
        if held:
            assert found is None
        else:
            corner, text = found
            assert corner == "ff_cold"
            assert "ff_cold" in text and "2.00 uA" in text


def test_cutoff_names_the_worst_corner_in_either_order():
    idle = {"tt": 2.5e-6, "ff_cold": 7.5e-6, "ss_cold": 3.0e-6}
    for order in (idle, _reversed(idle)):
        corner, text = check_cutoff(order, BOUND)
        assert corner == "ff_cold"
        assert "7.50 uA at ff_cold" in text


@pytest.mark.parametrize("order", [
    "nan_first",
    "nan_last",
])
def test_cutoff_refuses_a_figure_that_is_not_a_number(order):
    idle = {"ff_hot": float("nan"), "tt": 0.5e-6}
    if order == "nan_last":
        idle = _reversed(idle)
    with pytest.raises(SizingError, match="ff_hot"):
        check_cutoff(idle, BOUND)


def test_cutoff_refuses_a_string_figure():
    with pytest.raises(SizingError, match="ff_cold"):
        check_cutoff({"tt": 0.5e-6, "ff_cold": "1.0e-6"}, BOUND)


def test_cutoff_without_corners_fails():
    with pytest.raises(SizingError, match="no corner"):
        check_cutoff({}, BOUND)


# ------------------------------------------------------------------------------
# Draws against the cut-off
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("idle, active", [("A", "B"), ("B", "A")])
def test_draws_move_every_level_against_the_cutoff(idle, active):
    count = 3
    original = dict(LEVELS)
    moved, (vcp, vcn) = gilbert.drawn_against(LEVELS, CONTROL, idle, SIGMA, count)

    # replica lifts both gate levels alike
    assert moved["v_sq"] - LEVELS["v_sq"] == pytest.approx(count * SIGMA["replica"])
    assert moved["v_rf"] - LEVELS["v_rf"] == pytest.approx(count * SIGMA["replica"])

    # PMOS tail weakened
    assert moved["vsg_tail"] - LEVELS["vsg_tail"] == pytest.approx(-count * SIGMA["tail"])
    assert moved["vdd"] == LEVELS["vdd"]

    # idle side only
    assert moved["v_sq_offset"] == pytest.approx({idle: count * SIGMA["squaring"]})
    assert moved["v_rf_offset"] == pytest.approx({idle: count * SIGMA["rf"]})
    assert gilbert._squaring_gate(moved, idle) == pytest.approx(moved["v_sq"] + count * SIGMA["squaring"])
    assert gilbert._rf_gate(moved, idle) == pytest.approx(moved["v_rf"] + count * SIGMA["rf"])
    assert gilbert._squaring_gate(moved, active) == moved["v_sq"]
    assert gilbert._rf_gate(moved, active) == moved["v_rf"]

    # The gate of the control device that feeds the idle tail goes up, so
    # that it folds less current there, and the other gate goes down.
    shift = count * SIGMA["control"]
    feeding = {"A": (vcp - CONTROL[0], vcn - CONTROL[1]), "B": (vcn - CONTROL[1], vcp - CONTROL[0])}[idle]
    assert feeding == pytest.approx((shift, -shift))
    assert LEVELS == original


def test_no_draw_leaves_the_levels():
    moved, control = gilbert.drawn_against(LEVELS, CONTROL, "B", SIGMA, 0)
    assert {key: moved[key] for key in LEVELS} == pytest.approx(LEVELS)
    assert control == pytest.approx(CONTROL)


def test_draw_without_a_device_sigma_fails():
    partial = {key: value for key, value in SIGMA.items() if key != "rf"}
    with pytest.raises(KeyError):
        gilbert.drawn_against(LEVELS, CONTROL, "A", partial, 3)


def test_draw_against_an_unknown_side_fails():
    with pytest.raises((SizingError, ValueError, KeyError)):
        gilbert.drawn_against(LEVELS, CONTROL, "b", SIGMA, 3)


# ------------------------------------------------------------------------------
# Tables of a missing or garbled corner
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_sizing_without_a_corner_table_fails_at_once(damage, tmp_path):
    kit = kits.load("sky130")
    folder = tmp_path / "tables" / "sky130"
    shutil.copytree(ROOT / "build" / "tables" / "sky130", folder)
    (folder / "ff_hot.npz").unlink()
    if damage == "garbled":
        (folder / "ff_hot.npz").write_bytes(b"no table here")
    with pytest.raises(LookupTableError, match=r"ff_hot\.npz"):
        sizing.size(kit, REQUEST, build=tmp_path, project=ROOT)

    # nothing was sized, run or written
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tables"]


# ------------------------------------------------------------------------------
# Fold record of the sizing file
# ------------------------------------------------------------------------------
def test_good_fold_record_passes():
    record = json.loads((CASES / "good_fold.json").read_text())
    fold = report.cutoff_rows(record)
    assert list(fold) == ["tt", "ff_cold"]


def test_garbled_fold_record_names_its_corner_and_figure():
    record = json.loads((CASES / "garbled_fold.json").read_text())
    with pytest.raises(SizingError, match=r"fold entry of ff_cold: idle_drawn_a is '1\.2e-6'"):
        report.cutoff_rows(record)


def test_record_without_fold_fails():
    record = json.loads((CASES / "no_fold.json").read_text())
    with pytest.raises(SizingError, match="no fold entry"):
        report.cutoff_rows(record)


@pytest.mark.parametrize("name", report.CUTOFF_FIGURES)
@pytest.mark.parametrize("value", ["missing", None, float("nan"), float("inf"), True, "1"])
def test_every_cutoff_figure_must_be_a_finite_number(name, value):
    record = json.loads((CASES / "good_fold.json").read_text())
    if value == "missing":
        del record["fold"]["ff_cold"][name]
    else:
        record["fold"]["ff_cold"][name] = value
    with pytest.raises(SizingError, match=f"fold entry of ff_cold: {name} is"):
        report.cutoff_rows(record)


@pytest.mark.parametrize("record", [[], {"fold": {}}, {"fold": []}, {"fold": {"tt": 1.0}}])
def test_fold_of_the_wrong_shape_fails(record):
    with pytest.raises(SizingError):
        report.cutoff_rows(record)


# ------------------------------------------------------------------------------
# The sized design in build/
# ------------------------------------------------------------------------------
def test_idle_pair_held_under_the_bound_at_every_corner(built_design):
    record = _record(built_design)
    bound = REQUEST["matching"]["idle_bound_ua"] * 1e-6
    assert set(record["fold"]) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    for corner, value in record["fold"].items():
        assert value["idle_bound_a"] == pytest.approx(bound), corner
        assert value["cutoff_sigmas"] == passive.kit_value(REQUEST["matching"]["cutoff_sigmas"], "sky130"), corner
        assert value["idle_drawn_a"] <= value["idle_bound_a"], corner
        assert value["idle_a"] <= value["idle_drawn_a"], corner
    assert check_cutoff({corner: value["idle_drawn_a"] for corner, value in record["fold"].items()}, bound) is None


def test_tail_search_holds_the_bound(built_design):
    # the least-ratio rule among the neighbours is checked in test_sizing_core
    record = _record(built_design)
    search = record["design"]["tail_search"]
    assert record["design"]["gilbert"]["tail_nf"] == search["fingers"]
    assert search["bound_a"] == pytest.approx(REQUEST["matching"]["idle_bound_ua"] * 1e-6)
    assert search["idle_drawn_a"] <= search["bound_a"]
    assert search["fewer_idle_drawn_a"] > search["bound_a"] or search["fewer_db"] >= search["worst_db"], search


def test_every_matched_count_is_even(built_design):
    chosen = _record(built_design)["design"]
    counts = [chosen["gilbert"][name] for name in ("rf_nf", "sq_nf", "ctl_nf")]
    counts += [chosen["balun"][name] for name in ("m2_nf", "m3_nf")]
    assert all(count >= 2 and count % 2 == 0 for count in counts), counts
    check_even(chosen)


@pytest.mark.parametrize("device", DEVICES)
def test_each_draw_alone_turns_the_idle_pair_on(device, built_design):
    # on the tables at the worst corner, each device's draw raises the idle current
    record = _record(built_design)
    table, cell, levels, control, v_out = _full_scale(record, IDLE_CORNER)
    nominal = gilbert.full_scale_point(table, cell, levels, control, v_out)
    sigma = dict.fromkeys(DEVICES, 0.0)
    sigma[device] = 5e-3
    moved, shifted = gilbert.drawn_against(levels, control, nominal["idle_side"], sigma, 3)
    drawn = gilbert.full_scale_point(table, cell, moved, shifted, v_out)
    assert drawn["idle_side"] == nominal["idle_side"]
    assert drawn["idle_a"] > 1.2 * nominal["idle_a"], (nominal["idle_a"], drawn["idle_a"])


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_replica_stack_copies_the_devices_that_copy_it(name, built_design):
    # each replica at the finger width and length of the devices that copy it,
    # each finger within 10% of a squaring finger's current at tt, since the
    # squaring devices sit at the higher VDS of the tail node
    record = json.loads(built_design(name)["sizing"].read_text())
    params, devices = record["params"], record["proof"]["vm_top"]["devices"]
    cell, network, front = params["gilbert"], params["bias"], params["balun"]
    assert network["bs_w"] == cell["gc_w"] == front["bl_w"]
    assert network["bs_sq_l"] == cell["gc_sq_l"] and network["bs_rf_l"] == cell["gc_rf_l"]
    assert network["bs_sq_nf"] == network["bs_rf_nf"] == record["design"]["bias"]["replica_nf"]
    replica = devices["XCORE.XBIAS.MBS"]["id"] / network["bs_sq_nf"]
    squaring = devices["XCORE.XGI.MSA1"]["id"] / cell["gc_sq_nf"]
    assert replica == pytest.approx(squaring, rel=0.10), (replica, squaring)


# ------------------------------------------------------------------------------
# Idle pair in ngspice against the tables
# ------------------------------------------------------------------------------
def _drawn_cell(text, idle, levels):
    """The cell's netlist with the idle side's RF and squaring gates on their own
    nets behind offset sources, and an ammeter in each idle RF drain."""
    rf_offset = levels.get("v_rf_offset", {}).get(idle, 0.0)
    sq_offset = levels.get("v_sq_offset", {}).get(idle, 0.0)
    lines, edited = [], 0
    for line in text.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in (f"XMR{idle}1", f"XMR{idle}2"):
            lines.append(f"V{name} {words[1]} {name}_D 0")
            words[1] = f"{name}_D"
        if name in (f"XMR{idle}1", f"XMR{idle}2", f"XMS{idle}1", f"XMS{idle}2"):
            words[2] = f"{words[2]}_{idle}"
            line = " ".join(words)
            edited += 1
        if line.strip().lower().startswith(".ends"):
            lines += [f"VOFFSET_RFP RFP_{idle} RFP {rf_offset:.9g}", f"VOFFSET_RFN RFN_{idle} RFN {rf_offset:.9g}",
                      f"VOFFSET_SQP SQP_{idle} SQP {sq_offset:.9g}", f"VOFFSET_SQN SQN_{idle} SQN {sq_offset:.9g}"]
        lines.append(line)
    assert edited == 4, "the gilbert netlist no longer holds MR and MS devices of each side"
    return "\n".join(lines) + "\n"


def _idle_in_ngspice(kit, corner, netlist_text, idle, levels, control, v_out, folder):
    """Current of both idle RF devices and the idle tail node from an op run."""
    cell_path = folder.parent / f"{folder.name}.spice"
    cell_path.write_text(_drawn_cell(netlist_text, idle, levels))
    vcp, vcn = control
    side = idle.lower()
    lines = [f"* idle pair of gilbert at {corner['name']}"] + kit.header(corner) + [
        f".include {cell_path}",
        f"VDD vdd 0 {levels['vdd']:.9g}",
        f"VRFP rfp 0 {levels['v_rf']:.9g}", f"VRFN rfn 0 {levels['v_rf']:.9g}",
        f"VSQP sqp 0 {levels['v_sq']:.9g}", f"VSQN sqn 0 {levels['v_sq']:.9g}",
        f"VBP vbp 0 {levels['vdd'] - levels['vsg_tail']:.9g}",
        f"VCP vcp 0 {vcp:.9g}", f"VCN vcn 0 {vcn:.9g}",
        f"VOP outp 0 {v_out:.9g}", f"VON outn 0 {v_out:.9g}",
        "XDUT rfp rfn sqp sqn vcp vcn vbp outp outn vdd 0 gilbert",
        ".control", "op",
        f"let idle_a = i(v.xdut.vxmr{side}1) + i(v.xdut.vxmr{side}2)", "print idle_a",
        f"let node_v = v(xdut.t{side})", "print node_v",
        ".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", folder, kit, "idle")
    return found["idle_a"], found["node_v"]


def test_idle_pair_current_agrees_with_ngspice(built_design, tmp_path):
    built = built_design("sky130")
    record = _record(built_design)
    kit = kits.load("sky130")
    corner = next(corner for corner in kit_corners(kit, ROOT) if corner["name"] == IDLE_CORNER)
    table, cell, levels, control, v_out = _full_scale(record, IDLE_CORNER)
    netlist_text = (built["netlists"] / "gilbert.spice").read_text()
    bound = record["fold"][IDLE_CORNER]["idle_bound_a"]

    # the point rebuilt from the record is the design's own
    nominal = gilbert.full_scale_point(table, cell, levels, control, v_out)
    point = record["operating_points"][f"{IDLE_CORNER}/max"]["gilbert"]
    idle = nominal["idle_side"]
    assert nominal["idle_node_v"] == pytest.approx(point["ta" if idle == "A" else "tb"], abs=1e-4)
    assert nominal["idle_a"] == pytest.approx(record["fold"][IDLE_CORNER]["idle_a"], rel=1e-6, abs=1e-15)

    # a draw that turns the idle pair well on, by the tables
    sigma = cutoff_sigmas(record["design"], sizing._threshold_sigma(kit))
    for count in DRAWN_COUNTS:
        moved, shifted = gilbert.drawn_against(levels, control, idle, sigma, count)
        drawn = gilbert.full_scale_point(table, cell, moved, shifted, v_out)
        if DRAWN_RANGE_A[0] <= drawn["idle_a"] <= DRAWN_RANGE_A[1]:
            break
    else:
        pytest.fail(f"no count of {DRAWN_COUNTS} sigma puts the idle pair between 10 and 60 uA by the tables")

    quiet_a, quiet_v = _idle_in_ngspice(kit, corner, netlist_text, idle, levels, control, v_out,
                                        tmp_path / "nominal")
    spice_a, spice_v = _idle_in_ngspice(kit, corner, netlist_text, idle, moved, shifted, v_out,
                                        tmp_path / "drawn")
    figures = (f"idle pair {idle} at {IDLE_CORNER}: nominal {nominal['idle_a']:.3g} A by the tables, "
               f"{quiet_a:.3g} A by ngspice; {count:g} sigma drawn {drawn['idle_a'] * 1e6:.2f} uA by the tables, "
               f"{spice_a * 1e6:.2f} uA by ngspice; idle tail {drawn['idle_node_v']:.3f} V and {spice_v:.3f} V")
    assert spice_a == pytest.approx(drawn["idle_a"], rel=0.2), figures
    assert spice_v == pytest.approx(drawn["idle_node_v"], abs=0.02), figures
    assert quiet_v == pytest.approx(nominal["idle_node_v"], abs=0.02), figures
    assert max(nominal["idle_a"], quiet_a) < 0.01 * bound, figures

