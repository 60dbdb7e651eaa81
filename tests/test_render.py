# ------------------------------------------------------------------------------
# test_render.py  KLayout pictures of drawn cells
# ------------------------------------------------------------------------------
import random

import klayout.db as db
import matplotlib.image
import pytest

from pegsize.layout import CELLS, render

METAL1 = (68, 20)


def write_gds(path, boxes=(), texts=(), extra_tops=(), child_boxes=()):
    """A GDS with one top cell "box" of metal1 boxes in um, or its boxes placed
    through a child cell, and further empty top cells when asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(*METAL1)
    top = layout.create_cell("box")
    for left, bottom, right, top_edge in boxes:
        top.shapes(layer).insert(db.DBox(left, bottom, right, top_edge))
    for text in texts:
        top.shapes(layer).insert(db.DText(text, 1.0, 1.0))
    if child_boxes:
        child = layout.create_cell("box_child")
        for left, bottom, right, top_edge in child_boxes:
            child.shapes(layer).insert(db.DBox(left, bottom, right, top_edge))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 0))))
    for name in extra_tops:
        layout.create_cell(name).shapes(layer).insert(db.DBox(0, 0, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def run(build, capsys, *cells):
    arguments = ["--kit", "sky130", "--build", str(build)]
    for cell in cells:
        arguments += ["--cell", cell]
    status = render.main(arguments)
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def gds(build, cell="box"):
    return build / "gds" / "sky130" / f"{cell}.gds"


def png(build, cell="box"):
    return build / "figures" / "sky130" / f"{cell}_layout.png"


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------
def test_wide_cell_is_drawn_at_full_width(tmp_path, capsys):
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    status, out, err = run(tmp_path, capsys, "box")
    assert (status, err) == (0, "")
    assert out == (f"box: {png(tmp_path)}, bounding box (0.000, 0.000) to (10.000, 4.000) um, "
                   f"10.000 x 4.000 um, area 40.00 um2\n")
    pixels = matplotlib.image.imread(png(tmp_path))
    assert pixels.shape[:2] == (640, 1600)
    assert pixels[320, 800, :3].any()
    assert not pixels[2, 2, :3].any()


def test_metal1_takes_the_kits_colour(tmp_path, capsys):
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    assert run(tmp_path, capsys, "box")[0] == 0

    # The kit's layer properties fill metal1 in pure blue, where KLayout's own
    # palette would give the first layer another colour.
    inside = matplotlib.image.imread(png(tmp_path))[100:540, 200:1400, :3].reshape(-1, 3)
    lit = inside[inside.any(axis=1)]
    assert len(lit) > len(inside) / 2
    assert not lit[:, :2].any()


def test_tall_cell_is_drawn_at_full_height(tmp_path, capsys):
    write_gds(gds(tmp_path), boxes=[(-2, -5, 2, 5)])
    status, out, _ = run(tmp_path, capsys, "box")
    assert status == 0
    assert "bounding box (-2.000, -5.000) to (2.000, 5.000) um, 4.000 x 10.000 um, area 40.00 um2" in out
    assert matplotlib.image.imread(png(tmp_path)).shape[:2] == (1600, 640)


def test_thin_cell_keeps_one_pixel_row(tmp_path, capsys):
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 0.001)])
    status, out, _ = run(tmp_path, capsys, "box")
    assert status == 0
    assert "area 0.01 um2" in out
    assert matplotlib.image.imread(png(tmp_path)).shape[:2] == (1, 1600)


def test_shapes_of_child_cells_are_drawn(tmp_path, capsys):
    write_gds(gds(tmp_path), child_boxes=[(0, 0, 10, 4)])
    status, out, _ = run(tmp_path, capsys, "box")
    assert status == 0
    assert "area 40.00 um2" in out
    assert matplotlib.image.imread(png(tmp_path))[320, 800, :3].any()


def test_stale_picture_is_replaced(tmp_path, capsys):
    png(tmp_path).parent.mkdir(parents=True)
    png(tmp_path).write_bytes(b"stale")
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    assert run(tmp_path, capsys, "box")[0] == 0
    assert matplotlib.image.imread(png(tmp_path)).shape[:2] == (640, 1600)


def test_default_cells_are_the_drawn_cells(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    for cell in CELLS:
        assert f"{cell}: no GDS at {gds(tmp_path, cell)}" in err


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_gds_fails_and_other_cells_are_drawn(tmp_path, capsys):
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    status, out, err = run(tmp_path, capsys, "box", "absent")
    assert status == 1
    assert out.startswith("box: ")
    assert err == f"absent: no GDS at {gds(tmp_path, 'absent')}\n"


def test_garbled_gds_fails(tmp_path, capsys):
    gds(tmp_path).parent.mkdir(parents=True)
    gds(tmp_path).write_bytes(random.Random(1).randbytes(4096))
    status, out, err = run(tmp_path, capsys, "box")
    assert (status, out) == (1, "")
    assert "is not readable" in err
    assert not png(tmp_path).exists()


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", boxes=[(0, 0, 10, 4)]).read_bytes()
    gds(tmp_path).parent.mkdir(parents=True)
    gds(tmp_path).write_bytes(whole[:len(whole) // 2])
    status, _, err = run(tmp_path, capsys, "box")
    assert status == 1
    assert "is not readable" in err


def test_two_top_cells_fail(tmp_path, capsys):
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)], extra_tops=["stray"])
    status, out, err = run(tmp_path, capsys, "box")
    assert (status, out) == (1, "")
    assert "holds 2 top cells (box, stray)" in err


def test_file_without_cells_fails(tmp_path, capsys):
    gds(tmp_path).parent.mkdir(parents=True)
    db.Layout().write(str(gds(tmp_path)))
    status, _, err = run(tmp_path, capsys, "box")
    assert status == 1
    assert "holds no top cell" in err


def test_empty_top_cell_fails(tmp_path, capsys):
    write_gds(gds(tmp_path))
    status, out, err = run(tmp_path, capsys, "box")
    assert (status, out) == (1, "")
    assert "top cell box of" in err and "has no drawn area" in err


def test_top_cell_of_text_alone_fails(tmp_path, capsys):
    write_gds(gds(tmp_path), texts=["VSS"])
    status, _, err = run(tmp_path, capsys, "box")
    assert status == 1
    assert "has no drawn area" in err


def test_missing_layer_properties_fail(tmp_path, capsys, monkeypatch):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    status, out, err = run(tmp_path, capsys, "box")
    assert (status, out) == (1, "")
    assert "no KLayout layer properties of sky130A" in err


def test_picture_path_taken_by_a_folder_fails(tmp_path, capsys):
    png(tmp_path).mkdir(parents=True)
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    status, out, err = run(tmp_path, capsys, "box")
    assert (status, out) == (1, "")
    assert "no PNG written" in err


def test_picture_not_written_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(render, "save", lambda view, path, pixels: None)
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    status, _, err = run(tmp_path, capsys, "box")
    assert status == 1
    assert f"no PNG written at {png(tmp_path)}" in err


def test_picture_of_wrong_size_fails(tmp_path, capsys, monkeypatch):
    original = render.save
    monkeypatch.setattr(render, "save", lambda view, path, pixels: original(view, path, (pixels[0], pixels[1] + 1)))
    write_gds(gds(tmp_path), boxes=[(0, 0, 10, 4)])
    status, _, err = run(tmp_path, capsys, "box")
    assert status == 1
    assert "is 1600 x 641 px, not 1600 x 640 px" in err


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(SystemExit) as raised:
        render.main(["--kit", "nokit", "--build", str(tmp_path)])
    assert raised.value.code == 2
