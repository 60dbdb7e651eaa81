# ------------------------------------------------------------------------------
# test_proofbench.py  operating-point benches of the generated netlists
# ------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from pegsize import kits, proof, proofbench

CASES = Path(__file__).resolve().parent / "cases" / "proof"


def _copy(built, tmp_path):
    """The kit's sizing record and netlists, copied into a build folder of the test's own."""
    build = tmp_path / "build"
    shutil.copytree(built["netlists"], build / "netlist" / built["kit"])
    (build / "sizing").mkdir(parents=True)
    shutil.copy(built["sizing"], build / "sizing")
    return build


def _typed(text, case, level):
    """The case applied to a netlist: the port of the instance is cut from its net,
    and a source typed at `level` drives the net instead."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", case["cell"]]:
            inside = True
        if inside and words and words[0] == case["instance"]:
            line = " ".join(f"{word}_REPLICA" if word == case["port"] else word for word in words)
        if inside and words and words[0] == ".ends":
            lines.append(f"VTYPED {case['port']} VSS {level:.4f}")
            inside = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def _typed_low(name, built_design, tmp_path):
    """Proof rows of the cell with VRF typed in 0.3 V low, after the clean cell passes."""
    built = built_design(name)
    kit = kits.load(name)
    build = _copy(built, tmp_path)
    case = json.loads((CASES / "vrf_typed_low.json").read_text())
    level = json.loads(built["sizing"].read_text())["bench"]["v_rf"] + case["offset_v"]

    rows = proofbench.run(kit, build, cells=(case["cell"],))
    proof.check(rows)

    path = build / "netlist" / name / f"{case['cell']}.spice"
    path.write_text(_typed(path.read_text(), case, level))
    assert "VTYPED" in path.read_text()
    return proofbench.run(kit, build, cells=(case["cell"],))


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_bias_typed_low_fails_the_proof(name, built_design, tmp_path):
    # design review R1-1: a bias level typed in 0.3 V low must not pass
    rows = _typed_low(name, built_design, tmp_path)
    missed = [row for row in rows if not row.ok]
    assert any(row.item.endswith("MRA1") for row in missed)
    with pytest.raises(proof.ProofError):
        proof.check(rows)


# With the PMOS tail folding more than a squaring tail, the RF pairs at zero
# control carry less current, and the overdrive of MRA1 falls 49 mV on SKY130
# when VRF is typed 0.3 V low, inside the 50 mV of the vov row. The proof still
# fails on the pair's current and gm.
@pytest.mark.parametrize("name", [
    pytest.param("sky130", marks=pytest.mark.xfail(strict=True, reason="listed miss: the vov row alone moves "
                                                                       "49 mV against its 50 mV")),
    "sg13g2"])
def test_bias_typed_low_fails_the_overdrive_row(name, built_design, tmp_path):
    rows = _typed_low(name, built_design, tmp_path)
    missed = [row for row in rows if not row.ok]
    assert any(row.quantity == "vov" and row.item.endswith("MRA1") for row in missed)


def test_m3_carries_the_current_of_m2(built_design, tmp_path):
    # design review R3-3: M3, sized at its own VDS, within 5% of M2 in prediction and simulation
    built = built_design("sky130")
    predicted = proof.read_predictions(built["sizing"], "sky130")["balun"]["devices"]
    assert predicted["M3"]["id"] == pytest.approx(predicted["M2"]["id"], rel=0.05)
    rows = proofbench.run(kits.load("sky130"), _copy(built, tmp_path), cells=("balun",))
    measured = {row.item: row.measured for row in rows if row.quantity == "id"}
    assert measured["M3"] == pytest.approx(measured["M2"], rel=0.05)


def _figures(rows):
    return {row.item: row.measured for row in rows if row.quantity == proof.FIGURE}


def test_corner_predictions_hold_in_simulation(built_design, tmp_path):
    # design review R3-3 and R2-5 in ngspice: IBIAS at 60 uA and ff_cold stay under
    # 8 mA, and at ss_cold the gate of M1 and the PMOS tail keep 0.25 V from VDD
    built = built_design("sky130")
    record = json.loads(built["sizing"].read_text())
    kit = kits.load("sky130")
    build = _copy(built, tmp_path)
    assert record["proof_corners"]["vm_top@ff_cold+ibias"]["ibias"] == pytest.approx(60e-6)

    rows = proofbench.run(kit, build, cells=("vm_top@ff_cold+ibias", "vm_top@ss_cold"))
    proof.check(rows)
    raised = _figures([row for row in rows if row.cell == "vm_top@ff_cold+ibias"])
    cold = _figures([row for row in rows if row.cell == "vm_top@ss_cold"])
    assert raised["supply_a"] < 8e-3
    assert record["vdd"] - cold["gate_v"] >= 0.25
    assert record["vdd"] - cold["sources_v"] >= 0.25


# ------------------------------------------------------------------------------
# Netlist walk and measured values
# ------------------------------------------------------------------------------
NETLIST = """* two levels
.subckt inner A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
XR1 A B VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends inner
.subckt outer A B VSS
XI A B VSS inner
XM2 A A VSS VSS sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2
.ends outer
"""


def test_transistors_walk_the_hierarchy():
    kit = kits.load("sky130")
    found = proofbench.transistors(NETLIST, "outer", kit)
    assert found == [("XI.M1", kit.NFET), ("M2", kit.PFET)]


def test_unknown_instance_fails():
    kit = kits.load("sky130")
    with pytest.raises(proof.ProofError, match="no transistor"):
        proofbench.transistors(NETLIST.replace("XI A B VSS inner", "XI A B VSS nothing"), "outer", kit)
    with pytest.raises(proof.ProofError, match="no subcircuit"):
        proofbench.transistors(NETLIST, "absent", kit)


def test_missing_printed_value_fails():
    devices = [("M1", "model")]
    with pytest.raises(proof.ProofError, match="d0_gm"):
        proofbench._measured({"d0_id": 1e-3, "d0_vov": 0.1}, devices, "balun")


def test_missing_netlist_fails(built_design, tmp_path):
    built = built_design("sky130")
    build = _copy(built, tmp_path)
    (build / "netlist" / "sky130" / "balun.spice").unlink()
    with pytest.raises(proof.ProofError, match="no netlist"):
        proofbench.run(kits.load("sky130"), build, cells=("balun",))
