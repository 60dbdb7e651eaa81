# ------------------------------------------------------------------------------
# test_sizer_time.py  kept points, forked trials and stage times of the sizer
# ------------------------------------------------------------------------------
import math
import time

import numpy as np
import pytest

from pegsize import design, kits, lookup, report
from pegsize.sizing import (SizingError, Stopwatch, _design_balun, _squaring_options, _trials, gilbert,
                            request_fits, TAIL_GUESS)

from test_lookup import synthetic

REQUEST = design.read("designs/vecmul.toml")


# ------------------------------------------------------------------------------
# Interpolation and kept points
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_fast_point_equals_the_reference_to_the_bit(kit):
    table = lookup.load(kit, "tt")
    grids = table.grids
    generator = np.random.default_rng(11)
    points = []
    for _ in range(400):
        points.append((generator.choice(["nfet", "pfet"]), generator.choice(lookup.QUANTITIES),
                       float(generator.choice(grids["l"][:8])) * generator.choice([1.0, 1.07]),
                       generator.uniform(grids["vgs"][0], grids["vgs"][-1]),
                       generator.uniform(grids["vds"][0], grids["vds"][-1]),
                       generator.choice([0.0, grids["vsb"][1], generator.uniform(0, grids["vsb"][-1])])))
    # grid points themselves, where each weight is 0 or 1
    points += [("nfet", "id", grids["l"][2], grids["vgs"][10], grids["vds"][5], grids["vsb"][1]),
               ("pfet", "gm", grids["l"][-1], grids["vgs"][-1], grids["vds"][-1], grids["vsb"][-1])]
    for point in points:
        assert table.at(*point) == table.at_reference(*point), point


def test_kept_point_follows_a_changed_input(tmp_path):
    table = synthetic(tmp_path / "t.npz")
    first = table.at("nfet", "id", 0.15, 0.4125, 0.6)
    assert table.at("nfet", "id", 0.15, 0.4125, 0.6) == first
    assert table.at("nfet", "id", 0.15, 0.4250, 0.6) == table.at_reference("nfet", "id", 0.15, 0.4250, 0.6)
    assert table.at("nfet", "id", 0.15, 0.4250, 0.6) != first
    assert table.at("pfet", "id", 0.15, 0.4125, 0.6) == table.at_reference("pfet", "id", 0.15, 0.4125, 0.6)
    assert table.at("nfet", "gm", 0.15, 0.4125, 0.6) != first


def test_kept_points_belong_to_their_own_table(tmp_path):
    low = synthetic(tmp_path / "low.npz")
    high = synthetic(tmp_path / "high.npz", cgg=np.full((2, 2, 2, 73), 2e-15))
    assert low.at("nfet", "cgg", 0.2, 0.5, 0.8) == pytest.approx(1e-15)
    assert high.at("nfet", "cgg", 0.2, 0.5, 0.8) == pytest.approx(2e-15)


def test_table_values_cannot_change_under_the_kept_points(tmp_path):
    table = synthetic(tmp_path / "t.npz")
    table.at("nfet", "id", 0.15, 0.4125, 0.6)
    with pytest.raises(ValueError):
        table.data["nfet", "id"][0, 0, 0, 0] = 1.0


def test_full_store_of_points_starts_afresh(tmp_path, monkeypatch):
    monkeypatch.setattr(lookup, "KEPT_POINTS", 3)
    table = synthetic(tmp_path / "t.npz")
    voltages = [0.30, 0.35, 0.40, 0.45, 0.50]
    values = [table.at("nfet", "id", 0.15, vgs, 0.6) for vgs in voltages]
    assert len(table._kept) <= 3
    assert values == [table.at_reference("nfet", "id", 0.15, vgs, 0.6) for vgs in voltages]
    assert [table.at("nfet", "id", 0.15, vgs, 0.6) for vgs in voltages] == values


def test_point_outside_the_table_still_fails(tmp_path):
    table = synthetic(tmp_path / "t.npz")
    with pytest.raises(lookup.LookupTableError, match="vds"):
        table.at("nfet", "id", 0.15, 0.4, 2.0)
    with pytest.raises(lookup.LookupTableError, match="unknown quantity"):
        table.at("nfet", "noise", 0.15, 0.4, 0.6)


# ------------------------------------------------------------------------------
# Squaring trials in forked workers
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def context(tmp_path_factory):
    kit = kits.load("sky130")
    tables = {corner["name"]: lookup.load("sky130", corner["name"]) for corner in kits.corners(kit)}
    vdd = REQUEST["supply"]["sky130"]
    fits = request_fits(kit, REQUEST, tmp_path_factory.mktemp("fits"))
    front = _design_balun(kit, tables["tt"], fits, REQUEST, vdd)
    options = _squaring_options(tables["tt"], gilbert.first_cut(tables["tt"], REQUEST, vdd, TAIL_GUESS))
    return (kit, tables, fits, REQUEST, vdd, front), options


def test_forked_trials_equal_the_trial_run_alone(context):
    found, options = context
    alone = _trials(found, options[:1], jobs=1)
    forked = _trials(found, options[:3], jobs=2)
    assert [(trial["sq_nf"], trial["sq_l"]) for trial in forked] == options[:3]
    assert forked[0] == alone[0]
    assert "levels" in alone[0] and "error" not in alone[0]


def test_failed_worker_fails_the_sizer_with_its_trial_named(context, monkeypatch):
    import pegsize.sizing as sizing

    found, options = context
    broken = options[1]
    real = sizing._trial

    def trial(given, option):
        if option == broken:
            raise RuntimeError("worker lost its tables")
        return real(given, option)

    monkeypatch.setattr(sizing, "_trial", trial)
    with pytest.raises(SizingError, match=rf"squaring trial {broken[0]} x L {broken[1]:g} um: its worker failed "
                                          r"\(RuntimeError: worker lost its tables\)"):
        _trials(found, options[:3], jobs=2)


# ------------------------------------------------------------------------------
# Stage times
# ------------------------------------------------------------------------------
def test_inner_stage_is_counted_once():
    watch = Stopwatch()
    with watch.stage("outer"):
        time.sleep(0.05)
        with watch.stage("inner"):
            time.sleep(0.10)
    assert watch.seconds["inner"] == pytest.approx(0.10, abs=0.03)
    assert watch.seconds["outer"] == pytest.approx(0.05, abs=0.03)


def test_repeated_stage_adds_up():
    watch = Stopwatch()
    for _ in range(2):
        with watch.stage("trial"):
            time.sleep(0.03)
    assert watch.seconds["trial"] == pytest.approx(0.06, abs=0.03)


def test_stage_of_a_failed_step_is_still_timed():
    watch = Stopwatch()
    with pytest.raises(SizingError):
        with watch.stage("trial"):
            raise SizingError("no cell")
    assert "trial" in watch.seconds and watch._inner == []


def test_record_without_stage_times_fails():
    with pytest.raises(SizingError, match="no stage times"):
        report.stage_table({"kit": "sky130"})
    with pytest.raises(SizingError, match="no stage times"):
        report.stage_table({"kit": "sky130", "stages": {"tables read": 1.0}})


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_sizing_record_holds_every_stage(name, built_design):
    import json

    record = json.loads(built_design(name)["sizing"].read_text())
    stages = record["stages"]
    for stage in ("tables read", "squaring trials", "tail search", "matching run", "proof of vm_top"):
        assert stage in stages
    assert all(math.isfinite(value) and value >= 0 for value in stages.values())
    assert sum(value for key, value in stages.items() if key != "whole sizer") <= stages["whole sizer"] + 1e-6
    lines = report.stage_table(record)
    assert lines[-1].split()[:2] == ["whole", "sizer"]


def test_tail_search_in_workers_equals_the_search_alone(context):
    from pegsize.sizing import _design_core

    (kit, tables, fits, request, vdd, front), options = context
    tt = {"tt": tables["tt"]}
    alone, _ = _design_core(kit, tt, fits, request, vdd, options[1], front, jobs=1)
    forked, _ = _design_core(kit, tt, fits, request, vdd, options[1], front, jobs=3)
    assert forked["tail_search"] == alone["tail_search"]
    assert forked["gilbert"] == alone["gilbert"]


# ------------------------------------------------------------------------------
# Batched IMD3 sweep of the trials
# ------------------------------------------------------------------------------
def _sweep_rows(path, slope, cubic):
    voltage = np.arange(-0.1, 0.1001, 0.005)
    np.savetxt(path, np.column_stack([voltage, slope * voltage + cubic * voltage ** 3]))


def test_garbled_sweep_names_its_trial(tmp_path, monkeypatch):
    from pegsize.sizing import vm_core

    names = ["squaring trial 2 x L 0.15 um", "squaring trial 2 x L 0.18 um"]

    def run(deck, folder, kit, name):
        folder.mkdir(parents=True, exist_ok=True)
        _sweep_rows(folder / "sweep0.txt", 1e-3, -2e-3)
        (folder / "sweep1.txt").write_text("0.1 2e-4\n0.2 garbled\n")
        return {}

    monkeypatch.setattr(vm_core, "sweep_deck", lambda *arguments: "")
    monkeypatch.setattr(vm_core.spice, "run", run)
    with pytest.raises(SizingError, match=r"squaring trial 2 x L 0.18 um at tt: .*garbled"):
        vm_core.static_imd3(kits.load("sky130"), {"name": "tt"}, [({}, {}), ({}, {})], 0.2, tmp_path, names)


def test_failed_sweep_run_names_every_trial_of_it(tmp_path, monkeypatch):
    from pegsize import spice
    from pegsize.sizing import vm_core

    names = ["squaring trial 2 x L 0.15 um", "squaring trial 4 x L 0.15 um"]

    def run(deck, folder, kit, name):
        raise spice.SpiceError(f"ngspice in {folder} exited 1; see sweep.log")

    monkeypatch.setattr(vm_core, "sweep_deck", lambda *arguments: "")
    monkeypatch.setattr(vm_core.spice, "run", run)
    with pytest.raises(SizingError, match=r"the sweep of squaring trial 2 x L 0.15 um, squaring trial 4 x L "
                                          r"0.15 um at ff_cold: ngspice .* exited 1"):
        vm_core.static_imd3(kits.load("sky130"), {"name": "ff_cold"}, [({}, {}), ({}, {})], 0.2, tmp_path, names)


def test_missing_sweep_file_names_its_trial(tmp_path, monkeypatch):
    from pegsize.sizing import vm_core

    def run(deck, folder, kit, name):
        folder.mkdir(parents=True, exist_ok=True)
        _sweep_rows(folder / "sweep1.txt", 1e-3, -2e-3)
        return {}

    monkeypatch.setattr(vm_core, "sweep_deck", lambda *arguments: "")
    monkeypatch.setattr(vm_core.spice, "run", run)
    with pytest.raises(SizingError, match=r"^trial A at tt: no sweep data"):
        vm_core.static_imd3(kits.load("sky130"), {"name": "tt"}, [({}, {}), ({}, {})], 0.2, tmp_path,
                            ["trial A", "trial B"])


# ------------------------------------------------------------------------------
# Filter model
# ------------------------------------------------------------------------------
def _stamped_by_hand(tied, r, c, r_parasitic, c_node, c_fringe, c_load):
    """The conductance and capacitance matrices of ppf3 stamped element by
    element, in the order of the nodal model as first written."""
    from pegsize import ppf

    size = 2 + ppf.STAGES * ppf.BRANCHES
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))

    def stamp(matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x >= 0 and y >= 0:
                matrix[x, y] += sign * value

    node = lambda stage, branch: ppf._node(stage, branch, tied)
    for stage in range(1, 4):
        for branch in range(4):
            here, before = node(stage, branch), node(stage - 1, branch)
            stamp(conductance, before, here, 1 / r[stage - 1, branch])
            half = 0.5 * r_parasitic[stage - 1, branch]
            stamp(capacitance, before, -1, half)
            stamp(capacitance, here, -1, half)
            stamp(capacitance, here, node(stage - 1, branch - 1), c[stage - 1, branch] + c_fringe[stage - 1])
    for input_node in (0, 1):
        stamp(capacitance, input_node, -1, c_node[0])
    for stage in range(1, 4):
        for branch in range(4):
            stamp(capacitance, node(stage, branch), -1, c_node[stage])
    for branch in range(4):
        stamp(capacitance, node(3, branch), -1, c_load)
    return conductance, capacitance


@pytest.mark.parametrize("tied", [True, False])
def test_filter_matrices_equal_the_element_stamps_to_the_bit(tied):
    from pegsize import ppf

    generator = np.random.default_rng(5)
    for _ in range(20):
        r = generator.uniform(100, 2000, (3, 4))
        c = generator.uniform(50e-15, 500e-15, (3, 4))
        parasitic = generator.uniform(0, 20e-15, (3, 4))
        c_node = tuple(generator.uniform(0, 10e-15, 4))
        fringe = generator.uniform(0, 2e-15, 3)
        found = ppf._matrices(tied, r, c, parasitic, c_node, fringe, 80e-15)
        wanted = _stamped_by_hand(tied, r, c, parasitic, c_node, fringe, 80e-15)
        for matrix, expected in zip(found, wanted):
            assert np.array_equal(matrix, expected)


# ------------------------------------------------------------------------------
# Benchmark of the old and new paths
# ------------------------------------------------------------------------------
def _responses(offsets):
    settings = [(1, 0), (-1, 0), (0, 1), (0, -1), (0, 0)]
    found = {0: {setting: 1.0 + 0j for setting in settings + [(1, 1)]}}
    for index, offset in offsets.items():
        found[index] = {setting: 1.0 + offset for setting in settings}
    return found


@pytest.mark.parametrize("offsets", [{3: 2e-6, 7: 5e-6}, {3: 5e-6, 7: 2e-6}])
def test_largest_path_difference_in_either_order(offsets):
    from pegsize.sizing import timing

    old = _responses({3: 0.0, 7: 0.0})
    old[3][(1, 1)] = 9.0
    assert timing.largest_difference(old, _responses(offsets)) == pytest.approx(5e-6)
    assert timing.largest_difference(old, _responses({3: 0.0, 7: 0.0})) == 0.0


def test_path_without_a_device_fails():
    from pegsize.sizing import timing

    with pytest.raises(SizingError, match="different devices or settings: 7"):
        timing.largest_difference(_responses({3: 0.0, 7: 0.0}), _responses({3: 0.0}))
    with pytest.raises(SizingError, match="different devices or settings: 9 at"):
        timing.largest_difference(_responses({3: 0.0}), _responses({3: 0.0, 9: 0.0}))


def test_bench_report_gives_the_ratio_of_the_paths():
    from pegsize.sizing import timing

    rows = {"squaring trials": {"count": 3, "old_s": 21.3, "new_s": 3.1, "equal": True},
            "matching run": {"count": 100, "old_s": 47.1, "new_s": 2.6, "largest": 0.0}}
    lines = timing.report(kits.load("sky130"), rows, 8)
    assert lines[2].split()[-3:] == ["21.3", "3.1", "6.87"]
    assert lines[3].split()[-3:] == ["47.1", "2.6", "18.12"]
    rows["squaring trials"]["equal"] = False
    assert "trials equal on both paths: NO" in timing.report(kits.load("sky130"), rows, 8)[-1]


def test_each_path_asks_the_kit_for_its_sigmas_afresh():
    import functools
    from types import SimpleNamespace

    from pegsize.sizing import timing

    calls = []

    @functools.lru_cache(maxsize=None)
    def sigma(device, width, length, fingers=1):
        calls.append((device, fingers))
        return 1e-3

    kit = SimpleNamespace(NAME="nokit", mismatch_sigma=sigma)
    sigma("nfet", 5.0, 0.18, 2)
    sigma("nfet", 5.0, 0.18, 2)
    timing.forget_sigmas(kit)
    sigma("nfet", 5.0, 0.18, 2)
    assert calls == [("nfet", 2), ("nfet", 2)]
    timing.forget_sigmas(SimpleNamespace(NAME="nokit", mismatch_sigma=lambda *arguments: 1e-3))


def _count_or_fail(context, count):
    if count == context:
        raise ZeroDivisionError("no folded current")
    return 2 * count


def test_failed_tail_search_worker_names_its_count():
    from pegsize.sizing import _forked_map

    name = lambda count: f"PMOS tail of {count} fingers"
    assert _forked_map(_count_or_fail, 0, [3, 4, 5], 2, name) == [6, 8, 10]
    assert _forked_map(_count_or_fail, 0, [3, 4, 5], 1, name) == [6, 8, 10]
    with pytest.raises(SizingError, match=r"PMOS tail of 4 fingers: its worker failed \(ZeroDivisionError"):
        _forked_map(_count_or_fail, 4, [3, 4, 5], 2, name)
