# ------------------------------------------------------------------------------
# test_equations.py  closed-form relations against hand values
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pegsize import equations

FIXTURE = Path(__file__).parent / "fixtures" / "thesis_table_3_1.tsv"

# conditions of Table 3.1, thesis Section 3.1.3
BAND = (0.6e9, 2.8e9)
Z_SOURCE = 50.0
C_LOAD = 80e-15


def _table():
    values = {}
    for line in FIXTURE.read_text().splitlines():
        if line.startswith("#") or line.startswith("Components"):
            continue
        fields = line.split("\t")
        match = re.match(r"\$([\d.]+)", fields[5])
        values[fields[0]] = float(match.group(1))
    return values


def test_table_poles_match_guideline():
    table = _table()
    poles = equations.pole_frequencies(*BAND)
    for resistor, pole in zip(("R1", "R2", "R3"), poles):
        table_pole = 1 / (2 * math.pi * table[resistor] * table["C"] * 1e-15)
        assert table_pole == pytest.approx(pole, rel=0.01), resistor


def test_table_r1_against_formula():
    # The formula R1 = |ZL| / kL gives 97.8 ohm where the table has 150.29 ohm.
    # Both are kept: the table is the tuned design that Section 3.1.3 says followed.
    table = _table()
    guide = equations.guideline_ppf3(*BAND, Z_SOURCE, C_LOAD, "II")
    assert guide["z_load"] == pytest.approx(710.5, abs=0.5)
    assert guide["r"][0] == pytest.approx(97.80, abs=0.05)
    assert table["R1"] == pytest.approx(150.29)
    assert table["R1"] / guide["r"][0] == pytest.approx(1.537, abs=0.002)


def test_spreading_factor_hand_value():
    # 2 k^2 - 1.9 k + 0.9 = 4.667 gives k = 1.927
    assert equations.spreading_factor(2.8 / 0.6) == pytest.approx(1.9272, abs=1e-4)


def test_load_ratio_types():
    assert equations.load_ratio(2.0, 400.0, 100.0, "II") == pytest.approx(4.0)
    assert equations.load_ratio(2.0, 400.0, 100.0, "I") == pytest.approx(2.0 * math.sqrt(8.0))


def test_imrr_hand_values():
    # balanced amplitudes, 1 deg: cot^2(0.5 deg) = 13131, 41.18 dB
    assert equations.imrr(1.0, 1.0) == pytest.approx(13131.0, rel=1e-3)
    assert equations.imrr_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    # 10% amplitude error alone: (2.21 + 2.2) / (2.21 - 2.2) = 441, 26.44 dB
    assert equations.imrr_db(1.1, 0.0) == pytest.approx(26.44, abs=0.01)
    assert equations.imrr(1.0, 0.0) == math.inf


def test_imrr_min_hand_value():
    # k = 1.927: (2.388 / 0.388)^3 (1.539 / 4.315) = 83.0, 38.4 dB as a voltage ratio
    assert equations.imrr_min_ppf3_db(1.9272) == pytest.approx(38.38, abs=0.02)
    assert equations.phase_from_imrr_db(38.38) == pytest.approx(1.38, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: equations.relative_bandwidth(2e9, 1e9),
    lambda: equations.spreading_factor(1.0),
    lambda: equations.load_ratio(2.0, 100.0, 0.0),
    lambda: equations.load_ratio(2.0, 100.0, 50.0, "III"),
    lambda: equations.imrr(0.0, 1.0),
    lambda: equations.imrr_min_ppf3(1.0),
])
def test_bad_input_fails(call):
    with pytest.raises(equations.EquationError):
        call()


# ------------------------------------------------------------------------------
# Gilbert product
# ------------------------------------------------------------------------------
BETA_RF   = 10e-3     # A/V^2
BETA_TAIL = 20e-3     # A/V^2
VTH       = 0.5       # V
V_GATE_CM = 1.2       # V


def _numeric_pair(v1, i_tail, beta):
    def device(v_gate, v_source):
        return beta / 2 * max(v_gate - v_source - VTH, 0.0) ** 2

    gates = (V_GATE_CM + v1 / 2, V_GATE_CM - v1 / 2)

    def excess(v_source):
        return sum(device(gate, v_source) for gate in gates) - i_tail

    v_source = brentq(excess, -10.0, max(gates) - VTH, xtol=1e-15, rtol=1e-15)
    return device(gates[0], v_source) - device(gates[1], v_source)


def test_square_law_hand_value():
    # 10 mA/V^2 at 0.2 V: 5e-3 x 0.04 = 0.2 mA
    assert equations.square_law_current(BETA_RF, 0.2) == pytest.approx(0.2e-3)
    assert equations.square_law_current(BETA_RF, -0.1) == 0.0


def test_pair_output_hand_value():
    # 10 mA/V^2, 1 mA, 0.1 V: 5e-4 x sqrt(0.4 - 0.01) = 0.31225 mA
    assert equations.pair_output(0.1, 1e-3, BETA_RF) == pytest.approx(0.31225e-3, rel=1e-4)
    # switched beyond sqrt(2 x 1e-3 / 1e-2) = 0.447 V
    assert equations.pair_output(0.5, 1e-3, BETA_RF) == pytest.approx(1e-3)
    assert equations.pair_output(-0.5, 1e-3, BETA_RF) == pytest.approx(-1e-3)


def test_gilbert_hand_values():
    # tail 10e-3 x 0.04 = 0.4 mA, then 5e-4 x sqrt(0.16 - 0.01) = 0.19365 mA
    assert equations.gilbert_output(0.1, 0.2, BETA_RF, BETA_TAIL) == pytest.approx(0.19365e-3, rel=1e-4)
    # 5e-3 x sqrt(4) x 0.2 = 2 mS, which is sqrt(beta_rf x 0.4 mA)
    assert equations.gilbert_gain(0.2, BETA_RF, BETA_TAIL) == pytest.approx(2e-3)


@pytest.mark.parametrize("v2_ov", [0.2, 0.35])
def test_gilbert_against_numeric_pair(v2_ov):
    i_tail = equations.square_law_current(BETA_TAIL, v2_ov)
    limit = math.sqrt(2 * i_tail / BETA_RF)
    for v1 in (-1.2 * limit, -0.5 * limit, 0.05, 0.8 * limit, 1.5 * limit):
        numeric = _numeric_pair(v1, i_tail, BETA_RF)
        assert equations.pair_output(v1, i_tail, BETA_RF) == pytest.approx(numeric, rel=1e-6)
        assert equations.gilbert_output(v1, v2_ov, BETA_RF, BETA_TAIL) == pytest.approx(numeric, rel=1e-6)

    step = 1e-4
    slope = (_numeric_pair(step, i_tail, BETA_RF) - _numeric_pair(-step, i_tail, BETA_RF)) / (2 * step)
    assert equations.gilbert_gain(v2_ov, BETA_RF, BETA_TAIL) == pytest.approx(slope, rel=1e-6)


# ------------------------------------------------------------------------------
# Squaring pair and linearised pair
# ------------------------------------------------------------------------------
def test_squaring_tail_hand_value():
    # 10 mA/V^2, 0.3 V, 0.2 V: 1e-2 x 0.09 + 1e-2 x 0.01 = 1.0 mA.
    # The thesis prints 4.5 as (k'/2)(W/L)(Vcm - vt)^2 + (k'/4) V1^2. Its bias term
    # gives 0.45 mA, half of the two devices' 0.9 mA, and its second term lacks W/L.
    assert equations.squaring_tail(0.2, 0.3, BETA_RF) == pytest.approx(1.0e-3)
    assert equations.squaring_tail(0.0, 0.3, BETA_RF) == pytest.approx(0.9e-3)
    # one device left at 0.7 V: 5e-3 x 0.49 = 2.45 mA
    assert equations.squaring_tail(0.8, 0.3, BETA_RF) == pytest.approx(2.45e-3)


def test_linearized_pair_identity():
    # 10 mA/V^2, 1 mA, 0.1 V: 0.1 x sqrt(1e-5) = 0.31623 mA
    assert equations.linearized_pair(0.1, 1e-3, BETA_RF) == pytest.approx(0.31623e-3, rel=1e-4)
    for v1 in (-0.5, -0.2, 0.05, 0.3, 0.6):
        grown = 1e-3 + BETA_RF * v1 ** 2 / 4
        assert equations.linearized_pair(v1, 1e-3, BETA_RF) == pytest.approx(v1 * math.sqrt(BETA_RF * 1e-3))
        assert equations.pair_output(v1, grown, BETA_RF) == pytest.approx(v1 * math.sqrt(BETA_RF * 1e-3))


def test_squaring_beta_linearizes_pair():
    beta_squaring = equations.squaring_beta_for_cancellation(BETA_RF)
    assert beta_squaring == pytest.approx(BETA_RF)

    vov_cm = 0.3
    i_ss = beta_squaring * vov_cm ** 2
    for v1 in np.linspace(-0.5, 0.5, 11):
        tail = equations.squaring_tail(v1, vov_cm, beta_squaring)
        output = equations.pair_output(v1, tail, BETA_RF)
        assert output == pytest.approx(v1 * math.sqrt(BETA_RF * i_ss), abs=1e-12)


# ------------------------------------------------------------------------------
# Third-order cancellation
# ------------------------------------------------------------------------------
def test_cancellation_condition_hand_value():
    # gm1 10 mS, gm2 25 mA/V^2, gm3 -20 mA/V^3: 25e-3 + 20e-3 x 10e-3 / 50e-3 = 29 mA/V^2
    gm2_squaring = equations.cancelling_gm2(10e-3, 25e-3, -20e-3)
    assert gm2_squaring == pytest.approx(29e-3)
    assert equations.residual_gm3(10e-3, 25e-3, -20e-3, gm2_squaring) == pytest.approx(0.0, abs=1e-15)
    # no injection: -20e-3 - 2 x 25e-3 x 25e-3 / 10e-3 = -145 mA/V^3
    assert equations.residual_gm3(10e-3, 25e-3, -20e-3, 0.0) == pytest.approx(-145e-3)


def test_cancellation_condition_matches_square_law():
    # A square-law device has gm3 = 0, for which the printed 4.11 would ask for
    # gm2_squaring = 0, while 4.4 needs beta_squaring = beta_rf.
    vov = 0.3
    gm2_squaring = equations.cancelling_gm2(BETA_RF * vov, BETA_RF / 2, 0.0)
    assert 2 * gm2_squaring == pytest.approx(equations.squaring_beta_for_cancellation(BETA_RF))


def test_residual_gm3_against_exact_pair():
    # beta_rf 10 mA/V^2, beta_squaring 5 mA/V^2, 1 mA tail: vov = sqrt(0.1) = 0.316 V,
    # gm1 = 3.162 mS, residual -7.906 mA/V^3 per device, -1.976 mA/V^3 in v1 = 2 v
    beta_squaring = 5e-3
    i_ss = 1e-3
    vov_cm = math.sqrt(i_ss / beta_squaring)
    vov = math.sqrt(i_ss / BETA_RF)
    residual = equations.residual_gm3(BETA_RF * vov, BETA_RF / 2, 0.0, beta_squaring / 2)
    assert residual == pytest.approx(-7.906e-3, rel=1e-3)

    sweep = np.linspace(-0.05, 0.05, 41)
    output = [equations.pair_output(v1, equations.squaring_tail(v1, vov_cm, beta_squaring), BETA_RF) for v1 in sweep]
    a1, a3 = equations.odd_coefficients(sweep, output)
    assert a1 == pytest.approx(math.sqrt(BETA_RF * i_ss), rel=1e-6)
    assert a3 == pytest.approx(residual / 4, rel=1e-4)


# ------------------------------------------------------------------------------
# Balun input resistance
# ------------------------------------------------------------------------------
def test_balun_hand_values():
    # 10 mS + 10 mS = 20 mS is 50 ohm; 2 mS of body gm gives 1 / 22 mS = 45.45 ohm
    assert equations.balun_gm_for_rin(50.0) == pytest.approx(10e-3)
    assert equations.balun_rin(10e-3, 10e-3) == pytest.approx(50.0)
    assert equations.balun_rin(10e-3, 10e-3, gmb1=2e-3) == pytest.approx(45.45, abs=0.01)


# ------------------------------------------------------------------------------
# Cancellation from amplitude and phase error
# ------------------------------------------------------------------------------
def test_cancellation_notes_example():
    # a = 10^(0.25/20) = 1.02920, 1 - 2 x 1.02920 x cos(1 deg) + 1.05925 = 0.0011662, -29.33 dB
    assert equations.cancellation_db(0.25, 1.0) == pytest.approx(-30.0, abs=1.0)
    assert equations.cancellation_db(0.25, 1.0) == pytest.approx(-29.33, abs=0.05)
    assert equations.cancellation_db(0.0, 0.0) == -math.inf


def test_cancellation_worsens_with_error():
    base = equations.cancellation_db(0.25, 1.0)
    assert equations.cancellation_db(0.5, 1.0) > base
    assert equations.cancellation_db(0.25, 2.0) > base
    assert equations.cancellation_db(-0.5, 1.0) > equations.cancellation_db(-0.25, 1.0)
    assert equations.cancellation_db(0.25, -1.0) == base


# ------------------------------------------------------------------------------
# Two-tone intermodulation
# ------------------------------------------------------------------------------
def test_imd3_hand_value():
    # a1 1, a3 -0.5, 0.1 V per tone: 3.75e-4 against 0.1 - 1.125e-3 = 0.098875, -48.42 dBc
    assert equations.imd3_dbc(1.0, -0.5, 0.1) == pytest.approx(-48.42, abs=0.01)
    assert equations.imd3_dbc(1.0, 0.0, 0.1) == -math.inf


def test_imd3_against_fft():
    a1, a3, amplitude = 20e-3, -0.4, 0.15
    points = 1024
    low, high = 100, 105
    time = np.arange(points) / points
    v = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    spectrum = np.abs(np.fft.rfft(a1 * v + a3 * v ** 3))
    numeric = 20 * np.log10(spectrum[2 * low - high] / spectrum[low])
    assert equations.imd3_dbc(a1, a3, amplitude) == pytest.approx(numeric, abs=0.1)


def test_odd_coefficients_recovers_polynomial():
    sweep = np.linspace(-0.2, 0.2, 21)
    current = 8e-3 * sweep - 0.12 * sweep ** 3 + 0.9 * sweep ** 5
    a1, a3 = equations.odd_coefficients(sweep, current)
    assert a1 == pytest.approx(8e-3, rel=1e-9)
    assert a3 == pytest.approx(-0.12, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("call", [
    lambda: equations.square_law_current(0.0, 0.2),
    lambda: equations.square_law_current(BETA_RF, math.nan),
    lambda: equations.pair_output(0.1, -1e-3, BETA_RF),
    lambda: equations.pair_output(0.1, 1e-3, -BETA_RF),
    lambda: equations.pair_output(math.inf, 1e-3, BETA_RF),
    lambda: equations.gilbert_output(0.1, 0.2, 0.0, BETA_TAIL),
    lambda: equations.gilbert_output(0.1, 0.2, BETA_RF, 0.0),
    lambda: equations.gilbert_gain(0.2, BETA_RF, -BETA_TAIL),
    lambda: equations.gilbert_gain(0.2, 0.0, BETA_TAIL),
    lambda: equations.squaring_tail(0.1, 0.3, 0.0),
    lambda: equations.squaring_tail(math.nan, 0.3, BETA_RF),
    lambda: equations.linearized_pair(0.1, -1e-3, BETA_RF),
    lambda: equations.linearized_pair(0.1, 1e-3, 0.0),
    lambda: equations.squaring_beta_for_cancellation(0.0),
    lambda: equations.cancelling_gm2(10e-3, 0.0, -20e-3),
    lambda: equations.residual_gm3(0.0, 25e-3, -20e-3, 29e-3),
    lambda: equations.balun_rin(0.0, 10e-3),
    lambda: equations.balun_rin(10e-3, -10e-3),
    lambda: equations.balun_rin(10e-3, 10e-3, gmb1=-1e-3),
    lambda: equations.balun_gm_for_rin(0.0),
    lambda: equations.balun_gm_for_rin(-50.0),
    lambda: equations.cancellation_db(math.nan, 1.0),
    lambda: equations.cancellation_db(0.25, math.inf),
    lambda: equations.imd3_dbc(1.0, -0.5, 0.0),
    lambda: equations.imd3_dbc(2.25, -1.0, 1.0),
    lambda: equations.odd_coefficients([0.1, 0.2], [1e-3, 2e-3]),
    lambda: equations.odd_coefficients([0.1, 0.2, 0.3], [1e-3, 2e-3]),
    lambda: equations.odd_coefficients([0.1, math.nan, 0.3], [1e-3, 2e-3, 3e-3]),
    lambda: equations.odd_coefficients([0.1, 0.2, 0.3], [1e-3, math.inf, 3e-3]),
    lambda: equations.odd_coefficients([0.1, 0.2, 0.3, 0.4], [1e-3, 2e-3, 3e-3, 4e-3], order=4),
])
def test_new_bad_input_fails(call):
    with pytest.raises(equations.EquationError):
        call()
