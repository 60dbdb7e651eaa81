# ------------------------------------------------------------------------------
# test_measure_ac.py  gain and bandwidth of the ac post script
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import post_script

from pegsize.measure import ac

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "measure"
SAMPLE = CASES / "ac_sky130_tt.dat"
FREQ   = np.logspace(8, math.log10(5e9), 68)

BW_LIMIT_GHZ = 2.0
EDGE_RATIO   = 10 ** -0.3


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def write_ac(path, freq, vout):
    lines = [" frequency       vout            vout           "]
    for f, value in zip(freq, vout):
        lines.append(f" {f:.8e} {value.real: .8e} {value.imag: .8e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


def single_pole(pole_hz, freq=FREQ):
    return 0.3 / (1 + 1j * freq / pole_hz)


def placed_pole(edge_hz):
    """Pole whose response is 3 dB below its own 1 GHz gain at edge_hz."""
    return 1e9 * math.sqrt((edge_hz / 1e9) ** 2 * EDGE_RATIO - 1) / math.sqrt(1 - EDGE_RATIO)


def shaped(knots_hz, knots_db, freq=FREQ):
    """Response whose gain is linear in log frequency between the knots."""
    return 10 ** (np.interp(np.log10(freq), np.log10(knots_hz), knots_db) / 20)


def run_post(*arguments, directory=None):
    return post_script.run_post("ac", *arguments, directory=directory)


def measured(tmp_path, vout, freq=FREQ):
    return ac.figures(write_ac(tmp_path / "ac.dat", freq, vout))


# ------------------------------------------------------------------------------
# Second method: poles worked by hand
# ------------------------------------------------------------------------------
def test_placed_pole_reads_its_edge(tmp_path):
    figures = measured(tmp_path, single_pole(placed_pole(2.5e9)))
    assert figures["bw_ghz"] == pytest.approx(2.5, rel=0.01)


def test_single_pole_closed_form(tmp_path):
    pole = 2.5e9
    figures = measured(tmp_path, single_pole(pole))
    expected = pole * math.sqrt(10 ** 0.3 * (1 + (1e9 / pole) ** 2) - 1)
    assert figures["bw_ghz"] == pytest.approx(expected / 1e9, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.3 / abs(1 + 0.4j)), abs=1e-3)


def test_two_poles(tmp_path):
    vout = 1 / ((1 + 1j * FREQ / 3e9) * (1 + 1j * FREQ / 5e9))

    # With x = (f / 1 GHz)^2, (1 + x/9)(1 + x/25) = 10^0.3 (1 + 1/9)(1 + 1/25)
    # (9 + x)(25 + x) = 10^0.3 * 260 = 518.768
    # x^2 + 34 x - 293.768 = 0, x = (-34 + sqrt(1156 + 1175.072)) / 2 = 7.1406
    # f = sqrt(7.1406) GHz = 2.6722 GHz
    assert measured(tmp_path, vout)["bw_ghz"] == pytest.approx(2.6722, rel=0.01)


def test_peaking_ends_the_band(tmp_path):
    center, quality = 3e9, 2.0
    u = (FREQ / center) ** 2
    vout = 1 / (1 - u + 1j * np.sqrt(u) / quality)

    # |H|^-2 = (1 - u)^2 + u / Q^2 with u = (f / 3 GHz)^2, 0.81790 at 1 GHz
    # (1 - u)^2 + u/4 = 0.81790 * 10^-0.3 = 0.40992
    # u^2 - 1.75 u + 0.59008 = 0, u = (1.75 - sqrt(0.70218)) / 2 = 0.45602
    # f = 3 GHz * sqrt(0.45602) = 2.0259 GHz, below the peak at 2.806 GHz
    figures = measured(tmp_path, vout)
    assert figures["bw_ghz"] == pytest.approx(2.0259, rel=0.01)
    edge = np.abs(1 / (1 - 0.45602 + 1j * math.sqrt(0.45602) / quality))
    assert 20 * math.log10(edge) > figures["gain_db"]


# ------------------------------------------------------------------------------
# Limit and first crossing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("edge_ghz, past", [(1.98, True), (2.02, False)])
def test_bandwidth_near_limit(tmp_path, edge_ghz, past):
    figures = post_script.printed(run_post(write_ac(tmp_path / "ac.dat", FREQ, single_pole(placed_pole(edge_ghz * 1e9)))))
    assert figures["bw_ghz"] == pytest.approx(edge_ghz, rel=0.002)
    assert (figures["bw_ghz"] < BW_LIMIT_GHZ) == past


# The gain is flat to 1.5 GHz and reaches the first extreme at 2 GHz, so it
# passes 3 dB half way in log frequency, at sqrt(1.5 * 2) GHz.
@pytest.mark.parametrize("first_db, second_db", [(-6.0, 6.0), (6.0, -6.0)])
def test_first_crossing_ends_the_band(tmp_path, first_db, second_db):
    vout = shaped([0.1e9, 1.5e9, 2e9, 3e9, 5e9], [0.0, 0.0, first_db, second_db, second_db])
    assert measured(tmp_path, vout)["bw_ghz"] == pytest.approx(math.sqrt(3.0), rel=1e-6)


# ------------------------------------------------------------------------------
# Responses that cannot be measured
# ------------------------------------------------------------------------------
def test_flat_response_fails(tmp_path):
    vout = shaped([0.1e9, 5e9], [-10.0, -12.9])
    result = run_post(write_ac(tmp_path / "ac.dat", FREQ, vout))
    assert result.returncode == 1 and "stays within 3.0 dB" in result.stderr


def test_low_edge_outside_band_fails(tmp_path):
    vout = shaped([0.1e9, 0.6e9, 0.9e9, 5e9], [5.0, 5.0, 0.0, -10.0])
    result = run_post(write_ac(tmp_path / "ac.dat", FREQ, vout))
    assert result.returncode == 1 and "beyond 3.0 dB" in result.stderr


@pytest.mark.parametrize("freq", [np.logspace(math.log10(0.75e9), math.log10(5e9), 40),
                                  np.logspace(8, math.log10(0.95e9), 40)])
def test_short_sweep_fails(tmp_path, freq):
    result = run_post(write_ac(tmp_path / "ac.dat", freq, single_pole(1e9, freq)))
    assert result.returncode == 1 and "does not cover" in result.stderr


def test_falling_frequency_fails(tmp_path):
    freq = FREQ.copy()
    freq[[30, 31]] = freq[[31, 30]]
    result = run_post(write_ac(tmp_path / "ac.dat", freq, single_pole(1e9, freq)))
    assert result.returncode == 1 and "ac.dat:33: frequency does not rise" in result.stderr


def test_zero_magnitude_fails(tmp_path):
    vout = single_pole(1e9)
    vout[10] = 0
    result = run_post(write_ac(tmp_path / "ac.dat", FREQ, vout))
    assert result.returncode == 1 and "ac.dat:12: vout has zero magnitude" in result.stderr


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def edit_line(number, change):
    def spoil(path):
        lines = path.read_text().splitlines()
        lines[number - 1] = change(lines[number - 1])
        path.write_text("\n".join(lines) + "\n")
    return spoil


def empty(path):
    path.write_text("")


def header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


@pytest.mark.parametrize("spoil, message", [
    (edit_line(1, lambda line: line.replace("vout", "v(out)", 1)), ":1: header"),
    (edit_line(6, lambda line: line.replace("e", "q", 1)),         ":6: not a number"),
    (edit_line(6, lambda line: line.rsplit(None, 1)[0]),           ":6: 2 columns, expected 3"),
    (edit_line(6, lambda line: line + " 0.0"),                     ":6: 4 columns, expected 3"),
    (edit_line(6, lambda line: line.replace(line.split()[1], "nan")), ":6: value not finite"),
    (edit_line(6, lambda line: " frequency vout"),                 ":6: header"),
    (empty,                                                        ":1: file is empty"),
    (header_only,                                                  ":1: no data rows"),
])
def test_spoiled_file_fails(tmp_path, spoil, message):
    path = write_ac(tmp_path / "ac.dat", FREQ, single_pole(2.5e9))
    spoil(path)
    result = run_post(path)
    assert result.returncode == 1 and message in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(directory=tmp_path)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_bad_usage():
    assert run_post("one", "two").returncode == 2


# ------------------------------------------------------------------------------
# Sample run of vm_top on sky130 at tt
# ------------------------------------------------------------------------------
def test_sample_through_signoff_dir(tmp_path):
    (tmp_path / ac.DATA_FILE).write_bytes(SAMPLE.read_bytes())
    figures = post_script.printed(run_post(directory=tmp_path))
    assert set(figures) == {"gain_db", "bw_ghz"}
    assert 2.0 < figures["bw_ghz"] < 3.0
    assert figures["gain_db"] == pytest.approx(-10.3, abs=0.1)
