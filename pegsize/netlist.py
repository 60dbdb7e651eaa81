# ------------------------------------------------------------------------------
# netlist.py  reading xschem netlists, and the ppf3 ring nodes
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

from pegsize import params

STAGES = 3
BRANCHES = 4
PORTS = ["INP", "INN", "OIP", "OQP", "OIN", "OQN", "VSS"]
OUTPUTS = ["OIP", "OQP", "OIN", "OQN"]


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    sizes: dict = field(hash=False)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _lines(text):
    """Lines with their continuations joined, comments and blanks left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def _instance(words, source):
    model_at = max((index for index, word in enumerate(words) if "=" not in word), default=0)
    if model_at < 2:
        raise NetlistError(f"{source}: instance without nodes and model: {' '.join(words)}")
    sizes = {}
    for word in words[model_at + 1:]:
        key, _, value = word.partition("=")
        try:
            sizes[key.lower()] = params.number(value)
        except params.ParamError as error:
            raise NetlistError(f"{source}: {words[0]}: {error}") from error
    return Instance(words[0], tuple(words[1:model_at]), words[model_at], sizes)


def read_text(text, source="netlist"):
    """Every subcircuit of a netlist by name."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {words[1]} inside {current.name}")
            current = Subcircuit(words[1], words[2:], [])
            found[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{source}: device {words[0]} outside a subcircuit")
        else:
            current.instances.append(_instance(words, source))
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return read_text(path.read_text(), path)


# ------------------------------------------------------------------------------
# ppf3 ring
# ------------------------------------------------------------------------------
def ppf_node(stage, branch):
    """Net name of ring node `branch` after `stage` (stage 0 is the input)."""
    branch %= BRANCHES
    if stage == 0:
        return "INP" if branch < 2 else "INN"
    if stage == STAGES:
        return OUTPUTS[branch]
    return f"n{stage}_{branch}"
