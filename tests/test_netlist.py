# ------------------------------------------------------------------------------
# test_netlist.py  reading the xschem netlists
# ------------------------------------------------------------------------------
import pytest

from pegsize import netlist

TEXT = """** sch_path: xschem/cell.sch
.subckt cell A B VSS
*.PININFO A:I B:O VSS:B
XM1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45
+ pd=10.58 ps=10.58 m=3
XR1a A B VSS sky130_fd_pr__res_high_po_1p41 l=2.5
.ends
.subckt other P
XC1 P 0 cap_cmim w=10u l=10u
.ends
"""


def test_subcircuits_ports_and_sizes():
    cells = netlist.read_text(TEXT)
    assert list(cells) == ["cell", "other"]
    assert cells["cell"].ports == ["A", "B", "VSS"]
    transistor, resistor = cells["cell"].instances
    assert transistor.nodes == ("B", "A", "VSS", "VSS")
    assert transistor.model == "sky130_fd_pr__nfet_01v8"
    assert transistor.sizes["m"] == 3 and transistor.sizes["ps"] == pytest.approx(10.58)
    assert resistor.name == "XR1a" and resistor.sizes == {"l": 2.5}
    assert cells["other"].instances[0].sizes == pytest.approx({"w": 10e-6, "l": 10e-6})


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nXR1 X Y rppd w=1u\n", "has no .ends"),
    ("XR1 X Y rppd w=1u\n", "outside a subcircuit"),
    (".subckt a X\n.ends\n.ends\n", ".ends without .subckt"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "inside a"),
    (".subckt a X\nXR1 X Y rppd w=1oo\n.ends\n", "XR1"),
    (".subckt a X\nXR1 w=1u\n.ends\n", "without nodes and model"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_text(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist at"):
        netlist.read(tmp_path / "absent.spice")


def test_ring_nodes():
    assert [netlist.ppf_node(0, branch) for branch in range(4)] == ["INP", "INP", "INN", "INN"]
    assert netlist.ppf_node(2, 5) == "n2_1"
    assert [netlist.ppf_node(3, branch) for branch in range(4)] == netlist.OUTPUTS
