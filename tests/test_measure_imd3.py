# ------------------------------------------------------------------------------
# test_measure_imd3.py  two-tone IMD3 by coherent FFT
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import post_script

from pegsize.measure import imd3

LOW, HIGH = imd3.TONES_HZ
STEP      = 10e-12
START     = 100e-9
AMPLITUDE = 0.025
LIMIT_DBC = -40.0
DRIVE_VPP = 0.2


# ------------------------------------------------------------------------------
# Synthetic bench
# ------------------------------------------------------------------------------
def times(window=imd3.WINDOW_S, step=STEP):
    return START + np.arange(round(window / step) + 1) * step


def two_tone(time, amplitude=AMPLITUDE, low=LOW, high=HIGH):
    return amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))


def write(path, vout, vin, time, vgi=None, vgq=None):
    """imd3_tran.dat as the bench leaves it; the Gilbert inputs default to the
    input scaled to 0.2 Vpp."""
    scale = DRIVE_VPP / np.ptp(vin)
    vgi = vin * scale if vgi is None else vgi
    vgq = vin * scale if vgq is None else vgq
    lines = [" time              vout              vgi               vgq               vin              "]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) + " " for row in zip(time, vout, vgi, vgq, vin)]
    path.write_text("\n".join(lines) + "\n")
    return path


def cubic(time, a1=1.0, a3=-8.0, amplitude=AMPLITUDE):
    vin = two_tone(time, amplitude)
    return a1 * vin + a3 * vin ** 3, vin


def run_post(*arguments, directory=None):
    return post_script.run_post("imd3", *arguments, directory=directory)


def measured(path):
    return post_script.printed(run_post(path))


# ------------------------------------------------------------------------------
# Second method: analytic cubic
# ------------------------------------------------------------------------------
# For y = a1 x + a3 x^3 and two tones of amplitude A, each IM3 product is
# 3/4 a3 A^3 and each tone a1 A + 9/4 a3 A^3. With a1 = 1, a3 = -8 and
# A = 25 mV: 9.375e-5 against 0.0247188, so -48.42 dBc.
def cubic_dbc(a1, a3, amplitude):
    product = 0.75 * abs(a3) * amplitude ** 3
    tone = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    return 20 * math.log10(product / tone)


def test_analytic_cubic(tmp_path):
    expected = cubic_dbc(1.0, -8.0, AMPLITUDE)
    assert expected == pytest.approx(-48.42, abs=0.01)

    time = times()
    figures = measured(write(tmp_path / imd3.DATA_FILE, *cubic(time), time))
    assert figures["imd3_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_low_dbc"] == pytest.approx(figures["im3_high_dbc"], abs=0.01)


# A cubic twice as strong raises IM3 by 6 dB, and twice the amplitude by 12 dB,
# each a little more through the tones' own compression.
@pytest.mark.parametrize("a3, amplitude", [(-16.0, AMPLITUDE), (-8.0, 2 * AMPLITUDE)])
def test_cubic_scaling(tmp_path, a3, amplitude):
    time = times()
    base = measured(write(tmp_path / "base.dat", *cubic(time), time))
    raised = measured(write(tmp_path / "raised.dat", *cubic(time, a3=a3, amplitude=amplitude), time))
    rise = cubic_dbc(1.0, a3, amplitude) - cubic_dbc(1.0, -8.0, AMPLITUDE)
    assert rise == pytest.approx(6.12 if a3 == -16.0 else 12.34, abs=0.01)
    assert raised["imd3_dbc"] - base["imd3_dbc"] == pytest.approx(rise, abs=0.1)


# ------------------------------------------------------------------------------
# Worst product, weaker tone, least drive
# ------------------------------------------------------------------------------
def record_with(low_product, high_product, low_tone=0.1, high_tone=0.1):
    time = times()
    vout = (low_tone * np.sin(2 * np.pi * LOW * time) + high_tone * np.sin(2 * np.pi * HIGH * time)
            + low_product * np.sin(2 * np.pi * (2 * LOW - HIGH) * time)
            + high_product * np.sin(2 * np.pi * (2 * HIGH - LOW) * time))
    return vout, two_tone(time), time


@pytest.mark.parametrize("low_product, high_product", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_worst_product_either_side(tmp_path, low_product, high_product):
    figures = measured(write(tmp_path / imd3.DATA_FILE, *record_with(low_product, high_product)))
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.1), abs=1e-3)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(low_product / 0.1), abs=1e-3)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(high_product / 0.1), abs=1e-3)


@pytest.mark.parametrize("low_tone, high_tone", [(0.1, 0.05), (0.05, 0.1)])
def test_against_the_weaker_tone(tmp_path, low_tone, high_tone):
    vout, vin, time = record_with(1e-3, 1e-3, low_tone, high_tone)
    figures = measured(write(tmp_path / imd3.DATA_FILE, vout, vin, time))
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.05), abs=1e-3)


@pytest.mark.parametrize("scale_i, scale_q", [(1.0, 0.9), (0.9, 1.0)])
def test_least_drive(tmp_path, scale_i, scale_q):
    time = times()
    vout, vin = cubic(time)
    drive = vin * DRIVE_VPP / np.ptp(vin)
    figures = measured(write(tmp_path / imd3.DATA_FILE, vout, vin, time, drive * scale_i, drive * scale_q))
    assert figures["drive_vpp"] == pytest.approx(0.9 * DRIVE_VPP, rel=1e-6)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level_dbc, past", [(-39.9, True), (-40.1, False)])
def test_imd3_near_limit(tmp_path, level_dbc, past):
    product = 0.1 * 10 ** (level_dbc / 20)
    figures = measured(write(tmp_path / imd3.DATA_FILE, *record_with(product, product / 2)))
    assert figures["imd3_dbc"] == pytest.approx(level_dbc, abs=1e-3)
    assert (figures["imd3_dbc"] > LIMIT_DBC) == past


@pytest.mark.parametrize("swing, past", [(0.199, True), (0.201, False)])
def test_drive_near_limit(tmp_path, swing, past):
    time = times()
    vout, vin = cubic(time)
    drive = vin * swing / np.ptp(vin)
    figures = measured(write(tmp_path / imd3.DATA_FILE, vout, vin, time, drive, drive))
    assert figures["drive_vpp"] == pytest.approx(swing, rel=1e-6)
    assert (figures["drive_vpp"] < DRIVE_VPP) == past


# ------------------------------------------------------------------------------
# Records that are not coherent
# ------------------------------------------------------------------------------
def test_tone_off_its_bin_fails(tmp_path):
    time = times()
    vin = two_tone(time, high=1006e6)
    result = run_post(write(tmp_path / imd3.DATA_FILE, vin, vin, time))
    assert result.returncode == 1 and "input record" in result.stderr and "off its bin" in result.stderr


def test_short_record_fails(tmp_path):
    time = times(window=150e-9)
    vout, vin = cubic(time)
    result = run_post(write(tmp_path / imd3.DATA_FILE, vout, vin, time))
    assert result.returncode == 1 and "the window is 200 ns" in result.stderr


def test_long_record_fails(tmp_path):
    time = times(window=400e-9)
    vout, vin = cubic(time)
    result = run_post(write(tmp_path / imd3.DATA_FILE, vout, vin, time))
    assert result.returncode == 1 and "the window is 200 ns" in result.stderr


def test_uneven_steps_fail(tmp_path):
    time = times()
    time[700] += 0.4 * STEP
    vout, vin = cubic(time)
    result = run_post(write(tmp_path / imd3.DATA_FILE, vout, vin, time))
    assert result.returncode == 1 and "not uniform" in result.stderr


def test_missing_tone_fails(tmp_path):
    time = times()
    vin = AMPLITUDE * np.sin(2 * np.pi * LOW * time)
    result = run_post(write(tmp_path / imd3.DATA_FILE, vin, vin, time))
    assert result.returncode == 1 and "no line at 1005 MHz" in result.stderr


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    result = run_post(directory=tmp_path)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_missing_signoff_dir_fails():
    result = run_post()
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


def test_through_signoff_dir(tmp_path):
    time = times()
    write(tmp_path / imd3.DATA_FILE, *cubic(time), time)
    figures = post_script.printed(run_post(directory=tmp_path))
    assert figures["imd3_dbc"] == pytest.approx(-48.42, abs=0.1)


@pytest.mark.parametrize("line, edit, message", [
    (300, lambda text: text.replace("e", "q", 1), ":301: not a number"),
    (300, lambda text: text.rsplit(None, 1)[0], ":301: 4 columns, expected 5"),
    (0, lambda text: text.replace("vgq", "vgx"), ":1: header"),
    (300, lambda text: " ".join(text.split()[:2] + ["nan"] + text.split()[3:]), ":301: value not finite"),
])
def test_garbled_input_fails(tmp_path, line, edit, message):
    time = times()
    path = write(tmp_path / imd3.DATA_FILE, *cubic(time), time)
    lines = path.read_text().splitlines()
    lines[line] = edit(lines[line])
    path.write_text("\n".join(lines) + "\n")
    result = run_post(path)
    assert result.returncode == 1 and message in result.stderr
