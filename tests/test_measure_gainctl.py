# ------------------------------------------------------------------------------
# test_measure_gainctl.py  control grid figures of the gainctl post script
# ------------------------------------------------------------------------------
from itertools import product
from pathlib import Path

import pytest

import post_script

from pegsize.measure import gainctl

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "measure"
SAMPLE = CASES / "gainctl_sky130_tt.dat"
GRID   = [-1.0, -0.5, 0.0, 0.5, 1.0]
HEADER = " frequency       vci             vcq             vout            vout           "

RANGE_LIMIT_DB       = 20.0
FEEDTHROUGH_LIMIT_DB = -40.0


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def flat_grid():
    return {setting: 1.0 + 0j for setting in product(GRID, GRID)}


def row(setting, vout, freq=1e9):
    return f" {freq:.8e} {setting[0]: .8e} {setting[1]: .8e} {vout.real: .8e} {vout.imag: .8e} "


def write_grid(path, gains, order=None):
    """One block a setting, each under its own header, as appendwrite leaves them."""
    lines = []
    for setting in order or gains:
        lines += [HEADER, row(setting, complex(gains[setting]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(*arguments, directory=None):
    return post_script.run_post("gainctl", *arguments, directory=directory)


# ------------------------------------------------------------------------------
# Hand-worked grids
# ------------------------------------------------------------------------------
# Largest 10 (+20 dB) at (1, 1), least 0.001 (-60 dB) at (-1, 0.5), and 0.01
# (-40 dB) at (0, 0): range 80 dB, feedthrough -60 dBc.
WORKED = {(1.0, 1.0): 10.0, (-1.0, 0.5): 0.001j, (0.0, 0.0): -0.01}


def test_worked_grid(tmp_path):
    gains = flat_grid()
    gains.update(WORKED)
    figures = gainctl.figures(write_grid(tmp_path / "gainctl.dat", gains))
    assert figures["range_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["feedthrough_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert figures["gain_max_db"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("largest_first", [True, False])
def test_order_in_file(tmp_path, largest_first):
    gains = flat_grid()
    gains.update(WORKED)
    middle = [setting for setting in gains if setting not in ((1.0, 1.0), (-1.0, 0.5))]
    order = [(1.0, 1.0)] + middle + [(-1.0, 0.5)]
    if not largest_first:
        order.reverse()
    figures = gainctl.figures(write_grid(tmp_path / "gainctl.dat", gains, order))
    assert figures["range_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["feedthrough_dbc"] == pytest.approx(-60.0, abs=1e-6)


# With only (1, 1) raised by level_db, the range is level_db and the
# feedthrough is -level_db.
@pytest.mark.parametrize("level_db, past", [(19.9, True), (20.1, False)])
def test_range_near_limit(tmp_path, level_db, past):
    gains = flat_grid()
    gains[(1.0, 1.0)] = 10 ** (level_db / 20)
    figures = post_script.printed(run_post(write_grid(tmp_path / "gainctl.dat", gains)))
    assert figures["range_db"] == pytest.approx(level_db, abs=1e-4)
    assert (figures["range_db"] < RANGE_LIMIT_DB) == past


@pytest.mark.parametrize("level_db, past", [(39.9, True), (40.1, False)])
def test_feedthrough_near_limit(tmp_path, level_db, past):
    gains = flat_grid()
    gains[(1.0, 1.0)] = 10 ** (level_db / 20)
    figures = post_script.printed(run_post(write_grid(tmp_path / "gainctl.dat", gains)))
    assert figures["feedthrough_dbc"] == pytest.approx(-level_db, abs=1e-4)
    assert (figures["feedthrough_dbc"] > FEEDTHROUGH_LIMIT_DB) == past


# ------------------------------------------------------------------------------
# Bad grids
# ------------------------------------------------------------------------------
def missing(lines):
    del lines[14:16]


def repeated(lines):
    lines[15] = lines[13]


def off_grid(lines):
    lines[15] = row((0.25, 0.0), 1.0)


def wrong_frequency(lines):
    lines[15] = row((-0.5, 0.0), 1.0, freq=1.1e9)


def zero_output(lines):
    lines[25] = row((0.0, 0.0), 0j)


def other_header(lines):
    lines[14] = HEADER.replace("vcq", "vcx")


def garbled(lines):
    lines[15] = lines[15].replace("e", "q", 1)


def not_finite(lines):
    lines[15] = row((-0.5, 0.0), complex("inf"))


def short_row(lines):
    lines[15] = lines[15].rsplit(None, 1)[0]


def emptied(lines):
    lines.clear()


@pytest.mark.parametrize("spoil, message", [
    (missing,         "1 settings missing: (-0.5, 0)"),
    (repeated,        ":16: setting (-0.5, -0.5) repeated, first at line 14"),
    (off_grid,        ":16: setting (0.25, 0) is off the grid"),
    (wrong_frequency, ":16: frequency 1.1e+09 Hz"),
    (zero_output,     ":26: vout has zero magnitude at (0, 0)"),
    (other_header,    ":15: header"),
    (garbled,         ":16: not a number"),
    (not_finite,      ":16: value not finite"),
    (short_row,       ":16: 4 columns, expected 5"),
    (emptied,         ":1: file is empty"),
])
def test_spoiled_grid_fails(tmp_path, spoil, message):
    lines = write_grid(tmp_path / "gainctl.dat", flat_grid()).read_text().splitlines()
    spoil(lines)
    path = tmp_path / "gainctl.dat"
    path.write_text("\n".join(lines) + "\n" if lines else "")
    result = run_post(path)
    assert result.returncode == 1 and message in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(directory=tmp_path)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_missing_signoff_dir_fails():
    result = run_post()
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# ------------------------------------------------------------------------------
# Sample run of vm_top on sky130 at tt
# ------------------------------------------------------------------------------
# The schematic is exactly symmetric, so the output at (0, 0) is numerical
# residue near -258 dB and is a valid reading.
def test_sample_through_signoff_dir(tmp_path):
    (tmp_path / gainctl.DATA_FILE).write_bytes(SAMPLE.read_bytes())
    figures = post_script.printed(run_post(directory=tmp_path))
    assert set(figures) == {"range_db", "feedthrough_dbc", "gain_max_db"}
    assert figures["feedthrough_dbc"] < -200.0
    assert figures["range_db"] > 200.0
