# ------------------------------------------------------------------------------
# test_layout_ppf3.py  placement and wiring rules of the ppf3 layout
# ------------------------------------------------------------------------------
import functools
import shutil
import tempfile
from pathlib import Path

import pytest

from pegsize import netlist, params, xschem
from pegsize.layout import devices as netlist_devices
from pegsize.layout import magic, main, ppf3

VALUES = {"ppf_r1_w": 2.85, "ppf_r1_l": 1.2, "ppf_r1_n": 2,
          "ppf_r2_w": 1.41, "ppf_r2_l": 3.3, "ppf_r2_n": 1,
          "ppf_r3_w": 5.73, "ppf_r3_l": 6.0, "ppf_r3_n": 1,
          "ppf_c1_w": 10.5, "ppf_c1_l": 9.0, "ppf_c2_w": 12.0, "ppf_c2_l": 11.0,
          "ppf_c3_w": 14.5, "ppf_c3_l": 12.0}


@functools.cache
def _drawn(items):
    """The ppf3 drawing netlisted for sizes given as sorted (name, value) pairs."""
    with tempfile.TemporaryDirectory() as folder:
        xschem.subcircuit("sky130", "ppf3", dict(items), folder)
        return tuple(netlist_devices(Path(folder) / "ppf3.spice", "ppf3"))


def devices(values=VALUES):
    """Every device of the drawing, each a fresh copy that a test may change."""
    return [(name, model, list(nodes), dict(sizes)) for name, model, nodes, sizes in _drawn(tuple(sorted(values.items())))]


def doubled_output_cap(values=VALUES):
    changed = []
    for name, model, nodes, sizes in devices(values):
        if name == "XC31":
            sizes = dict(sizes, w=2 * sizes["w"])
        changed.append((name, model, nodes, sizes))
    return changed


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
def test_each_stage_has_i_and_q_on_one_centroid():
    _, caps = ppf3.split_devices(devices())
    grid = ppf3.cap_grid(caps)
    for stage in range(1, ppf3.STAGES + 1):
        members = {cap.branch: grid[cap.name] for cap in caps if cap.stage == stage}
        in_phase = ppf3.centroid([members[0], members[2]])
        quadrature = ppf3.centroid([members[1], members[3]])
        assert in_phase == quadrature == ((ppf3.COLUMNS - 1) / 2, stage - 1)


def test_every_cell_of_the_array_holds_one_capacitor():
    _, caps = ppf3.split_devices(devices())
    cells = list(ppf3.cap_grid(caps).values())
    assert sorted(cells) == [(column, row) for column in range(ppf3.COLUMNS)
                             for row in range(ppf3.STAGES)]


def test_stacked_plates_share_a_net():
    _, caps = ppf3.split_devices(devices())
    ppf3.check_straps(caps, ppf3.cap_grid(caps))


def test_doubled_capacitor_fits_its_cell():
    cell, floor = ppf3.draw(doubled_output_cap())
    column_width = floor.column_left[1]
    caps = [item for item in cell.instances if item.generator == "sky130_fd_pr__cap_mim_m3_1"]
    for item in caps:
        half = ppf3.cap_half_width(item.params["w"])
        column = max(index for index, left in enumerate(floor.column_left) if left <= item.x)
        left = floor.column_left[column]
        assert left + ppf3.CAP_GAP / 2 - 1e-6 <= item.x - half
        assert item.x + half <= left + column_width - ppf3.CAP_GAP / 2 + 1e-6
    assert max(item.params["w"] for item in caps) == 2 * VALUES["ppf_c3_w"]


# ------------------------------------------------------------------------------
# Resistor banks
# ------------------------------------------------------------------------------
def banks(values=VALUES):
    _, floor = ppf3.draw(devices(values))
    return floor.banks


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_every_row_has_a_dummy_at_both_ends(stage):
    resistors, _ = ppf3.split_devices(devices())
    bank = banks()[stage - 1]
    for order in bank.rows:
        assert len(order) == ppf3.SLOTS and order[0] is None and order[-1] is None
    placed = [res.name for _, _, res in bank.units() if res is not None]
    assert sorted(placed) == sorted(res.name for res in resistors if res.stage == stage)


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_bank_separates_branches_with_single_dummies(stage):
    for order in banks()[stage - 1].rows:
        for left, right in zip(order, order[1:]):
            assert (left is None) != (right is None)


def test_two_unit_bank_is_folded_on_one_centroid():
    bank = banks()[0]
    assert len(bank.rows) == 2
    centres = {}
    for row, index, res in bank.units():
        if res is not None:
            centres.setdefault(res.branch, []).append((bank.slot_x(row, index), bank.row_y(row)))
    assert all(len(points) == 2 for points in centres.values())
    for points in centres.values():
        assert ppf3.centroid(points) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_folded_rows_cross_each_other_over_dummies():
    bank = banks()[0]
    for row, index, res in bank.units():
        if res is None:
            continue
        x = bank.slot_x(row, index)
        other = 1 - row
        slot = round((x - bank.row_x(other)) / bank.pitch + (ppf3.SLOTS - 1) / 2)
        assert 0 <= slot < ppf3.SLOTS and bank.rows[other][slot] is None


def test_mixed_sizes_in_one_stage_are_refused():
    changed = [(name, model, nodes, dict(sizes, l=9.9) if name == "XR21" else sizes)
               for name, model, nodes, sizes in devices()]
    resistors, _ = ppf3.split_devices(changed)
    with pytest.raises(magic.LayoutError, match="stage 2 mixes"):
        ppf3.make_banks(resistors)


# ------------------------------------------------------------------------------
# Wiring and ports
# ------------------------------------------------------------------------------
def test_nets_of_a_channel_have_equal_wire_length():
    _, floor = ppf3.draw(devices())
    for channel in floor.channels:
        below, above, _ = ppf3.channel_connections(floor, channel)
        lengths = [track.x1 - track.x0
                   + len(below.get(track.net, [])) * (track.y - channel.bottom)
                   + len(above.get(track.net, [])) * (channel.top - track.y)
                   for track in channel.signals]
        assert max(lengths) - min(lengths) < 1e-6, f"channel {channel.index}"


def test_every_signal_track_lies_between_two_shields():
    _, floor = ppf3.draw(devices())
    for channel in floor.channels:
        names = [track.net for track in channel.tracks]
        assert names[0] == names[-1] == "VSS"
        assert all(names[index - 1] == names[index + 1] == "VSS"
                   for index, name in enumerate(names) if name != "VSS")
        for track in channel.signals:
            for shield in channel.shields:
                assert shield.x0 <= track.x0 and track.x1 <= shield.x1


def test_tracks_stay_inside_the_cell():
    _, floor = ppf3.draw(devices())
    for channel in floor.channels:
        for track in channel.tracks:
            assert 0.0 <= track.x0 and track.x1 <= floor.width + 1e-9


def test_ports_on_edges_in_schematic_order():
    cell, floor = ppf3.draw(devices())
    labels = {label.text: label for label in cell.labels}
    assert [label.text for label in sorted(cell.labels, key=lambda item: item.port)] == netlist.PORTS
    for name in ("OIP", "OQP", "OIN", "OQN"):
        assert labels[name].rect.y1 == magic.snap(floor.height)
    for name in ("INP", "INN"):
        assert labels[name].rect.y0 == 0.0
    assert labels["VSS"].rect.x0 == 0.0


def test_tcl_builds_each_generator_cell_once(tmp_path):
    cell, _ = ppf3.draw(devices())
    path = tmp_path / "ppf3.tcl"
    magic.write_tcl(cell, path, "mag", "ppf3.gds")
    text = path.read_text()
    # three resistor geometries and one capacitor a stage
    assert text.count("gencell_makecell") == 6
    assert text.count("port make") == len(netlist.PORTS)
    assert text.count("getcell") == len(cell.instances) == 12 + 4


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_missing_netlist_fails_clearly(tmp_path, capsys):
    assert main(["--kit", "sky130", "--build", str(tmp_path)]) == 1
    assert "no netlist at" in capsys.readouterr().err


def test_unknown_model_is_refused():
    changed = devices() + [("XM1", "sky130_fd_pr__nfet_01v8", ["INP", "INN", "VSS", "VSS"], {})]
    with pytest.raises(magic.LayoutError, match="no layout for model"):
        ppf3.split_devices(changed)


# ------------------------------------------------------------------------------
# One batch Magic build (about 2 s)
# ------------------------------------------------------------------------------
@pytest.mark.slow
def test_magic_build_writes_clean_views(tmp_path):
    include = tmp_path / "params/sky130/ppf3.spice"
    params.write(include, VALUES, "ppf3 test sizes", "test_layout_ppf3")
    xschem.write("sky130", ["ppf3"], [include], tmp_path / "netlist/sky130")
    assert shutil.which("magic"), "batch Magic is needed for this test"
    assert main(["--kit", "sky130", "--cell", "ppf3", "--build", str(tmp_path)]) == 0
    assert (tmp_path / "gds/sky130/ppf3.gds").stat().st_size > 0
    log = (tmp_path / "layout/sky130/run_ppf3/magic.log").read_text()
    assert "magic_drc_count 0" in log
