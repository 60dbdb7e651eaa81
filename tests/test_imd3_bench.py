# ------------------------------------------------------------------------------
# test_imd3_bench.py  imd3 bench of vm_core through ngspice
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pegsize import kits, spice
from pegsize.kits import corners
from pegsize.measure import imd3

ROOT  = Path(__file__).resolve().parent.parent
BENCH = Path("benches") / "imd3.sp"
DRIVE = "set drive_vpp = 0.204"

# Third-order products move 3 dB for each dB of drive, and the tones 1 dB, so
# 6 dB less drive takes 12 dB off IMD3.
STEP_DB      = 6.0206
EXPECTED_DB  = 12.04
TOLERANCE_DB = 1.5


def run_bench(tmp_path, drive_vpp, name):
    kit = kits.load("sky130")
    corner = next(corner for corner in corners(kit, ROOT) if corner["name"] == "tt")
    build = ROOT / "build"
    before = [f".param vdd={corner['vdd']}", f".include {build / 'params' / 'sky130' / 'vm_top.spice'}",
              f".include {build / 'netlist' / 'sky130' / 'vm_top.spice'}"]
    deck = spice.bench_deck(kit, corner, BENCH, ROOT, before)
    assert deck.count(DRIVE) == 1
    spice.run(deck.replace(DRIVE, f"set drive_vpp = {drive_vpp}"), tmp_path / name, kit)
    return imd3.figures(tmp_path / name / imd3.DATA_FILE)


@pytest.mark.slow
def test_drive_6_db_down_moves_imd3_12_db(built_design, tmp_path):
    built_design("sky130")
    full = run_bench(tmp_path, 0.204, "full")
    half = run_bench(tmp_path, 0.102, "half")
    assert full["drive_vpp"] / half["drive_vpp"] == pytest.approx(10 ** (STEP_DB / 20), rel=0.01)
    assert full["imd3_dbc"] - half["imd3_dbc"] == pytest.approx(EXPECTED_DB, abs=TOLERANCE_DB)
