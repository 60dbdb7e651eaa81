# ------------------------------------------------------------------------------
# test_kits.py  kit descriptions and their corners
# ------------------------------------------------------------------------------
import pytest

from pegsize import kits


def test_nokit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_corners_from_locked_limits():
    names = [corner["name"] for corner in kits.corners(kits.load("sky130"))]
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    names = [corner["name"] for corner in kits.corners(kits.load("sg13g2"))]
    assert names == ["tt", "ss_hot", "ff_cold"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kits.KitError, match="no limits file"):
        kits.corners(kits.load("sky130"), tmp_path)


def test_corner_without_temperature_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vecmul.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(kits.KitError, match="without temp"):
        kits.corners(kits.load("sky130"), tmp_path)


def test_sky130_header_selects_rescap():
    header = "\n".join(kits.load("sky130").header(
        {"name": "ss_hot", "process": "ss", "vdd": 1.8, "temp": 125, "res": "high", "cap": "high"}))
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp 125" in header


def test_unknown_rescap_fails():
    with pytest.raises(kits.KitError):
        kits.load("sky130").header({"name": "x", "process": "ss", "vdd": 1.8, "temp": 27,
                                    "res": "wcs", "cap": "wcs"})
