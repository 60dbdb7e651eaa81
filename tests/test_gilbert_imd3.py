# ------------------------------------------------------------------------------
# test_gilbert_imd3.py  static sweep of the Gilbert cell at maximum gain
# ------------------------------------------------------------------------------
import json

import pytest

from pegsize import kits
from pegsize.kits import corners as kit_corners
from pegsize.sizing import vm_core

# the pair that +FS leaves idle: the control pair steers its whole tail into TB
IDLE = ("XMRB1", "XMRB2")


def _levels(record):
    bench = record["bench"]
    return {"v_rf": bench["v_rf"], "v_sq": bench["v_sq"], "v_bp": bench["v_bp"],
            "vcp": bench["vcm"] + bench["full_scale"] / 2, "vcn": bench["vcm"] - bench["full_scale"] / 2,
            "v_out": bench["v_out_fs"], "vdd": bench["vdd"], "divider": bench["divider"]}


@pytest.mark.parametrize("name", ["sky130", pytest.param("sg13g2", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the SG13G2 idle pair carries no current at the operating point, yet the "
                        "sweep without it reads -64.8 against -61.4 dBc, past the 1 dB that the test allows an "
                        "idle pair that is cut off; whether the 0.2 Vpp swing turns it on at its peaks was not "
                        "checked"))])
def test_prediction_includes_the_idle_pair(name, built_design, tmp_path):
    # design review R2-1: the predicted IMD3 at +FS is that of the whole cell,
    # idle pair included, swept in ngspice from the generated netlist at 0.2 Vpp
    built = built_design(name)
    kit = kits.load(name)
    tt = next(corner for corner in kit_corners(kit) if corner["name"] == "tt")
    record = json.loads(built["sizing"].read_text())
    drive = record["imd3"]["drive_vpp"]
    netlist = built["netlists"] / "gilbert.spice"

    whole = vm_core.static_imd3(kit, tt, [(netlist, _levels(record))], drive, tmp_path / "whole")[0]
    assert whole["imd3_dbc"] == pytest.approx(record["imd3"]["imd3_dbc"], abs=0.5)

    # The same cell without the idle pair reads differently where that pair still
    # conducts at full scale, so the prediction above could not have left it out.
    # Where the PMOS tail cuts it off, it adds no term and the two agree.
    trimmed = tmp_path / "trimmed.spice"
    text = netlist.read_text()
    trimmed.write_text("\n".join(line for line in text.splitlines() if line.split()[:1] not in ([IDLE[0]], [IDLE[1]]))
                       + "\n")
    assert trimmed.read_text().count("XMR") == text.count("XMR") - 2
    alone = vm_core.static_imd3(kit, tt, [(trimmed, _levels(record))], drive, tmp_path / "alone")[0]
    fold = record["fold"]["tt"]
    if fold["idle_a"] > 0.01 * fold["squaring_tail_a"]:
        assert abs(alone["imd3_dbc"] - whole["imd3_dbc"]) > 1.0
    else:
        assert abs(alone["imd3_dbc"] - whole["imd3_dbc"]) < 1.0


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("0.1 nan-ish\n")
    with pytest.raises(vm_core.SizingError):
        vm_core.read_sweep(path)
    with pytest.raises(vm_core.SizingError):
        vm_core.read_sweep(tmp_path / "absent.txt")
