# ------------------------------------------------------------------------------
# test_params.py  reading and writing parameter includes
# ------------------------------------------------------------------------------
import pytest

from pegsize import params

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
    assert params.number("70f") == pytest.approx(70e-15, rel=1e-9)
    assert params.number("2.5meg") == pytest.approx(2.5e6)
