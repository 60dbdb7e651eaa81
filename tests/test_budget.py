# ------------------------------------------------------------------------------
# test_budget.py  bandwidth budget of vm_top by stage
# ------------------------------------------------------------------------------
import math

import pytest

from pegsize import budget


def _pole(pole_hz):
    """A single real pole at 1 and 2 GHz."""
    return tuple(1 / (1 + 1j * frequency / pole_hz) for frequency in budget.BAND_HZ)


def test_fall_of_a_pole_by_hand():
    # a pole at 2 GHz: |H| is 1/sqrt(1.25) at 1 GHz and 1/sqrt(2) at 2 GHz
    low, high = _pole(2e9)
    assert budget.fall_db(low, high) == pytest.approx(10 * math.log10(2 / 1.25))
    assert budget.pole_for_fall(budget.fall_db(low, high)) == pytest.approx(2e9, rel=1e-9)


@pytest.mark.parametrize("pole_hz", [3e9, 8e9, 30e9])
def test_pole_for_fall_inverts_the_fall(pole_hz):
    assert budget.pole_for_fall(budget.fall_db(*_pole(pole_hz))) == pytest.approx(pole_hz, rel=1e-9)


def test_no_fall_has_no_pole():
    assert budget.pole_for_fall(0.0) is None
    assert budget.pole_for_fall(-0.1) is None


def test_fall_steeper_than_a_pole_fails():
    with pytest.raises(budget.BudgetError):
        budget.pole_for_fall(6.5)


@pytest.mark.parametrize("pair", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_fall_without_a_finite_value_fails(pair):
    with pytest.raises(budget.BudgetError):
        budget.fall_db(*pair)


def _chain(input_hz, filter_hz, cell_hz, output_hz):
    """Probes of a chain of four poles, as the open and the shorted run print them."""
    source = (1.0, 1.0)
    rfin = _pole(input_hz)
    gates = tuple(a * b for a, b in zip(rfin, _pole(filter_hz)))
    current = tuple(a * b * 0.01 for a, b in zip(gates, _pole(cell_hz)))
    vout = tuple(a * b * 100 for a, b in zip(current, _pole(output_hz)))
    return {"open": {"source": source, "rfin": rfin, "gates": gates, "vout": vout},
            "short": {"gates_short": gates, "current": current}}


@pytest.mark.parametrize("poles", [(12e9, 3e9, 40e9, 9e9), (9e9, 40e9, 3e9, 12e9)])
def test_each_stage_read_apart_and_summed(poles):
    falls = budget.stage_falls(_chain(*poles))
    stages = ["input", "balun and filter", "gilbert internal nodes", "core output"]
    for stage, pole_hz in zip(stages, poles):
        assert budget.pole_for_fall(falls[stage]) == pytest.approx(pole_hz, rel=1e-9), stage
    assert sum(falls[stage] for stage in stages) == pytest.approx(falls["whole path"], abs=1e-12)


def test_missing_probe_fails():
    values = _chain(12e9, 3e9, 40e9, 9e9)
    del values["short"]["current"]
    with pytest.raises(KeyError):
        budget.stage_falls(values)
    with pytest.raises(budget.BudgetError, match="no 'p_vout_re0'"):
        budget._probes({"p_vout_im0": 1.0}, ["vout"], "tt open")
