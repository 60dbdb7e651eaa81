# ------------------------------------------------------------------------------
# test_crosscheck.py  ngspice against the nodal model
# ------------------------------------------------------------------------------
import pytest

import shutil

from pegsize import crosscheck

MODEL = {"phase_err_deg": 1.0, "amp_imb_db": 0.0, "droop_db": 1.8, "gain_db": -11.0, "angle_deg": 179.9}


def _shifted(name, amount):
    figures = dict(MODEL)
    figures[name] += amount
    return figures


@pytest.mark.parametrize("name", sorted(crosscheck.LIMITS))
def test_just_inside_and_past_each_limit(name):
    limit = crosscheck.LIMITS[name]
    assert crosscheck.compare(_shifted(name, 0.9 * limit), MODEL)[name] == pytest.approx(0.9 * limit)
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.compare(_shifted(name, 1.1 * limit), MODEL)
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.compare(MODEL, _shifted(name, 1.1 * limit))


def test_angle_wraps():
    assert crosscheck.compare(_shifted("angle_deg", -359.95), MODEL)["angle_deg"] == pytest.approx(0.05)


def test_missing_figure_fails():
    partial = dict(MODEL)
    del partial["gain_db"]
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.compare(partial, MODEL)


def test_ngspice_agrees_with_model(sky130, sized_ppf3, tmp_path):
    build = tmp_path / "build"
    for folder in ("params", "netlist"):
        shutil.copytree(sized_ppf3["build"] / folder / "sky130", build / folder / "sky130")
    spice_figures, model_figures, residuals = crosscheck.run(sky130, build)
    assert spice_figures["gain_db"] < -3.0
    assert all(abs(value) <= crosscheck.LIMITS[name] for name, value in residuals.items())


def test_missing_netlist_fails(sky130, tmp_path):
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.run(sky130, tmp_path)
