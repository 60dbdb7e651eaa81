# ------------------------------------------------------------------------------
# test_measure_quad_bench.py  quad bench of vm_top and its post script
# ------------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

import numpy as np
import pytest

import bench_run
import post_script

from pegsize.measure import quad

ROOT   = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "measure" / "quad_sky130_tt.dat"
FREQ   = np.linspace(0.7e9, 2.0e9, 14)
HEADER = " frequency         vci               vcq               vout              vout             "

PHASE_LIMIT_DEG = 3.0
AMP_LIMIT_DB    = 0.5


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def gains(phase_deg=0.0, amp_db=0.0, freq=FREQ):
    """HI with a delay and a slope, and HQ leading it by 90 deg plus the given errors."""
    i = np.exp(-2j * np.pi * freq * 80e-12) * (0.2 - 0.04 * freq / 2e9)
    q = i * 10 ** (-np.asarray(amp_db) / 20) * np.exp(1j * np.radians(quad.TOP_QUADRATURE_DEG + np.asarray(phase_deg)))
    return i, q


def outputs(i, q, feedthrough=0.03 - 0.02j):
    """Output at each setting, with a feedthrough common to all four."""
    return {(1.0, 0.0): feedthrough + i, (-1.0, 0.0): feedthrough - i,
            (0.0, 1.0): feedthrough + q, (0.0, -1.0): feedthrough - q}


def block(setting, vout, freq=FREQ):
    rows = [HEADER]
    for point, value in zip(freq, np.broadcast_to(vout, np.shape(freq))):
        fields = [point, setting[0], setting[1], value.real, value.imag]
        rows.append(" " + " ".join(f"{field: .10e}" for field in fields) + " ")
    return rows


def write_bench(path, responses, order=quad.SETTINGS, freq=FREQ):
    """One block a setting, each under its own header, as appendwrite leaves them."""
    lines = []
    for setting in order:
        lines += block(setting, responses[setting], freq)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(*arguments, directory=None):
    return post_script.run_post("quad", *arguments, directory=directory)


def measured(tmp_path, responses, **options):
    return post_script.printed(run_post(write_bench(tmp_path / "quad.dat", responses, **options)))


# ------------------------------------------------------------------------------
# Second method: swapped and scaled pairs
# ------------------------------------------------------------------------------
def test_swapped_pair_reads_the_sense(tmp_path):
    i, q = gains()
    figures = measured(tmp_path, outputs(q, i))
    assert figures["phase_err_deg"] == pytest.approx(180.0, abs=1e-4)
    assert abs(figures["phase_1ghz_deg"]) == pytest.approx(180.0, abs=1e-4)
    assert figures["amp_imb_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("i_scale, q_scale, ratio", [(2.0, 1.0, 6.0206), (1.0, 2.0, -6.0206)])
def test_pair_scaled_by_two(tmp_path, i_scale, q_scale, ratio):
    i, q = gains()
    figures = measured(tmp_path, outputs(i_scale * i, q_scale * q))
    assert figures["amp_imb_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["ratio_1ghz_db"] == pytest.approx(ratio, abs=1e-4)
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=1e-4)


def test_feedthrough_cancels(tmp_path):
    i, q = gains(phase_deg=1.0, amp_db=0.2)
    plain = measured(tmp_path, outputs(i, q, feedthrough=0.0))
    loaded = measured(tmp_path, outputs(i, q, feedthrough=0.5 + 0.4j))
    assert loaded == pytest.approx(plain, abs=1e-4)
    assert plain["phase_err_deg"] == pytest.approx(1.0, abs=1e-4)


# ------------------------------------------------------------------------------
# Hand calculation at one point
# ------------------------------------------------------------------------------
# The four outputs are held flat over the sweep, so every point is this one.
# HI = (a - b)/2 = 0.28 + 0.11j and HQ = (c - d)/2 = -0.10 + 0.27j, so HQ leads
# HI by 110.323 - 21.448 = 88.875 deg (error 1.125 deg), and
# |HI|/|HQ| = 0.30083/0.28792 (+0.381 dB).
def test_hand_calculation(tmp_path):
    a, b = 0.30 + 0.10j, -0.26 - 0.12j
    c, d = -0.09 + 0.29j, 0.11 - 0.25j
    responses = {(1.0, 0.0): a, (-1.0, 0.0): b, (0.0, 1.0): c, (0.0, -1.0): d}
    figures = measured(tmp_path, responses)

    angle_i = math.degrees(math.atan2(0.11, 0.28))
    angle_q = math.degrees(math.atan2(0.27, -0.10))
    ratio = 20 * math.log10(math.hypot(0.28, 0.11) / math.hypot(-0.10, 0.27))
    assert angle_q - angle_i == pytest.approx(88.875, abs=1e-3)
    assert figures["phase_err_deg"] == pytest.approx(abs(angle_q - angle_i - 90.0), abs=1e-4)
    assert figures["amp_imb_db"] == pytest.approx(ratio, abs=1e-4)
    assert figures["ratio_1ghz_db"] == pytest.approx(ratio, abs=1e-4)
    assert figures["phase_1ghz_deg"] == pytest.approx(-1.125, abs=1e-3)
    assert ratio == pytest.approx(0.381, abs=1e-3)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase_deg, past", [(3.01, True), (2.99, False), (-3.01, True)])
def test_phase_near_limit(tmp_path, phase_deg, past):
    figures = measured(tmp_path, outputs(*gains(phase_deg=phase_deg)))
    assert figures["phase_err_deg"] == pytest.approx(abs(phase_deg), abs=1e-4)
    assert (figures["phase_err_deg"] > PHASE_LIMIT_DEG) == past


@pytest.mark.parametrize("amp_db, past", [(0.51, True), (0.49, False), (-0.51, True)])
def test_amplitude_near_limit(tmp_path, amp_db, past):
    figures = measured(tmp_path, outputs(*gains(amp_db=amp_db)))
    assert figures["amp_imb_db"] == pytest.approx(abs(amp_db), abs=1e-4)
    assert (figures["amp_imb_db"] > AMP_LIMIT_DB) == past


# ------------------------------------------------------------------------------
# Worst over the band and the ratio at 1 GHz
# ------------------------------------------------------------------------------
def edges(first, last):
    errors = np.zeros(FREQ.size)
    errors[0], errors[-1] = first, last
    return errors


@pytest.mark.parametrize("first, last", [(1.0, 2.0), (2.0, 1.0), (1.0, -2.0)])
def test_worst_phase_at_either_end(tmp_path, first, last):
    figures = measured(tmp_path, outputs(*gains(phase_deg=edges(first, last))))
    assert figures["phase_err_deg"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("first, last", [(0.1, 0.3), (0.3, 0.1), (-0.3, 0.1)])
def test_worst_amplitude_at_either_end(tmp_path, first, last):
    figures = measured(tmp_path, outputs(*gains(amp_db=edges(first, last))))
    assert figures["amp_imb_db"] == pytest.approx(0.3, abs=1e-4)
    assert figures["ratio_1ghz_db"] == pytest.approx(0.0, abs=1e-4)


# With 15 points 1 GHz falls between two of them, and the ratio rises as
# 1 dB per 1.3 GHz from 0.7 GHz, so 0.3/1.3 dB is read there.
def test_ratio_interpolated_at_1_ghz(tmp_path):
    freq = np.linspace(0.7e9, 2.0e9, 15)
    assert not np.any(np.isclose(freq, 1e9))
    i, q = gains(amp_db=(freq - 0.7e9) / 1.3e9, freq=freq)
    figures = measured(tmp_path, outputs(i, q), freq=freq)
    assert figures["ratio_1ghz_db"] == pytest.approx(0.3 / 1.3, abs=1e-4)
    assert figures["amp_imb_db"] == pytest.approx(1.0, abs=1e-4)


def test_order_of_blocks_does_not_matter(tmp_path):
    i, q = gains(phase_deg=edges(0.5, 1.5), amp_db=0.2)
    plain = measured(tmp_path, outputs(i, q))
    reordered = measured(tmp_path, outputs(i, q), order=quad.SETTINGS[::-1])
    assert reordered == plain


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def spoil_file(tmp_path, edit, responses=None):
    path = write_bench(tmp_path / "quad.dat", responses or outputs(*gains()))
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n" if lines else "")
    return run_post(path)


def missing_setting(lines):
    del lines[45:60]


def repeated_adjacent(lines):
    lines[15:30] = lines[0:15]


def repeated_apart(lines):
    lines[45:60] = lines[0:15]


def off_list(lines):
    lines[16] = lines[16].replace("-1.0000000000e+00", " 5.0000000000e-01", 1)


def garbled(lines):
    lines[20] = lines[20].replace("e", "q", 1)


def not_finite(lines):
    fields = lines[20].split()
    fields[3] = "nan"
    lines[20] = " ".join(fields)


def short_row(lines):
    lines[20] = lines[20].rsplit(None, 1)[0]


def other_header(lines):
    lines[30] = HEADER.replace("vcq", "vcx")


def emptied(lines):
    lines.clear()


def point_dropped(lines):
    del lines[40]


def point_moved(lines):
    lines[36] = lines[36].replace("1.2000000000e+09", "1.2500000000e+09", 1)


@pytest.mark.parametrize("edit, message", [
    (missing_setting,   "1 settings missing: (0, -1)"),
    (repeated_adjacent, ":17: setting (1, 0) repeated, first at line 2"),
    (repeated_apart,    ":47: setting (1, 0) repeated, first at line 2"),
    (off_list,          ":17: setting (0.5, 0) is none of"),
    (garbled,           ":21: not a number"),
    (not_finite,        ":21: value not finite"),
    (short_row,         ":21: 4 columns, expected 5"),
    (other_header,      ":31: header"),
    (emptied,           ":1: file is empty"),
    (point_dropped,     ":32: sweep of (0, 1) (13 points"),
    (point_moved,       ":32: sweep of (0, 1) (14 points"),
])
def test_spoiled_file_fails(tmp_path, edit, message):
    result = spoil_file(tmp_path, edit)
    assert result.returncode == 1 and message in result.stderr


@pytest.mark.parametrize("freq, message", [(np.linspace(0.7e9, 2.0e9, 13), "at least 14"),
                                           (np.linspace(0.7e9, 1.9e9, 14), "does not cover"),
                                           (np.linspace(0.8e9, 2.0e9, 14), "does not cover")])
def test_short_sweep_fails(tmp_path, freq, message):
    result = run_post(write_bench(tmp_path / "quad.dat", outputs(*gains(freq=freq)), freq=freq))
    assert result.returncode == 1 and message in result.stderr


def test_zero_gain_fails(tmp_path):
    i, _ = gains()
    result = run_post(write_bench(tmp_path / "quad.dat", outputs(i, 0 * i)))
    assert result.returncode == 1 and "zero magnitude" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(directory=tmp_path)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_missing_signoff_dir_fails():
    result = run_post()
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# ------------------------------------------------------------------------------
# Sample run of vm_top on sky130 at tt
# ------------------------------------------------------------------------------
# The schematic is exactly symmetric, so the feedthrough of the sample is zero
# and the ratio at 1 GHz is a fraction of a millidecibel.
def test_sample_through_signoff_dir(tmp_path):
    (tmp_path / quad.DATA_FILE).write_bytes(SAMPLE.read_bytes())
    figures = post_script.printed(run_post(directory=tmp_path))
    assert set(figures) == {"phase_err_deg", "amp_imb_db", "ratio_1ghz_db", "phase_1ghz_deg"}
    assert 1.0 < figures["phase_err_deg"] < PHASE_LIMIT_DEG
    assert figures["amp_imb_db"] < 0.01
    assert abs(figures["ratio_1ghz_db"]) < 0.001


# ------------------------------------------------------------------------------
# Sense of vm_top through ngspice
# ------------------------------------------------------------------------------
@pytest.mark.slow
def test_sense_of_vm_top_at_tt(built_design, tmp_path):
    built_design("sky130")
    bench_run.run_bench("sky130", "tt", "quad", tmp_path / "quad")

    freq, responses = quad.read_bench(tmp_path / "quad" / quad.DATA_FILE)
    i, q = quad.gain_vectors(responses)
    at_1_ghz = np.argmin(np.abs(freq - 1e9))
    lead = math.degrees(cmath.phase(q[at_1_ghz] / i[at_1_ghz]))
    assert lead == pytest.approx(quad.TOP_QUADRATURE_DEG, abs=PHASE_LIMIT_DEG)
    assert freq.size == 14
