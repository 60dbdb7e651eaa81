# ------------------------------------------------------------------------------
# test_mux_bench.py  mux bench of bb_mux against the tables
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

import bench_run

from pegsize import lookup
from pegsize.device import Transistor

ROOT  = Path(__file__).resolve().parent.parent
GATES = ("fcip", "fcin", "fcqp", "fcqn", "tcip", "tcin", "tcqp", "tcqn")

# A lost factor of 2 in either the bench or the table reading is outside this.
TABLE_TOLERANCE = 0.2


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def run_bench(found, tmp_path, netlist=None, name="mux"):
    netlist = netlist or found["netlists"] / "bb_mux.spice"
    return bench_run.run_bench(found["kit"], "tt", "mux", tmp_path / name, netlist=netlist)[1]


def table_resistance(found, level):
    """1/(gn + gp) of one gate at a passed level, from the tt table at the sized
    finger counts, with 25 mV across the channel (the table's first VDS)."""
    record = json.loads(found["sizing"].read_text())
    mux, vdd = record["bb_mux"], record["vdd"]
    table = lookup.load(found["kit"], "tt", ROOT / "build")
    probe = float(table.axes["vds"][0])
    nfet = Transistor(table, "nfet", mux["l"], mux["n_nf"])
    pfet = Transistor(table, "pfet", mux["l"], mux["p_nf"])
    conductance = (nfet.current(vdd - level, probe, level) + pfet.current(level, probe, vdd - level)) / probe
    return 1 / conductance, mux


def weakened(source, gate, tmp_path):
    """The bb_mux netlist with the two devices of one gate cut to a quarter of
    their fingers."""
    device = {"f": "MF", "t": "MT"}[gate[0]] + gate[1:].upper()
    text = source.read_text()
    pattern = re.compile(rf"^(X{device}[NP] .*) m=(\d+) mult=(\d+)$", re.M)
    found = pattern.findall(text)
    assert len(found) == 2, f"devices of {gate} not found in {source}"

    def quarter(match):
        count = max(1, int(match.group(2)) // 4)
        return f"{match.group(1)} m={count} mult={count}"
    path = tmp_path / f"bb_mux_{gate}.spice"
    path.write_text(pattern.sub(quarter, text))
    return path


# ------------------------------------------------------------------------------
# Hand calculation at one point
# ------------------------------------------------------------------------------
# At 0.8 V the n device sits at the edge of the table's body-bias grid and the
# p device past it, so the table can only read it a little low.
@pytest.mark.slow
def test_resistance_at_0v8_against_the_tables(built_design, tmp_path):
    found = built_design("sky130")
    printed = run_bench(found, tmp_path)
    expected, mux = table_resistance(found, 0.8)
    assert printed["ron_0v8_ohm"] == pytest.approx(expected, rel=TABLE_TOLERANCE)
    assert printed["ron_ohm"] == pytest.approx(mux["corners"]["tt"]["ron_ohm"], rel=TABLE_TOLERANCE)
    assert printed["ron_ohm"] == pytest.approx(max(printed[f"ron_{gate}"] for gate in GATES), rel=1e-4)


# ------------------------------------------------------------------------------
# Worst of the eight gates
# ------------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("gate", [GATES[0], GATES[-1]])
def test_weak_gate_sets_the_worst(built_design, tmp_path, gate):
    found = built_design("sky130")
    plain = run_bench(found, tmp_path, name="plain")
    printed = run_bench(found, tmp_path, netlist=weakened(found["netlists"] / "bb_mux.spice", gate, tmp_path))
    others = [printed[f"ron_{other}"] for other in GATES if other != gate]
    assert printed[f"ron_{gate}"] > 3 * max(others)
    assert printed["ron_ohm"] == pytest.approx(printed[f"ron_{gate}"], rel=1e-4)
    assert max(others) == pytest.approx(plain["ron_ohm"], rel=1e-3)
