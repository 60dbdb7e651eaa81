# ------------------------------------------------------------------------------
# bench_run.py  one bench deck at one corner, as signoff runs it
# ------------------------------------------------------------------------------
from pathlib import Path

from pegsize import kits, spice
from pegsize.kits import corners

ROOT = Path(__file__).resolve().parents[1]


def run_bench(kit_name, corner_name, bench, folder, netlist="vm_top.spice", replace=None, after=()):
    """Run benches/BENCH.sp on the built parameters and netlist of a kit, with
    one line of the deck swapped where `replace` holds (line, new line). Returns
    the corner and the values that the deck printed."""
    kit = kits.load(kit_name)
    corner = next(corner for corner in corners(kit, ROOT) if corner["name"] == corner_name)
    build = ROOT / "build"
    netlist = Path(netlist) if Path(netlist).is_absolute() else build / "netlist" / kit_name / netlist
    before = [f".param vdd={corner['vdd']}", f".include {build / 'params' / kit_name / 'vm_top.spice'}",
              f".include {netlist}"]
    deck = spice.bench_deck(kit, corner, Path("benches") / f"{bench}.sp", ROOT, before, after)
    if replace is not None:
        line, new = replace
        assert deck.count(line) == 1, f"benches/{bench}.sp holds {deck.count(line)} lines {line!r}"
        deck = deck.replace(line, new)
    return corner, spice.run(deck, folder, kit)
