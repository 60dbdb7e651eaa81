# ------------------------------------------------------------------------------
# test_layout_gilbert.py  rows, symmetry and ports of the gilbert layout
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from pegsize.layout import devices as netlist_devices
from pegsize.layout import gilbert, main, magic, placement, rows

CASES = Path(__file__).resolve().parent / "cases" / "layout"
NETLIST = CASES / "gilbert.spice"


def devices():
    return [(name, model, list(nodes), dict(sizes)) for name, model, nodes, sizes in netlist_devices(NETLIST, "gilbert")]


def changed(name, **values):
    """The netlist's devices with one device's nodes or sizes changed."""
    found = []
    for device, model, nodes, sizes in devices():
        if device == name:
            nodes = values.pop("nodes", nodes)
            sizes = dict(sizes, **values)
        found.append((device, model, nodes, sizes))
    return found


@pytest.fixture(scope="module")
def drawn():
    return gilbert.draw(devices())


# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------
def test_cross_coupled_rows_are_reversed_and_mirror_with_swapped_devices():
    lower, upper = rows.cross_coupled(("A1", "A2"), ("B1", "B2"), 4)
    assert lower == ["A1", "A1", "B1", "B1", "B2", "B2", "A2", "A2"]
    assert upper == lower[::-1]
    swap = {"A1": "A2", "A2": "A1", "B1": "B2", "B2": "B1"}
    assert [swap[name] for name in lower[::-1]] == lower


def test_quad_with_odd_fingers_refused():
    with pytest.raises(magic.LayoutError, match="even finger count"):
        rows.cross_coupled(("A1", "A2"), ("B1", "B2"), 3)


def test_pair_rows_read_the_same_from_either_end():
    for order in rows.interdigitated("A", "B", 20, 2):
        assert order == order[::-1]
        assert order.count("A") == order.count("B") == 10


@pytest.mark.parametrize("fingers, count", [(20, 3), (18, 2)])
def test_pair_that_cannot_split_evenly_refused(fingers, count):
    with pytest.raises(magic.LayoutError):
        rows.interdigitated("A", "B", fingers, count)


def test_balanced_rows_differ_by_one_finger_at_most():
    counts = [len(order) for order in rows.balanced("MT", 235, 6)]
    assert sum(counts) == 235 and max(counts) - min(counts) <= 1


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def test_placement_check_passes(drawn, tmp_path):
    _, plan = drawn
    record = gilbert.placement(plan["rows"], NETLIST)
    table, failures = placement.check(record, placement.netlist_sizes(NETLIST, "gilbert"))
    assert failures == []
    assert {group["name"] for group in record["groups"]} == {"rf_quad", "squaring_quad", "control_pair",
                                                             "pmos_tail"}


def test_every_row_ends_in_dummies_tied_to_its_rail(drawn):
    _, plan = drawn
    rails = {"sq": "VSS", "rf": "VSS", "pair": "PS", "tail": "VDD"}
    for row in plan["rows"]:
        rail = next(net for prefix, net in rails.items() if row.name.startswith(prefix))
        assert row.rail == rail
        for slot in (row.slots[0], row.slots[-1]):
            assert slot.device is None
            assert (slot.drain, slot.gate, slot.source) == (rail, rail, rail)


def _mirror(rect):
    return (rect.layer, round(-rect.x1, 3) + 0.0, rect.y0, round(-rect.x0, 3) + 0.0, rect.y1, rect.net)


KEPT = ("TA", "TB", "PS", "VSS", "VDD", "VBP", "VCP", "VCN")


def _off_axis(rect, plan):
    """False for a shape of the middle finger of a row with an odd count, whose source
    column cannot have a mirror image."""
    for row in plan["rows"]:
        if len(row.slots) % 2 and row.y + row.bottom - 1e-6 <= rect.y0 and rect.y1 <= row.y + row.top + 1e-6:
            return not (rect.x0 > -row.pitch / 2 and rect.x1 < row.pitch / 2)
    return True


def test_halves_mirror(drawn):
    cell, plan = drawn
    chosen = [rect for rect in cell.rects if rect.net in KEPT and _off_axis(rect, plan)]
    kept = {(rect.layer, rect.x0 + 0.0, rect.y0, rect.x1 + 0.0, rect.y1, rect.net) for rect in chosen}
    assert {_mirror(rect) for rect in chosen} == kept
    assert len(chosen) > 0.9 * len([rect for rect in cell.rects if rect.net in KEPT])
    swap = {"MRA1": "MRA2", "MRA2": "MRA1", "MRB1": "MRB2", "MRB2": "MRB1",
            "MSA1": "MSA2", "MSA2": "MSA1", "MSB1": "MSB2", "MSB2": "MSB1"}
    placed = {(item.name.split("_")[0], item.x + 0.0, item.y) for item in cell.instances}
    assert {(swap.get(name, name), round(-x, 3) + 0.0, y) for name, x, y in placed} == placed


@pytest.mark.parametrize("first, second", [("RFP", "RFN"), ("SQP", "SQN"), ("OUTP", "OUTN")])
def test_twin_nets_have_equal_wire_on_every_layer(drawn, first, second):
    cell, _ = drawn
    area = {}
    for rect in cell.rects:
        if rect.net in (first, second):
            key = (rect.layer, rect.net)
            area[key] = area.get(key, 0.0) + (rect.x1 - rect.x0) * (rect.y1 - rect.y0)
    layers = {layer for layer, _ in area}
    assert layers >= {"metal1", "metal2", "metal3"}
    for layer in layers:
        assert area.get((layer, first), 0.0) == pytest.approx(area.get((layer, second), 0.0), abs=1e-6)


def test_ports_in_netlist_order_and_probed_nets_labelled(drawn):
    cell, _ = drawn
    ports = sorted((label for label in cell.labels if label.port is not None), key=lambda label: label.port)
    assert [label.text for label in ports] == gilbert.PORTS
    assert all(label.layer in ("metal3", "metal4") for label in ports)
    probes = [label.text for label in cell.labels if label.port is None]
    assert sorted(probes) == sorted(gilbert.PROBED)


def test_supply_straps_on_metal4_with_vias_to_their_spines(drawn):
    cell, plan = drawn
    for net in ("VSS", "VDD"):
        strap = plan["straps"][net]
        assert strap.layer == "metal4"
        spines = [spine for spine in plan["spines"] if spine.net == net]
        vias = [rect for rect in cell.rects if rect.layer == "via3" and rect.net == net]
        assert len(vias) == len(spines) >= 3


def test_body_on_another_net_refused():
    nodes = ["TA", "VCP", "PS", "VDD"]
    with pytest.raises(magic.LayoutError, match="body on VDD"):
        gilbert.draw(changed("XMC1", nodes=nodes))


def test_odd_quad_fingers_refused():
    with pytest.raises(magic.LayoutError):
        gilbert.draw(changed("XMRA1", m=3))


@pytest.mark.parametrize("count", [2.5, 0])
def test_fraction_or_no_finger_refused(count):
    with pytest.raises(magic.LayoutError, match="XMT: no size"):
        gilbert.draw(changed("XMT", m=count))


def test_quad_of_unequal_sizes_refused():
    with pytest.raises(magic.LayoutError, match="differ in model or size"):
        gilbert.draw(changed("XMSB2", l=0.2))


def test_missing_device_refused():
    with pytest.raises(magic.LayoutError, match="lacks MT"):
        gilbert.draw([item for item in devices() if item[0] != "XMT"])


def test_track_that_no_spine_reaches_refused(drawn):
    _, plan = drawn
    spines = [spine for spine in plan["spines"] if spine.net != "SQP"]
    with pytest.raises(magic.LayoutError, match="no spine of SQP"):
        rows.check_reach(plan["rows"], spines)


def test_spines_of_two_nets_too_close_refused():
    spines = [rows.Spine("TA", 0.0, 0.0, 10.0), rows.Spine("TB", 0.65, 5.0, 20.0)]
    with pytest.raises(magic.LayoutError, match="too close"):
        rows.check_spines(spines)
    rows.check_spines([rows.Spine("TA", 0.0, 0.0, 10.0), rows.Spine("TB", 0.75, 5.0, 20.0)])
    rows.check_spines([rows.Spine("TA", 0.0, 0.0, 10.0), rows.Spine("TB", 0.65, 10.4, 20.0)])


@pytest.mark.slow
def test_magic_build_of_gilbert_is_clean(tmp_path):
    assert shutil.which("magic"), "batch Magic is needed for this test"
    folder = tmp_path / "netlist" / "sky130"
    folder.mkdir(parents=True)
    shutil.copy(NETLIST, folder / "gilbert.spice")
    assert main(["--kit", "sky130", "--cell", "gilbert", "--build", str(tmp_path), "--clean"]) == 0
    assert (tmp_path / "gds" / "sky130" / "gilbert.gds").stat().st_size > 0
    assert (tmp_path / "layout" / "sky130" / "gilbert.placement.json").is_file()


def test_substrate_ring_closes_around_the_n_rows(drawn):
    cell, plan = drawn
    taps = [rect for rect in cell.rects if rect.layer == "psubdiff" and rect.net == "VSS"]
    x0, x1 = min(rect.x0 for rect in taps), max(rect.x1 for rect in taps)
    y0, y1 = min(rect.y0 for rect in taps), max(rect.y1 for rect in taps)
    n_rows = [row for row in plan["rows"] if row.kind == "n"]
    assert y0 < n_rows[0].y + n_rows[0].bottom and n_rows[-1].y + n_rows[-1].top < y1
    assert x0 < -n_rows[0].half_width and n_rows[0].half_width < x1
    sides = [rect for rect in taps if rect.x0 == x0 or rect.x1 == x1]
    assert {(rect.y0, rect.y1) for rect in sides} >= {(round(y0 + 0.3, 3), round(y1 - 0.3, 3))}
    ties = [rect for rect in cell.rects if rect.layer == "via2" and rect.net == "VSS" and rect.x1 - rect.x0 < 0.5]
    assert len(ties) == 2 * (2 + len(n_rows))


# ------------------------------------------------------------------------------
# Project cells placed by instance
# ------------------------------------------------------------------------------
def _pair_of_cells():
    cell = magic.Cell("pair")
    cell.instances.append(magic.Instance("XGI", None, {}, -40.0, 0.0, cell="gilbert"))
    cell.instances.append(magic.Instance("XGQ", None, {}, 40.0, 0.0, True, cell="gilbert"))
    cell.labels.append(magic.Label("TA", "metal2", magic.Rect("metal2", 0, 0, 0.4, 0.4)))
    return cell


def test_project_cells_are_placed_by_instance(tmp_path):
    path = tmp_path / "pair.tcl"
    magic.write_tcl(_pair_of_cells(), path, "mag", "pair.gds")
    text = path.read_text()
    assert "addpath $mag_dir" in text
    assert "getcell gilbert child 0 0 parent -40 0" in text
    assert "getcell gilbert h child 0 0 parent 40 0" in text
    assert "gencell_makecell" not in text
    assert "label TA c metal2" in text and "port make" not in text


@pytest.mark.slow
def test_magic_places_a_mirrored_gilbert_beside_another(tmp_path):
    folder = tmp_path / "netlist" / "sky130"
    folder.mkdir(parents=True)
    shutil.copy(NETLIST, folder / "gilbert.spice")
    assert main(["--kit", "sky130", "--cell", "gilbert", "--build", str(tmp_path), "--clean"]) == 0
    mag_dir = tmp_path / "mag" / "sky130"
    script = tmp_path / "pair.tcl"
    magic.write_tcl(_pair_of_cells(), script, str(mag_dir), str(tmp_path / "pair.gds"))
    _, drc_count = magic.run(script, tmp_path / "run_pair")
    assert drc_count == 0
    text = (mag_dir / "pair.mag").read_text()
    assert text.count("use gilbert") == 2 and "transform -1 0 4000 0 1 0" in text
