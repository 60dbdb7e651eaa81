# ------------------------------------------------------------------------------
# test_noise_bench.py  noise bench of vm_top against a hand calculation
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

import bench_run

from pegsize import lookup
from pegsize.device import Transistor

ROOT      = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# every generator of the noise1 plot, after the bench's own analyses
SUMMARY = [".control", "setplot noise1", "print all", ".endc"]

CELLS      = ("xgi", "xgq")
CONDUCTING = ("xmra1", "xmra2")
IDLE       = ("xmrb1", "xmrb2")
LOADS      = ("xrlpa", "xrlpb", "xrlna", "xrlnb")
CHANNEL    = "onoise.m.xdut.xcore.{cell}.{device}.msky130_fd_pr__nfet_01v8.id"
LOAD_PARTS = ("onoise_r.xdut.xcore.{device}.x0.rbody", "onoise_r.xdut.xcore.{device}.x0.rhead")

RNOIA          = 0.94
RNOIB          = 0.26
LOAD_TOLERANCE = 0.03
PAIR_TOLERANCE = 0.20
IDLE_SHARE     = 0.01


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def gamma(record):
    """Holistic channel noise factor of a conducting RF device at +FS, tt."""
    levels = record["operating_points"]["tt/max"]
    cell = record["design"]["gilbert"]
    table = lookup.load("sky130", "tt", ROOT / "build")
    device = Transistor(table, "nfet", cell["rf_l"], cell["rf_nf"])
    tail = levels["gilbert"]["ta"]
    point = device.point(levels["bias"]["v_rf"] - tail, levels["gilbert"]["v_out"] - tail, tail)
    body, output = point["gmb"] / point["gm"], point["gds"] / point["gm"]
    bracket = (RNOIA * (1 + body) + output) ** 2 - RNOIB ** 2 * (1 + body + output) ** 2
    return point["gm_id"] * point["vdsat"] * bracket


def power(values, name):
    """Noise power at the output (V^2/Hz) of one generator, which ngspice gives in V/rtHz."""
    if name not in values:
        pytest.fail(f"ngspice printed no generator {name}")
    return values[name] ** 2


# ------------------------------------------------------------------------------
# Hand calculation at SKY130 tt
# ------------------------------------------------------------------------------
# At +FS MC2 folds the whole PMOS tail into TB, so in each cell MRA1 and MRA2
# carry the squaring current and the B pair is cut off. A channel noise current
# of an A device leaves the pair as two halves in antiphase on OUTP and OUTN, so
# it reaches v(outp,outn) through the same |Z_out| as a load's noise current,
# and |Z_out| is the bench's zout_ohm.
#   load strips  4 x 4kT/R |Z_out|^2, two strips of R to a side
#   RF devices   4 x 4kT gamma gm |Z_out|^2, gm = gm_fs of the sizer's record
# gamma is that of the kit's holistic channel noise model (tnoimod = 1, rnoia 0.94,
# rnoib 0.26 in every nfet_01v8 bin), evaluated at the RF device's table point
# at +FS with its velocity-saturation terms left out:
#   (gm/ID) VDSAT [(rnoia (1 + gmb/gm) + gds/gm)^2 - rnoib^2 (1 + (gmb + gds)/gm)^2]
# At gm/ID 6.5 and VDSAT 0.18 V this is 1.38, and the simulator reads 13% more
# channel noise, because the terms left out grow with VDSAT (2% more at gm/ID
# 9.5 and VDSAT 0.12 V). Only the channel's thermal generator is compared,
# because the kit's flicker term (ef = 0.84) still adds to each RF device at
# 1 GHz.
@pytest.mark.slow
def test_load_and_pair_noise_by_hand(built_design, tmp_path):
    found = built_design("sky130")
    record = json.loads(found["sizing"].read_text())
    corner, values = bench_run.run_bench("sky130", "tt", "noise", tmp_path / "noise", after=SUMMARY)
    load = record["design"]["core"]["r_load"]
    strip = load["units"] * load["ohm"]["tt"]
    gm = record["fold"]["tt"]["gm_fs"]
    thermal = 4 * BOLTZMANN * (corner["temp"] + KELVIN)
    transfer = values["zout_ohm"] ** 2

    # load strips
    loads = sum(power(values, part.format(device=device)) for device in LOADS for part in LOAD_PARTS)
    hand = len(LOADS) * thermal / strip * transfer
    # Powers near 1e-17 V^2/Hz are compared as ratios, because approx keeps an
    # absolute tolerance of 1e-12 that would pass any of them.
    assert loads / hand == pytest.approx(1.0, rel=LOAD_TOLERANCE)

    # conducting RF devices
    channels = [power(values, CHANNEL.format(cell=cell, device=device)) for cell in CELLS for device in CONDUCTING]
    hand = len(channels) * thermal * gamma(record) * gm * transfer
    assert sum(channels) / hand == pytest.approx(1.0, rel=PAIR_TOLERANCE)

    # idle pairs
    for cell in CELLS:
        for device in IDLE:
            idle = power(values, CHANNEL.format(cell=cell, device=device))
            assert idle < IDLE_SHARE * min(channels), f"{cell}.{device} is not idle at +FS"

    # output impedance and figure
    assert 0.8 * load["ohm"]["tt"] < values["zout_ohm"] < load["ohm"]["tt"]
    assert values["out_nv"] == pytest.approx(1e9 * values["onoise_spectrum"], rel=1e-5)
