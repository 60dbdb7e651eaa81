# ------------------------------------------------------------------------------
# test_measure_quad.py  quadrature figures and the ppfq post script
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import post_script

from pegsize.measure import quad
from pegsize.measure.ppfq import HEADER

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQ  = np.linspace(0.7e9, 2.0e9, 27)

PHASE_LIMIT_DEG = 2.5
AMP_LIMIT_DB    = 0.3


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def pair(phase_deg=0.0, amp_db=0.0, freq=FREQ):
    """I with a delay, and Q leading it by 90 deg plus the given errors."""
    i = np.exp(-1j * 2 * np.pi * freq * 50e-12) * (1.0 - 0.1 * freq / 2e9)
    q = i * 10 ** (-np.asarray(amp_db) / 20) * np.exp(1j * np.radians(quad.QUADRATURE_DEG + np.asarray(phase_deg)))
    return i, q


def write_bench(path, freq, i, q):
    outputs = [i / 2, q / 2, -i / 2, -q / 2]
    lines = [" ".join(HEADER)]
    for row in range(len(freq)):
        fields = [freq[row]] + [part for vector in outputs for part in (vector[row].real, vector[row].imag)]
        lines.append(" ".join(f"{value:.10e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(*arguments, directory=None):
    return post_script.run_post("ppfq", *arguments, directory=directory)


# ------------------------------------------------------------------------------
# Second method: swapped and scaled pairs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase_deg, reading", [(0.0, 180.0), (1.0, 179.0), (-1.0, 179.0)])
def test_swapped_pair_reads_180_deg(phase_deg, reading):
    i, q = pair(phase_deg=phase_deg)
    assert quad.phase_error_deg(FREQ, q, i) == pytest.approx(reading, abs=1e-9)


def test_scaled_pair():
    i, _ = pair()
    q = 1.1j * i
    assert quad.amplitude_imbalance_db(FREQ, i, q) == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert quad.phase_error_deg(FREQ, i, q) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase_deg, past", [(2.51, True), (2.49, False), (-2.51, True)])
def test_phase_near_limit(tmp_path, phase_deg, past):
    figures = post_script.printed(run_post(write_bench(tmp_path / "ppfq.dat", FREQ, *pair(phase_deg=phase_deg))))
    assert figures["phase_err_deg"] == pytest.approx(abs(phase_deg), abs=1e-4)
    assert (figures["phase_err_deg"] > PHASE_LIMIT_DEG) == past


@pytest.mark.parametrize("amp_db, past", [(0.31, True), (0.29, False), (-0.31, True)])
def test_amplitude_near_limit(tmp_path, amp_db, past):
    figures = post_script.printed(run_post(write_bench(tmp_path / "ppfq.dat", FREQ, *pair(amp_db=amp_db))))
    assert figures["amp_imb_db"] == pytest.approx(abs(amp_db), abs=1e-4)
    assert (figures["amp_imb_db"] > AMP_LIMIT_DB) == past


# ------------------------------------------------------------------------------
# Worst over the band
# ------------------------------------------------------------------------------
def edges(first, last):
    errors = np.zeros(FREQ.size)
    errors[0], errors[-1] = first, last
    return errors


@pytest.mark.parametrize("first, last", [(1.0, 2.0), (2.0, 1.0), (-2.0, 1.0)])
def test_worst_phase_at_either_end(first, last):
    i, q = pair(phase_deg=edges(first, last))
    assert quad.phase_error_deg(FREQ, i, q) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.1, 0.2), (0.2, 0.1), (0.1, -0.2)])
def test_worst_amplitude_at_either_end(first, last):
    i, q = pair(amp_db=edges(first, last))
    assert quad.amplitude_imbalance_db(FREQ, i, q) == pytest.approx(0.2, abs=1e-9)


def test_droop_interpolated():
    freq = np.linspace(0.7e9, 2.0e9, 20)
    total = 3.0 - freq / 1e9
    i = total / (1 + 1j)
    assert quad.sum_droop_db(freq, i, 1j * i) == pytest.approx(20 * math.log10(2.0), abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("freq, i, q", [
    (FREQ, pair()[0][:-1], pair()[1]),
    (FREQ, np.zeros(FREQ.size), pair()[1]),
    (FREQ[::-1], *pair()),
])
def test_quad_rejects(freq, i, q):
    with pytest.raises(quad.QuadError):
        quad.phase_error_deg(freq, i, q)


def garble(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")


def nan(path):
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3] + ["nan"] + lines[5].split()[4:])
    path.write_text("\n".join(lines) + "\n")


def short_row(path):
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [(garble, "not a number"), (nan, "not finite"),
                                            (short_row, "columns")])
def test_spoiled_file_fails(tmp_path, spoil, message):
    path = write_bench(tmp_path / "ppfq.dat", FREQ, *pair())
    spoil(path)
    result = run_post(path)
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("freq, message", [(np.linspace(0.7e9, 2.0e9, 13), "at least 14"),
                                           (np.linspace(0.7e9, 1.9e9, 27), "does not cover")])
def test_short_sweep_fails(tmp_path, freq, message):
    result = run_post(write_bench(tmp_path / "ppfq.dat", freq, *pair(freq=freq)))
    assert result.returncode != 0 and message in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(directory=tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr


def test_missing_signoff_dir_fails():
    result = run_post()
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# ------------------------------------------------------------------------------
# End to end through ngspice
# ------------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_rc_network_through_ngspice(tmp_path):
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    subprocess.run(["ngspice", "-b", str(CASES / "rc_quad.sp")], cwd=tmp_path, env=environment,
                   capture_output=True, check=True, timeout=60)
    figures = post_script.printed(run_post(directory=tmp_path))

    # RC-CR pair keeps exactly 90 deg, and I + Q follows the loaded source node
    resistance, capacitance, source = 100.0, 1e-12, 50.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    node = [abs(load / (load + source)) for load in
            ((resistance + 1 / (2j * math.pi * f * capacitance)) / 2 for f in (1e9, 2e9))]
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["amp_imb_db"] == pytest.approx(20 * math.log10(corner / 0.7e9), abs=1e-3)
    assert figures["droop_db"] == pytest.approx(20 * math.log10(node[0] / node[1]), abs=1e-3)
