# ------------------------------------------------------------------------------
# parasitics.py  drawn wiring of ppf3 against the sizer's estimate
# ------------------------------------------------------------------------------
import re
from pathlib import Path

from pegsize import netlist

RELATIVE = 0.15
ABSOLUTE_FF = 1.0
_CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_\d\b(.*)$")
_SIZE = re.compile(r"\b([wl])\s*=\s*([-+0-9.eE]+)")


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
    """Capacitance to VSS of every filter net in fF, and by stage the fringe beside each
    MIM in fF with its plate area in um2."""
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
            sizes = dict(_SIZE.findall(match.group(3)))
            try:
                area = float(sizes["w"]) * float(sizes["l"])
            except (KeyError, ValueError):
                raise ParasiticError(f"{path}:{number}: no plate size in {line!r}") from None
            plates.append((frozenset(match.groups()[:2]), area))
    nets = [net for net in ("INP", "INN", *[f"n{stage}_{branch}" for stage in (1, 2) for branch in range(4)],
                            *netlist.OUTPUTS)]
    missing = [net for net in nets if net not in ground]
    if missing:
        raise ParasiticError(f"{path}: no capacitance to VSS on {', '.join(missing)}")
    if len(plates) != netlist.STAGES * netlist.BRANCHES:
        raise ParasiticError(f"{path}: {len(plates)} MIM devices, expected 12")
    fringe = {}
    for pair, area in plates:
        stage = max(level_of(net) or 0 for net in pair)
        fringe.setdefault(stage, []).append((between.get(pair, 0.0), area))
    if sorted(fringe) != list(range(1, netlist.STAGES + 1)) or any(len(values) != netlist.BRANCHES
                                                                  for values in fringe.values()):
        raise ParasiticError(f"{path}: the MIM devices are not four in each stage")
    return ground, [fringe[stage] for stage in range(1, netlist.STAGES + 1)]


def summary(ground, fringe):
    levels = {}
    for net, value in ground.items():
        levels.setdefault(level_of(net), []).append(value)
    node = [sum(levels[level]) / len(levels[level]) for level in range(netlist.STAGES + 1)]
    spread = [max(levels[level]) - min(levels[level]) for level in range(netlist.STAGES + 1)]
    values = [[value for value, _ in stage] for stage in fringe]
    return {"node_ff": node, "node_spread_ff": spread,
            "fringe_ff": [sum(stage) / len(stage) for stage in values],
            "fringe_spread_ff": [max(stage) - min(stage) for stage in values],
            "plate_um2": [sum(area for _, area in stage) / len(stage) for stage in fringe]}


def fringe_estimate(estimate, plate_um2):
    """Fringe beside one MIM of the given plate area, by the design request's rule."""
    return estimate["fringe_ff"] + estimate["fringe_ff_um2"] * plate_um2


def compare(drawn, estimate):
    """Deviations of the extraction from the estimate, worst first; raises past the limit."""
    rows = [(f"node level {level}", drawn["node_ff"][level], estimate["node_ff"][level])
            for level in range(netlist.STAGES + 1)]
    rows += [(f"MIM fringe stage {stage}", drawn["fringe_ff"][stage - 1],
              fringe_estimate(estimate, drawn["plate_um2"][stage - 1])) for stage in range(1, netlist.STAGES + 1)]
    rows = [(name, value, expected, value - expected) for name, value, expected in rows]
    rows.sort(key=lambda row: abs(row[3]), reverse=True)
    stale = [row for row in rows if abs(row[3]) > max(ABSOLUTE_FF, RELATIVE * abs(row[2]))]
    if stale:
        raise ParasiticError("estimate in the design request is stale: " + ", ".join(
            f"{name} drawn {value:.2f} fF against {expected:.2f} fF" for name, value, expected, _ in stale))
    return rows
