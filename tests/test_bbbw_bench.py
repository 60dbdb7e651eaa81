# ------------------------------------------------------------------------------
# test_bbbw_bench.py  bbbw bench of vm_top through ngspice
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pegsize import kits, spice
from pegsize.kits import corners
from pegsize.measure import bbbw

ROOT  = Path(__file__).resolve().parent.parent
BENCH = Path("benches") / "bbbw.sp"
TONE  = "alterparam tone_fs = 0.005"

# The tones are small enough when halving them moves the 10 MHz sideband, taken
# against the tone, by less than this.
HALVING_DB = 0.1


def run_bench(tmp_path, kit_name, corner_name, tone_fs, name):
    kit = kits.load(kit_name)
    corner = next(corner for corner in corners(kit, ROOT) if corner["name"] == corner_name)
    build = ROOT / "build"
    before = [f".param vdd={corner['vdd']}", f".include {build / 'params' / kit_name / 'vm_top.spice'}",
              f".include {build / 'netlist' / kit_name / 'vm_top.spice'}"]
    deck = spice.bench_deck(kit, corner, BENCH, ROOT, before)
    assert deck.count(TONE) == 1
    spice.run(deck.replace(TONE, f"alterparam tone_fs = {tone_fs}"), tmp_path / name, kit)
    return bbbw.figures(tmp_path / name / bbbw.TRAN_FILE)


# tt is the corner where halving moves the sideband most.
@pytest.mark.slow
def test_halved_tones_leave_the_sideband(built_design, tmp_path):
    built_design("sky130")
    full = run_bench(tmp_path, "sky130", "tt", 0.005, "full")
    half = run_bench(tmp_path, "sky130", "tt", 0.0025, "half")
    moved = half["usb10_dbc"] - full["usb10_dbc"] + 6.0206
    assert abs(moved) < HALVING_DB, f"10 MHz sideband moves {moved:+.3f} dB when the tones are halved"
    assert abs(full["slope_err_db"]) < bbbw.SLOPE_TOLERANCE_DB
    assert half["bw_mhz"] == pytest.approx(full["bw_mhz"], rel=0.02)
