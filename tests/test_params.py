# ------------------------------------------------------------------------------
# test_params.py  parameter includes and the ppf3 netlist
# ------------------------------------------------------------------------------
import pytest

from pegsize import netlist, params

SIZES = {"ppf_cd_p": 1.8e-13, "ppf_cload": 1e-13, "ppf_r1_w": 5.73, "ppf_r1_l": 3.0, "ppf_r1_n": 2,
         "ppf_r2_w": 5.73, "ppf_r2_l": 3.0, "ppf_r2_n": 1, "ppf_r3_w": 5.73, "ppf_r3_l": 7.4,
         "ppf_r3_n": 1, "ppf_c1_w": 12.5, "ppf_c1_l": 12.5, "ppf_c2_w": 14.0, "ppf_c2_l": 14.0,
         "ppf_c3_w": 16.5, "ppf_c3_l": 16.5}


def test_round_trip(tmp_path):
    path = tmp_path / "ppf3.spice"
    params.write(path, SIZES, "test sizes", "test_params")
    assert params.read(path) == pytest.approx(SIZES)


@pytest.mark.parametrize("text", [".param ppf_cload = 1oo\n", "ppf_cload = 100\n",
                                  ".param a = 1\n.param a = 2\n", "* only a comment\n"])
def test_garbled_include_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(params.ParamError):
        params.read(path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(params.ParamError):
        params.read(tmp_path / "none.spice")


def test_suffixes():
    assert params.number("70f") == pytest.approx(70e-15)
    assert params.number("2.5meg") == pytest.approx(2.5e6)


def test_type_two_first_stage():
    devices = {name: nodes for name, _, nodes, _ in netlist.ppf_devices(SIZES)}
    assert devices["XR10a"][:2] == ["INP", "n1_0"] and devices["XR11a"][:2] == ["INP", "n1_1"]
    assert devices["XR12a"][:2] == ["INN", "n1_2"] and devices["XR13a"][:2] == ["INN", "n1_3"]
    assert devices["XC10"] == ["n1_0", "INN"] and devices["XC11"] == ["n1_1", "INP"]
    assert devices["XC31"] == ["OQP", "n2_0"]
    assert len(devices) == 4 * (2 + 1 + 1) + 12


def test_unknown_resistor_width_fails():
    with pytest.raises(params.ParamError):
        netlist.ppf_devices(dict(SIZES, ppf_r2_w=3.0))
