# ------------------------------------------------------------------------------
# test_sizing.py  ppf3 sizing from the design request
# ------------------------------------------------------------------------------
import copy
import json

import pytest

from pegsize import design, params, sizing
from pegsize.cli import main


def test_outputs_written(sized_ppf3):
    values = params.read(sized_ppf3["params"])
    stored = json.loads(sized_ppf3["sizing"].read_text())
    assert stored["ppf3"]["params"] == pytest.approx(values)
    request = sized_ppf3["record"]["request"]
    assert values["ppf_cload"] == pytest.approx(request["load_f"] + request["wiring_f"])
    assert request["load_predicted"]


def test_rc_spread_read_from_kit(sized_ppf3):
    spread = sized_ppf3["record"]["rc_spread"]
    assert spread["tt"] == 1.0
    assert 1.2 < spread["ss_hot"] < 1.5
    assert 0.6 < spread["ff_cold"] < 0.85
    assert max(spread, key=spread.get) == "ss_hot"
    assert min(spread, key=spread.get) == "ff_cold"


def test_poles_cover_widened_band(sized_ppf3):
    record = sized_ppf3["record"]
    low, high = record["widened_band_hz"]
    poles = record["guideline"]["poles"]
    assert poles[0] > poles[1] > poles[2]
    assert poles[0] * poles[2] == pytest.approx(low * high, rel=1e-6)


def test_load_holds_wiring_allowance(sized_ppf3):
    request = sized_ppf3["record"]["request"]
    assert request["c_load_f"] == pytest.approx(request["load_f"] + request["wiring_f"])


def test_unreachable_resistor_fails(sky130, sized_ppf3):
    request = copy.deepcopy(design.read("designs/vecmul.toml"))
    request["ppf3"]["resistor_units"] = [1]
    request["ppf3"]["resistor_min_l_um"] = 50.0
    with pytest.raises(sizing.SizingError):
        sizing.size_ppf3(sky130, request, sized_ppf3["record"]["front"], sized_ppf3["build"])


def test_missing_source_corner_fails(sky130, sized_ppf3):
    request = design.read("designs/vecmul.toml")
    front = dict(sized_ppf3["record"]["front"])
    del front["ss_hot"]
    with pytest.raises(sizing.SizingError, match="ss_hot"):
        sizing.size_ppf3(sky130, request, front, sized_ppf3["build"])


def test_missing_request_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.read(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[band]\nf_min_ghz = 2.0\nf_max_ghz = 0.7\n")
    with pytest.raises(design.DesignError):
        design.read(broken)


def test_nokit_fails_clearly(tmp_path, capsys):
    assert main(["size", "--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
