# ------------------------------------------------------------------------------
# test_imd3_bench.py  imd3 bench of vm_core through ngspice
# ------------------------------------------------------------------------------
import pytest

import bench_run

from pegsize.measure import imd3

DRIVE = "set drive_vpp = 0.204"

# Third-order products move 3 dB for each dB of drive, and the tones 1 dB, so
# 6 dB less drive takes 12 dB off IMD3.
STEP_DB      = 6.0206
EXPECTED_DB  = 12.04
TOLERANCE_DB = 1.5


def run(tmp_path, drive_vpp, name):
    bench_run.run_bench("sky130", "tt", "imd3", tmp_path / name, replace=(DRIVE, f"set drive_vpp = {drive_vpp}"))
    return imd3.figures(tmp_path / name / imd3.DATA_FILE)


@pytest.mark.slow
def test_drive_6_db_down_moves_imd3_12_db(built_design, tmp_path):
    built_design("sky130")
    full = run(tmp_path, 0.204, "full")
    half = run(tmp_path, 0.102, "half")
    assert full["drive_vpp"] / half["drive_vpp"] == pytest.approx(10 ** (STEP_DB / 20), rel=0.01)
    assert full["imd3_dbc"] - half["imd3_dbc"] == pytest.approx(EXPECTED_DB, abs=TOLERANCE_DB)
