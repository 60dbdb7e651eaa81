# ------------------------------------------------------------------------------
# test_equations.py  closed-form relations against hand values
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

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
