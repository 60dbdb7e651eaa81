# ------------------------------------------------------------------------------
# test_benches.py  vm_top and ppfq benches against the sizer
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from pegsize import kits, params, spice
from pegsize.kits import corners

ROOT = Path(__file__).resolve().parents[1]


def _deck(kit, corner, bench, netlists, include, extra=()):
    """A bench as signoff runs it, with the kit's vm_top include and the netlist ahead
    of its lines, and the `extra` parameters after them, as signoff sets those of --at."""
    before = [f".param vdd={corner['vdd']}", f".include {include}", f".include {netlists / 'vm_top.spice'}"]
    return spice.bench_deck(kit, corner, Path("benches") / f"{bench}.sp", ROOT, before, extra)


def _corner(kit, name):
    return next(corner for corner in corners(kit, ROOT) if corner["name"] == name)


# ------------------------------------------------------------------------------
# op
# ------------------------------------------------------------------------------
BRANCHES = ["XCORE.XBIAS.MN0", "XCORE.XBIAS.MN1", "XCORE.XBIAS.MPS", "XCORE.XBIAS.MPB",
            "XBALUN.M2", "XBALUN.M3"] + [f"XCORE.{cell}.{device}" for cell in ("XGI", "XGQ")
                                          for device in ("MSA1", "MSA2", "MSB1", "MSB2")]


def branch_sum(devices):
    """Supply current at zero control as the sum of the branches that end in VSS:
    the reference, the VBP mirror, the stack and balun feeds, both balun branches and
    every squaring device, which takes its RF pair's and its PMOS tail's current."""
    missing = [name for name in BRANCHES if name not in devices]
    if missing:
        raise KeyError(f"no prediction of {', '.join(missing)}")
    return sum(devices[name]["id"] for name in BRANCHES)


def test_branch_sum_by_hand():
    devices = {name: {"id": 1e-4} for name in BRANCHES}
    devices["XBALUN.M2"]["id"] = 5.6e-4
    assert branch_sum(devices) == pytest.approx(1e-4 * (len(BRANCHES) - 1) + 5.6e-4)
    del devices["XBALUN.M3"]
    with pytest.raises(KeyError, match="XBALUN.M3"):
        branch_sum(devices)


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_op_at_tt_against_branch_sum(kit_name, built_design, tmp_path):
    found = built_design(kit_name)
    kit = kits.load(kit_name)
    record = json.loads(found["sizing"].read_text())
    printed = spice.run(_deck(kit, _corner(kit, "tt"), "op", found["netlists"], found["params"] / "vm_top.spice"),
                        tmp_path / "op", kit)
    predicted = branch_sum(record["proof"]["vm_top"]["devices"])
    assert printed["idd_zero_ma"] * 1e-3 == pytest.approx(predicted, rel=0.05)
    assert printed["idd_ma"] * 1e-3 == pytest.approx(record["supply"]["tt"]["nominal_a"], rel=0.05)
    assert printed["idd_ma"] == pytest.approx(max(printed["idd_zero_ma"], printed["idd_max_ma"]), rel=1e-5)


@pytest.mark.slow
def test_op_follows_ibias(built_design, tmp_path):
    found = built_design("sky130")
    kit = kits.load("sky130")
    corner = _corner(kit, "ff_cold")
    include = found["params"] / "vm_top.spice"
    nominal = spice.run(_deck(kit, corner, "op", found["netlists"], include), tmp_path / "nominal", kit)
    raised = spice.run(_deck(kit, corner, "op", found["netlists"], include, [".param ibias=60e-6"]),
                       tmp_path / "raised", kit)
    record = json.loads(found["sizing"].read_text())
    assert raised["idd_ma"] > 1.1 * nominal["idd_ma"]
    assert raised["idd_ma"] * 1e-3 == pytest.approx(record["supply"]["ff_cold"]["ibias_high_a"], rel=0.05)


# ------------------------------------------------------------------------------
# ppfq
# ------------------------------------------------------------------------------
def test_ppfq_draws_the_sized_strip_counts(built_design):
    """The kit's resistor ignores m, so the bench draws each strip; its counts must be
    those of the balun's loads and the filter's bias resistors."""
    found = built_design("sky130")
    values = {}
    for cell in ("balun", "vm_core"):
        values.update(params.read(found["params"] / f"{cell}.spice"))
    bench = (ROOT / "benches" / "ppfq.sp").read_text()
    drawn = {prefix: len(re.findall(rf"^x\S+\s.*l=\{{{prefix}_l\}}\s*$", bench, re.M))
             for prefix in ("bl_rl", "bl_rs", "vc_rin")}
    assert drawn == {"bl_rl": values["bl_rl_n"], "bl_rs": values["bl_rs_n"], "vc_rin": 2 * values["vc_rin_n"]}


# ------------------------------------------------------------------------------
# Deck builder
# ------------------------------------------------------------------------------
def test_bench_deck_orders_its_parts(tmp_path):
    kit = kits.load("sky130")
    (tmp_path / "benches").mkdir()
    (tmp_path / "part.sp").write_text("r1 a 0 1k\n")
    (tmp_path / "benches" / "b.sp").write_text("* title\n.include part.sp\nv1 a 0 1\n.end\n")
    text = spice.bench_deck(kit, _corner(kit, "tt"), Path("benches") / "b.sp", tmp_path,
                            [".param before=1"], [".param after=2"]).splitlines()
    assert text[0] == "* title" and text[-1] == ".end" and text.count(".end") == 1
    assert text.index(".param before=1") < text.index(f".include {(tmp_path / 'part.sp').resolve()}")
    assert text.index("v1 a 0 1") < text.index(".param after=2") < len(text) - 1


def test_bench_deck_refuses_missing_files(tmp_path):
    kit = kits.load("sky130")
    with pytest.raises(spice.SpiceError, match="no bench"):
        spice.bench_deck(kit, _corner(kit, "tt"), Path("benches") / "none.sp", tmp_path)
    (tmp_path / "b.sp").write_text("* title\n.include gone.sp\n")
    with pytest.raises(spice.SpiceError, match="gone.sp"):
        spice.bench_deck(kit, _corner(kit, "tt"), Path("b.sp"), tmp_path)
