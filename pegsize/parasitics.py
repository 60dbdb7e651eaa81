# ------------------------------------------------------------------------------
# parasitics.py  drawn wiring of ppf3 against the sizer's estimate
# ------------------------------------------------------------------------------
import re
from pathlib import Path

from pegsize import netlist

RELATIVE = 0.15
ABSOLUTE_FF = 1.0
_CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_\d\b")


class ParasiticError(ValueError):
    pass


def level_of(net):
    """Level of a filter net: 0 input, 1 and 2 inner stages, 3 output; None for others."""
    if net in ("INP", "INN"):
        return 0
    if net in netlist.OUTPUTS:
        return netlist.STAGES
    match = re.fullmatch(r"n(\d)_(\d)", net)
    if match and 0 < int(match.group(1)) < netlist.STAGES:
        return int(match.group(1))
    return None


def read(path):
    """Capacitance to VSS of every filter net and the fringe beside each MIM, in fF."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"no extracted netlist at {path}")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt ppf3") for line in lines):
        raise ParasiticError(f"{path}: no subcircuit ppf3")
    ground, between, plates = {}, {}, []
    for number, line in enumerate(lines, 1):
        if line.startswith("C"):
            match = _CAPACITOR.match(line)
            if not match:
                raise ParasiticError(f"{path}:{number}: unreadable capacitor {line!r}")
            first, second, text = match.groups()
            try:
                value = float(text) * 1e15
            except ValueError:
                raise ParasiticError(f"{path}:{number}: value {text!r} is not a number") from None
            pair = frozenset((first, second))
            between[pair] = between.get(pair, 0.0) + value
            for net, other in ((first, second), (second, first)):
                if other == "VSS" and level_of(net) is not None:
                    ground[net] = ground.get(net, 0.0) + value
        match = _DEVICE.match(line)
        if match:
            plates.append(frozenset(match.groups()))
    nets = [net for net in ("INP", "INN", *[f"n{stage}_{branch}" for stage in (1, 2) for branch in range(4)],
                            *netlist.OUTPUTS)]
    missing = [net for net in nets if net not in ground]
    if missing:
        raise ParasiticError(f"{path}: no capacitance to VSS on {', '.join(missing)}")
    if len(plates) != netlist.STAGES * netlist.BRANCHES:
        raise ParasiticError(f"{path}: {len(plates)} MIM devices, expected 12")
    fringe = [between.get(pair, 0.0) for pair in plates]
    return ground, fringe


def summary(ground, fringe):
    levels = {}
    for net, value in ground.items():
        levels.setdefault(level_of(net), []).append(value)
    node = [sum(levels[level]) / len(levels[level]) for level in range(netlist.STAGES + 1)]
    spread = [max(levels[level]) - min(levels[level]) for level in range(netlist.STAGES + 1)]
    return {"node_ff": node, "node_spread_ff": spread, "fringe_ff": sum(fringe) / len(fringe),
            "fringe_spread_ff": max(fringe) - min(fringe)}


def compare(drawn, estimate):
    """Deviations of the extraction from the estimate, worst first; raises past the limit."""
    rows = [(f"node level {level}", drawn["node_ff"][level], estimate["node_ff"][level])
            for level in range(netlist.STAGES + 1)]
    rows.append(("MIM fringe", drawn["fringe_ff"], estimate["fringe_ff"]))
    rows = [(name, value, expected, value - expected) for name, value, expected in rows]
    rows.sort(key=lambda row: abs(row[3]), reverse=True)
    stale = [row for row in rows if abs(row[3]) > max(ABSOLUTE_FF, RELATIVE * abs(row[2]))]
    if stale:
        raise ParasiticError("estimate in the design request is stale: " + ", ".join(
            f"{name} drawn {value:.2f} fF against {expected:.2f} fF" for name, value, expected, _ in stale))
    return rows
