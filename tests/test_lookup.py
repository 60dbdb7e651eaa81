# ------------------------------------------------------------------------------
# test_lookup.py  interpolation and gm/ID questions on synthetic tables
# ------------------------------------------------------------------------------
import zipfile

import numpy as np
import pytest

from pegsize import cli, kits, lookup, tables

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
SLOPE = 0.04


def synthetic(path, gm_id=None, **override):
    """A table whose current grows as exp(VGS / 40 mV) and scales with 1/L, VDS and 1 + VSB.
    Its gm/ID is 25 per volt unless given, and gm follows from it."""
    axes = {"l": np.array([0.15, 0.3]), "vsb": np.array([0.0, 0.4]),
            "vds": np.array([0.6, 1.2]), "vgs": np.arange(0, 1.8001, 0.025)}
    l, vsb, vds, vgs = np.meshgrid(*(axes[name] for name in tables.AXES), indexing="ij")
    current = 1e-12 * np.exp(vgs / SLOPE) / l * vds * (1 + vsb)
    table = {name: np.full(l.shape, 1e-15) for name in tables.QUANTITIES}
    table["id"] = current
    table["gm_id"] = np.full(l.shape, 1 / SLOPE) if gm_id is None else np.broadcast_to(gm_id, l.shape)
    table["gm"] = table["gm_id"] * current
    table["cgg"] = 1e-15 * (1 + vgs)
    table.update(override)
    axes.update({name: value for name, value in override.items() if name in axes})
    tables.save(path, kits.load("sky130"), CORNER, axes, {"nfet": table, "pfet": table})
    return lookup.Table(path)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def test_exponential_current_between_grid_points(tmp_path):
    table = synthetic(tmp_path / "t.npz")
    vgs = 0.4125
    wanted = 1e-12 * np.exp(vgs / SLOPE) / 0.15 * 0.6
    assert table.at("nfet", "id", 0.15, vgs, 0.6) == pytest.approx(wanted, rel=1e-6)


def test_point_agrees_with_the_curve(tmp_path):
    # at() blends plain floats for speed; it must give what curve() and a blend along VGS give
    table = synthetic(tmp_path / "t.npz")
    generator = np.random.default_rng(7)
    for _ in range(40):
        l, vsb, vds, vgs = (generator.uniform(0.15, 0.3), generator.uniform(0, 0.4),
                            generator.uniform(0.6, 1.2), generator.uniform(0, 1.8))
        for quantity in ("id", "gm", "cgg", "gm_id"):
            curve = table.curve("nfet", quantity, l, vds, vsb)
            index, weight = table._place("vgs", vgs)
            low, high = curve[index], curve[index + 1]
            if quantity in lookup.GEOMETRIC and low > 0 and high > 0 and 0 < weight < 1:
                wanted = low ** (1 - weight) * high ** weight
            else:
                wanted = (1 - weight) * low + weight * high
            if quantity == "gm_id":
                parts = []
                for name in ("gm", "id"):
                    part = table.curve("nfet", name, l, vds, vsb)
                    parts.append(part[index] ** (1 - weight) * part[index + 1] ** weight)
                wanted = parts[0] / parts[1]
            assert table.at("nfet", quantity, l, vgs, vds, vsb) == pytest.approx(wanted, rel=1e-9)


def test_other_axes_between_grid_points(tmp_path):
    """Midway in VDS the current is the mean of its neighbours, along L it follows
    1/L exactly, and in VSB the blend is geometric, which (1 + VSB) only approaches."""
    table = synthetic(tmp_path / "t.npz")
    base = 1e-12 * np.exp(0.5 / SLOPE)
    assert table.at("nfet", "id", 0.15, 0.5, 0.9) == pytest.approx(base / 0.15 * 0.9, rel=1e-6)
    assert table.at("nfet", "id", 0.2, 0.5, 0.6) == pytest.approx(base / 0.2 * 0.6, rel=1e-6)
    assert table.at("nfet", "id", 0.15, 0.5, 0.6, 0.2) == pytest.approx(
        base / 0.15 * 0.6 * np.sqrt(1.4), rel=1e-6)


def test_ratios_agree_with_their_parts_off_grid(tmp_path):
    """gm/ID, gm/gds and ft are formed from the blended gm, ID, gds and cgg."""
    table = synthetic(tmp_path / "t.npz", gds=np.full((2, 2, 2, 73), 1e-6))
    values = table.small_signal("nfet", 3.0, 0.2, 0.4125, 0.7, 0.1)
    assert values["gm_id"] == pytest.approx(values["gm"] / values["id"], rel=1e-12)
    assert values["gm_gds"] == pytest.approx(values["gm"] / values["gds"], rel=1e-12)
    assert values["ft"] == pytest.approx(values["gm"] / (2 * np.pi * values["cgg"]), rel=1e-12)


def test_table_of_another_corner_fails(tmp_path):
    synthetic(lookup.path("sky130", "ss_hot", tmp_path))
    with pytest.raises(lookup.LookupTableError, match="holds sky130 at tt"):
        lookup.load("sky130", "ss_hot", tmp_path)


def test_small_signal_scales_with_width(tmp_path):
    table = synthetic(tmp_path / "t.npz")
    one = table.small_signal("nfet", 1.0, 0.15, 0.5, 0.6)
    ten = table.small_signal("nfet", 10.0, 0.15, 0.5, 0.6)
    assert ten["id"] == pytest.approx(10 * one["id"])
    assert ten["cgg"] == pytest.approx(10 * one["cgg"], rel=1e-9)
    assert ten["gm_id"] == pytest.approx(one["gm_id"])


# ------------------------------------------------------------------------------
# gm/ID questions
# ------------------------------------------------------------------------------
def test_vgs_at_gm_id_by_hand(tmp_path):
    """gm/ID falling as 20 - 10 VGS reaches 15 at VGS = 0.5 V."""
    vgs = np.arange(0, 1.8001, 0.025)
    table = synthetic(tmp_path / "t.npz", gm_id=20 - 10 * vgs)
    assert table.vgs("nfet", 15.0, 0.15, 0.6) == pytest.approx(0.5, abs=1e-6)
    assert table.vgs("nfet", 14.9, 0.15, 0.6) == pytest.approx(0.51, abs=1e-6)


@pytest.mark.parametrize("hump", ["below", "above"])
def test_vgs_takes_the_crossing_nearest_strong_inversion(tmp_path, hump):
    """A hump of gm/ID far below threshold, before or past the target, is passed over."""
    vgs = np.arange(0, 1.8001, 0.025)
    curve = 20 - 10 * vgs
    bump = np.exp(-((vgs - 0.2) / 0.05) ** 2)
    curve = curve - 8 * bump if hump == "below" else curve + 8 * bump
    table = synthetic(tmp_path / "t.npz", gm_id=curve)
    assert table.vgs("nfet", 14.0, 0.15, 0.6) == pytest.approx(0.6, abs=1e-6)


def test_width_for_current_and_for_gm(tmp_path):
    vgs = np.arange(0, 1.8001, 0.025)
    table = synthetic(tmp_path / "t.npz", gm_id=20 - 10 * vgs)
    density = 1e-12 * np.exp(0.5 / SLOPE) / 0.15 * 0.6
    assert table.id_w("nfet", 15.0, 0.15, 0.6) == pytest.approx(density, rel=1e-6)
    assert table.width_for_id("nfet", 1e-3, 15.0, 0.15, 0.6) == pytest.approx(1e-3 / density, rel=1e-6)
    assert table.width_for_gm("nfet", 15e-3, 15.0, 0.15, 0.6) == pytest.approx(1e-3 / density, rel=1e-6)


# ------------------------------------------------------------------------------
# Points outside the table
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("question", [
    lambda table: table.at("nfet", "id", 0.149, 0.5, 0.6),
    lambda table: table.at("nfet", "id", 0.301, 0.5, 0.6),
    lambda table: table.at("nfet", "id", 0.15, 1.801, 0.6),
    lambda table: table.at("nfet", "id", 0.15, 0.5, 0.59),
    lambda table: table.at("nfet", "id", 0.15, 0.5, 0.6, -0.01),
    lambda table: table.vgs("nfet", 20.01, 0.15, 0.6),
    lambda table: table.vgs("nfet", 1.99, 0.15, 0.6),
    lambda table: table.width_for_id("nfet", 0.0, 15.0, 0.15, 0.6),
    lambda table: table.at("nofet", "id", 0.15, 0.5, 0.6),
    lambda table: table.at("nfet", "noquantity", 0.15, 0.5, 0.6),
])
def test_point_outside_the_table_fails(tmp_path, question):
    vgs = np.arange(0, 1.8001, 0.025)
    table = synthetic(tmp_path / "t.npz", gm_id=20 - 10 * vgs)
    with pytest.raises(lookup.LookupTableError):
        question(table)


def test_edges_of_the_table_are_inside(tmp_path):
    vgs = np.arange(0, 1.8001, 0.025)
    table = synthetic(tmp_path / "t.npz", gm_id=20 - 10 * vgs)
    assert table.at("nfet", "id", 0.3, 1.8, 1.2, 0.4) > 0
    assert table.vgs("nfet", 20.0, 0.15, 0.6) == pytest.approx(0.0, abs=1e-6)
    assert table.vgs("nfet", 2.0, 0.15, 0.6) == pytest.approx(1.8, abs=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.LookupTableError, match="no table"):
        lookup.load("sky130", "tt", tmp_path)


@pytest.mark.parametrize("case", ["bytes", "truncated", "key", "shape", "axis", "nan", "meta"])
def test_garbled_table_fails(tmp_path, case):
    path = tmp_path / "t.npz"
    synthetic(path)
    stored = dict(np.load(path))
    if case == "bytes":
        path.write_bytes(b"not a table")
    elif case == "truncated":
        path.write_bytes(path.read_bytes()[:2000])
    else:
        if case == "key":
            stored.pop("pfet.gds")
        elif case == "shape":
            stored["nfet.id"] = stored["nfet.id"][:1]
        elif case == "axis":
            stored["vgs"] = stored["vgs"][::-1]
        elif case == "nan":
            stored["nfet.cgg"] = stored["nfet.cgg"].copy()
            stored["nfet.cgg"][0, 0, 0, 3] = np.nan
        elif case == "meta":
            stored["meta"] = np.array("{not json")
        np.savez(path, **stored)
    with pytest.raises(lookup.LookupTableError, match="garbled"):
        lookup.Table(path)


def test_charts_without_a_table_fail_and_write_nothing(tmp_path, capsys):
    assert cli.main(["charts", "--kit", "sky130", "--build", str(tmp_path)]) == 2
    assert "no table" in capsys.readouterr().err
    assert not (tmp_path / "charts").exists()


def test_truncated_zip_is_not_a_table(tmp_path):
    path = tmp_path / "t.npz"
    with zipfile.ZipFile(path, "w") as archive:
        archive.writestr("vgs.npy", b"\x93NUMPY garbage")
    with pytest.raises(lookup.LookupTableError):
        lookup.Table(path)
