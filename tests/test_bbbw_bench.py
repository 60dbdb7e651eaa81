# ------------------------------------------------------------------------------
# test_bbbw_bench.py  bbbw bench of vm_top through ngspice
# ------------------------------------------------------------------------------
import pytest

import bench_run

from pegsize.measure import bbbw

TONE = "alterparam tone_fs = 0.005"

# The tones are small enough when halving them moves the 10 MHz sideband, taken
# against the tone, by less than this.
HALVING_DB = 0.1


def run(tmp_path, corner_name, tone_fs, name):
    bench_run.run_bench("sky130", corner_name, "bbbw", tmp_path / name,
                        replace=(TONE, f"alterparam tone_fs = {tone_fs}"))
    return bbbw.figures(tmp_path / name / bbbw.TRAN_FILE)


# tt is the corner where halving moves the sideband most.
@pytest.mark.slow
def test_halved_tones_leave_the_sideband(built_design, tmp_path):
    built_design("sky130")
    full = run(tmp_path, "tt", 0.005, "full")
    half = run(tmp_path, "tt", 0.0025, "half")
    moved = half["usb10_dbc"] - full["usb10_dbc"] + 6.0206
    assert abs(moved) < HALVING_DB, f"10 MHz sideband moves {moved:+.3f} dB when the tones are halved"
    assert abs(full["slope_err_db"]) < bbbw.SLOPE_TOLERANCE_DB
    assert half["bw_mhz"] == pytest.approx(full["bw_mhz"], rel=0.02)
