# ------------------------------------------------------------------------------
# test_measure_bbbw.py  control bandwidth from carrier sidebands
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import post_script

from pegsize.measure import bbbw

CARRIER  = bbbw.CARRIER_HZ
TONES    = bbbw.TONES_HZ
STEP     = 10e-12
WINDOW   = 100e-9
START    = 150e-9
VCI      = 0.24
VCI_STEP = 0.0048
TONE     = 0.0096
CARRIER_AMPLITUDE = 0.005
SLOPE    = 0.42
LIMIT_MHZ = 50.0


# ------------------------------------------------------------------------------
# Synthetic bench
# ------------------------------------------------------------------------------
def rf_gain(frequency, pole_hz=3e9):
    """RF gain with a gentle slope over the sidebands."""
    return 0.18 * np.exp(2.8j) / (1 + 1j * np.asarray(frequency) / pole_hz)


def single_pole(pole_hz):
    return lambda tone: 1 / (1 + 1j * tone / pole_hz)


def flat(tone):
    return 1.0


def write_ac(path, gain=rf_gain, slope=SLOPE, skip=(), settings=(0.49, 0.51, 0.5)):
    """The three blocks of bbbw_ac.dat, the sweep on the sidebands' 10 MHz grid."""
    header = " frequency         ki                vci               vout              vout             "
    direction = gain(CARRIER) / abs(gain(CARRIER))
    lines = []
    for ki in settings:
        vci = VCI + (ki - 0.5) / 0.01 * VCI_STEP
        frequencies = np.linspace(1.0e9, 1.4e9, 41) if ki == 0.5 else [CARRIER]
        lines.append(header)
        for frequency in frequencies:
            if any(abs(frequency - skipped) < 1 for skipped in skip):
                continue
            value = gain(frequency) if ki == 0.5 else gain(CARRIER) + (vci - VCI) * slope * direction
            fields = [frequency, ki, vci, value.real, value.imag]
            lines.append(" " + " ".join(f"{field: .10e}" for field in fields) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_tran(path, control=flat, gain=rf_gain, scale=1.0, window=WINDOW, step=STEP, tones=TONES,
               carrier=CARRIER, times=None):
    """Carrier, control and output records as the bench leaves them, with the
    sidebands that a control transfer `control` and the RF gain give."""
    time = START + np.arange(round(window / step) + 1) * step if times is None else times
    vrf = CARRIER_AMPLITUDE * np.sin(2 * np.pi * carrier * time)
    vctl = VCI + TONE * sum(np.sin(2 * np.pi * tone * time) for tone in tones)
    vout = CARRIER_AMPLITUDE * abs(gain(carrier)) * np.sin(2 * np.pi * carrier * time)
    for tone in tones:
        sideband = CARRIER_AMPLITUDE * SLOPE * TONE / 2 * scale * abs(control(tone))
        vout += sideband * abs(gain(carrier + tone)) / abs(gain(carrier)) \
            * np.cos(2 * np.pi * (carrier + tone) * time)
        vout -= sideband * abs(gain(carrier - tone)) / abs(gain(carrier)) \
            * np.cos(2 * np.pi * (carrier - tone) * time)
    lines = [" time              vout              vctl              vrf              "]
    lines += [f" {a: .10e} {b: .10e} {c: .10e} {d: .10e} " for a, b, c, d in zip(time, vout, vctl, vrf)]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench(tmp_path, ac=None, **options):
    write_ac(tmp_path / bbbw.AC_FILE, **(ac or {}))
    return write_tran(tmp_path / bbbw.TRAN_FILE, **options)


def run_post(*arguments, directory=None):
    return post_script.run_post("bbbw", *arguments, directory=directory)


def measured(tmp_path, **options):
    return post_script.printed(run_post(bench(tmp_path, **options)))


def figures_of(result):
    """Figures of a run whose stdout may also hold the lower-bound note."""
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("bbbw: ")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ------------------------------------------------------------------------------
# Second method: synthetic poles and a flat response
# ------------------------------------------------------------------------------
def test_single_pole_at_30_mhz(tmp_path):
    figures = measured(tmp_path, control=single_pole(30e6))
    assert figures["bw_mhz"] == pytest.approx(30.0, rel=0.10)
    assert figures["bw_bound"] == 0.0


def test_flat_response_is_a_lower_bound(tmp_path):
    result = run_post(bench(tmp_path))
    figures = figures_of(result)
    assert figures["bw_mhz"] == pytest.approx(400.0)
    assert figures["bw_bound"] == 1.0
    assert "lower bound" in result.stdout
    for tone in TONES[1:]:
        assert figures[f"sb{tone / 1e6:.0f}_db"] == pytest.approx(0.0, abs=1e-3)


def test_pole_below_50_mhz_fails_the_row(tmp_path):
    figures = measured(tmp_path, control=single_pole(40e6))
    assert figures["bw_mhz"] < LIMIT_MHZ
    assert figures["bw_mhz"] == pytest.approx(37.4, abs=0.1)


# Each sideband is divided by the RF gain at its own frequency, so a steep RF
# slope with a flat control path stays a lower bound.
def test_rf_slope_is_divided_out(tmp_path):
    steep = lambda frequency: rf_gain(frequency, pole_hz=0.5e9) ** 2 / 0.18
    assert 20 * math.log10(abs(steep(1.4e9)) / abs(steep(1.01e9))) < -3.0
    figures = figures_of(run_post(bench(tmp_path, ac={"gain": steep}, gain=steep)))
    assert figures["bw_bound"] == 1.0
    assert figures["sb400_db"] == pytest.approx(0.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Hand calculation of the interpolation
# ------------------------------------------------------------------------------
# 50 MHz at -2 dB (0.79433) and 100 MHz at -4 dB (0.63096): the 0.70795 target
# lies 0.08638/0.16337 = 0.52875 of the way, so 50 x 2^0.52875 = 72.134 MHz.
def test_interpolation_by_hand():
    found, bound = bbbw.bandwidth(TONES, [0.0, -2.0, -4.0, -6.0, -8.0])
    assert found / 1e6 == pytest.approx(72.134, abs=1e-3)
    assert not bound


@pytest.mark.parametrize("levels, low, high", [([0.0, -2.9, -3.1, -3.2, -4.0], 50e6, 100e6),
                                               ([0.0, -3.1, -2.9, -3.2, -4.0], 10e6, 50e6),
                                               ([0.0, -1.0, -2.0, -2.5, -3.1], 200e6, 400e6)])
def test_first_crossing_is_taken(levels, low, high):
    found, bound = bbbw.bandwidth(TONES, levels)
    assert low < found < high and not bound


# The levels are taken against the first tone, whatever its own level.
def test_levels_against_the_first_tone():
    assert bbbw.bandwidth(TONES, [5.0, 3.0, 1.0, -1.0, -3.0]) == bbbw.bandwidth(TONES, [0.0, -2.0, -4.0, -6.0, -8.0])


@pytest.mark.parametrize("drop, bound", [(-3.01, False), (-2.99, True)])
def test_drop_near_3_db(drop, bound):
    found, is_bound = bbbw.bandwidth(TONES, [0.0, 0.0, 0.0, 0.0, drop])
    assert is_bound == bound
    assert (found < 400e6) != bound


# ------------------------------------------------------------------------------
# Limit of the row
# ------------------------------------------------------------------------------
# Levels that put the crossing just either side of 50 MHz: the 50 MHz tone at
# exactly -3 dB less or more a little, with 100 MHz well down.
@pytest.mark.parametrize("level, past", [(-3.02, True), (-2.98, False)])
def test_crossing_near_the_limit(level, past):
    found, _ = bbbw.bandwidth(TONES, [0.0, level, -9.0, -12.0, -15.0])
    assert (found / 1e6 < LIMIT_MHZ) == past
    assert found / 1e6 == pytest.approx(LIMIT_MHZ, rel=0.01)


# ------------------------------------------------------------------------------
# FFT scale against the AC slope
# ------------------------------------------------------------------------------
def flat_gain(frequency):
    return 0.18 * np.exp(2.8j) * np.ones_like(np.asarray(frequency, dtype=float))


def test_sideband_matches_the_slope(tmp_path):
    figures = figures_of(run_post(bench(tmp_path, ac={"gain": flat_gain}, gain=flat_gain)))
    assert figures["slope_err_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["usb10_dbc"] == pytest.approx(
        20 * math.log10(SLOPE * TONE / 2 / abs(flat_gain(CARRIER))), abs=1e-3)


@pytest.mark.parametrize("scale_db, fails", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False),
                                             (6.02, True), (-6.02, True)])
def test_sideband_scale_against_the_slope(tmp_path, scale_db, fails):
    path = bench(tmp_path, ac={"gain": flat_gain}, gain=flat_gain, scale=10 ** (scale_db / 20))
    result = run_post(path)
    assert (result.returncode == 1) == fails
    if fails:
        assert "from the AC slope" in result.stderr
    else:
        assert figures_of(result)["slope_err_db"] == pytest.approx(scale_db, abs=1e-3)


# ------------------------------------------------------------------------------
# Records that are not coherent
# ------------------------------------------------------------------------------
def test_window_off_the_grid_fails(tmp_path):
    result = run_post(bench(tmp_path, window=105e-9))
    assert result.returncode == 1 and "not a whole number" in result.stderr


def test_tone_off_its_bin_fails(tmp_path):
    tones = (10e6, 53e6, 100e6, 200e6, 400e6)
    result = run_post(bench(tmp_path, tones=tones))
    assert result.returncode == 1 and "control record" in result.stderr and "off its bin" in result.stderr


def test_carrier_off_its_bin_fails(tmp_path):
    result = run_post(bench(tmp_path, carrier=1.003e9))
    assert result.returncode == 1 and "RF record" in result.stderr


def test_missing_tone_fails(tmp_path):
    result = run_post(bench(tmp_path, tones=TONES[:-1]))
    assert result.returncode == 1 and "no line" in result.stderr


def test_uneven_steps_fail(tmp_path):
    times = START + np.arange(10001) * STEP
    times[500] += 0.3 * STEP
    result = run_post(bench(tmp_path, times=times))
    assert result.returncode == 1 and "not uniform" in result.stderr


def test_coarse_step_fails(tmp_path):
    result = run_post(bench(tmp_path, step=500e-12))
    assert result.returncode == 1 and "Nyquist" in result.stderr


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_tran_fails(tmp_path):
    result = run_post(directory=tmp_path)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_missing_ac_fails(tmp_path):
    path = bench(tmp_path)
    (tmp_path / bbbw.AC_FILE).unlink()
    result = run_post(path)
    assert result.returncode == 1 and "bbbw_ac.dat: no such file" in result.stderr


def test_missing_signoff_dir_fails():
    result = run_post()
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


def test_through_signoff_dir(tmp_path):
    bench(tmp_path, control=single_pole(100e6))
    figures = post_script.printed(run_post(directory=tmp_path))
    assert figures["bw_mhz"] == pytest.approx(100.0, rel=0.10)


def garble(path, line, edit):
    lines = path.read_text().splitlines()
    lines[line] = edit(lines[line])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, line, edit, message", [
    (bbbw.TRAN_FILE, 200, lambda text: text.replace("e", "q", 1), ":201: not a number"),
    (bbbw.TRAN_FILE, 200, lambda text: text.rsplit(None, 1)[0], ":201: 3 columns, expected 4"),
    (bbbw.TRAN_FILE, 0, lambda text: text.replace("vctl", "vcq"), ":1: header"),
    (bbbw.AC_FILE, 1, lambda text: text.replace("e", "q", 1), ":2: not a number"),
    (bbbw.AC_FILE, 1, lambda text: text.replace(" 4.9000000000e-01", " 4.0000000000e-01", 1),
     ":2: ki 0.4 is none of"),
])
def test_garbled_input_fails(tmp_path, name, line, edit, message):
    path = bench(tmp_path)
    garble(tmp_path / name, line, edit)
    result = run_post(path)
    assert result.returncode == 1 and message in result.stderr


def test_missing_slope_point_fails(tmp_path):
    result = run_post(bench(tmp_path, ac={"settings": (0.49, 0.5)}))
    assert result.returncode == 1 and "no AC point at ki 0.51" in result.stderr


def test_missing_sideband_gain_fails(tmp_path):
    result = run_post(bench(tmp_path, ac={"skip": (1.2e9,)}))
    assert result.returncode == 1 and "0 AC points at 1200 MHz" in result.stderr


def test_missing_sideband_fails(tmp_path):
    result = run_post(bench(tmp_path, control=lambda tone: 0.0 if tone == 200e6 else 1.0))
    assert result.returncode == 1 and "no sideband at 1200 MHz" in result.stderr
