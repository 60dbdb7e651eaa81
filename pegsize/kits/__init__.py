# ------------------------------------------------------------------------------
# __init__.py  process kits known to pegsize
# ------------------------------------------------------------------------------
import ast
import functools
import importlib
import math
import os
import re
import tomllib
from pathlib import Path

KITS = {"sky130": "pegsize.kits.sky130", "sg13g2": "pegsize.kits.sg13g2"}


class KitError(ValueError):
    pass


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; pegsize knows {', '.join(sorted(KITS))}")
    kit = importlib.import_module(KITS[name])
    root = pdk_root()
    if not (root / kit.PDK).is_dir():
        raise KitError(f"kit {name}: no {kit.PDK} under PDK_ROOT ({root})")
    return kit


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def _limits(kit, project):
    path = Path(project) / kit.LIMITS
    if not path.is_file():
        raise KitError(f"kit {kit.NAME}: no limits file at {path}")
    with path.open("rb") as stream:
        return path, tomllib.load(stream)


def corners(kit, project=Path(".")):
    """Corners of the locked limits file of the kit, in the file's order."""
    path, table = _limits(kit, project)
    found = table.get("corner", [])
    if not found:
        raise KitError(f"{path}: no [[corner]]")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise KitError(f"{path}: corner without {key}")
    return found


def limit(kit, row, bound, project=Path(".")):
    """A bound (min or max) of a spec row in the kit's locked limits file."""
    path, table = _limits(kit, project)
    for spec in table.get("spec", []):
        if spec.get("name") == row and bound in spec:
            return spec[bound]
    raise KitError(f"{path} has no row {row} with a {bound}")


def drawn(kit_name, device, width, length, fingers):
    """The whole finger count of a device, after checking that it has an area."""
    if fingers < 1 or fingers != int(fingers):
        raise KitError(f"{kit_name}: {fingers} is no finger count")
    if width <= 0 or length <= 0:
        raise KitError(f"{kit_name}: {device} of {width} by {length} um has no area")
    return int(fingers)


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------
_COMMENT    = re.compile(r"(;|\s\$\s).*$")
_ASSIGNMENT = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=(?!=)")
_NUMBER     = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])")
_NAME       = re.compile(r"(?<![\w.])([a-z_]\w*)(?!\w*\s*\()")
_TERNARY    = re.compile(r"\(([^()?:]*)\?([^()?:]*):([^()?:]*)\)")
_SUFFIX     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


@functools.lru_cache(maxsize=None)
def statements(path):
    """Statements of a SPICE file in lower case, continuations joined, comments left out."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no model file at {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        stripped = _COMMENT.sub("", line).strip().lower()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise KitError(f"{path}: continuation before the first statement")
            found[-1] += " " + stripped[1:].strip()
        else:
            found.append(stripped)
    return tuple(found)


def assignments(text):
    """The name = value pairs of a statement, in order, values as written."""
    marks = list(_ASSIGNMENT.finditer(text))
    ends = [mark.start() for mark in marks[1:]] + [len(text)]
    return {mark.group(1): text[mark.end():end].strip() for mark, end in zip(marks, ends)}


def parameters(found):
    """Every .param assignment of a list of statements."""
    values = {}
    for statement in found:
        if statement.startswith(".param"):
            values.update(assignments(statement[len(".param"):]))
    return values


def section(found, name, path="model file"):
    """Statements of one .lib section of a corner library."""
    start = [index for index, statement in enumerate(found) if statement.split()[:2] == [".lib", name]]
    if not start:
        raise KitError(f"{path}: no section .lib {name}")
    body = []
    for statement in found[start[0] + 1:]:
        if statement.startswith(".endl"):
            return body
        body.append(statement)
    raise KitError(f"{path}: section {name} has no .endl")


def subcircuit(found, name, path="model file"):
    """Parameters (the .subckt line's and its .param lines) and the element lines of a subcircuit."""
    for index, statement in enumerate(found):
        words = statement.split()
        if words[:2] != [".subckt", name]:
            continue
        values = assignments(statement)
        elements = []
        for inner in found[index + 1:]:
            if inner.startswith(".ends"):
                return values, elements
            if inner.startswith(".param"):
                values.update(assignments(inner[len(".param"):]))
            elif not inner.startswith("."):
                elements.append(inner)
        raise KitError(f"{path}: subcircuit {name} has no .ends")
    raise KitError(f"{path}: no subcircuit {name}")


def element(statement):
    """Name, nodes and model of an element line (the words ahead of its first
    assignment), and its assignments."""
    first = _ASSIGNMENT.search(statement)
    head = statement[:first.start()] if first else statement
    return head.split(), assignments(statement)


def model_card(found, name, path="model file"):
    for statement in found:
        words = statement.split(maxsplit=3)
        if words[:2] == [".model", name]:
            rest = words[3].strip() if len(words) > 3 else ""
            if rest.startswith("(") and rest.endswith(")"):
                rest = rest[1:-1]
            return assignments(rest)
    raise KitError(f"{path}: no model {name}")


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------
def _python(text):
    text = text.replace("{", " ").replace("}", " ").replace("'", " ").replace('"', " ")
    text = _NUMBER.sub(lambda match: repr(float(match.group(1) + (match.group(2) or ""))
                                          * _SUFFIX.get(match.group(3), 1.0)), text)
    text = _NAME.sub(r"v_\1", text)
    text = text.replace("&&", " and ").replace("||", " or ").replace("^", "**")
    while True:
        changed = _TERNARY.sub(r"((\2) if (\1) else (\3))", text)
        if changed == text:
            break
        text = changed
    if "?" in text:
        raise KitError(f"expression {text.strip()!r} is beyond this reader")
    return text.strip()


class Expressions:
    """Values of a kit's parameters from their SPICE text. Each agauss and gauss
    call is a draw, held at its nominal value unless `draws` sets its normal
    deviate; a draw is named by its parameter and its place in the text."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
                 "floor": math.floor, "pow": math.pow}

    def __init__(self, texts, draws=None):
        self.texts = texts
        self.draws = draws or {}
        self.sites = set()
        self.values = {}
        self.pending = set()

    def __getitem__(self, name):
        if name not in self.values:
            if name not in self.texts:
                raise KitError(f"parameter {name} is not given in the kit's model files")
            if name in self.pending:
                raise KitError(f"parameter {name} depends on itself")
            self.pending.add(name)
            self.values[name] = self.evaluate(self.texts[name], name)
            self.pending.discard(name)
        return self.values[name]

    def evaluate(self, text, owner):
        try:
            tree = ast.parse(_python(text), mode="eval")
        except SyntaxError as error:
            raise KitError(f"{owner} = {text}: not an expression this reader knows") from error
        calls = [node for node in ast.walk(tree) if isinstance(node, ast.Call)]
        places = {id(node): index for index, node in enumerate(calls)}
        return self._node(tree.body, owner, places)

    def _node(self, node, owner, places):
        walk = lambda inner: self._node(inner, owner, places)
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self[node.id[2:]]
        if isinstance(node, ast.UnaryOp):
            value = walk(node.operand)
            return {ast.USub: -value, ast.UAdd: value, ast.Not: float(not value)}[type(node.op)]
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) not in operations:
                raise KitError(f"operator {type(node.op).__name__} in {owner} is beyond this reader")
            return operations[type(node.op)]()
        if isinstance(node, ast.Compare) and len(node.ops) == 1:
            left, right = walk(node.left), walk(node.comparators[0])
            tests = {ast.Eq: left == right, ast.NotEq: left != right, ast.Lt: left < right,
                     ast.LtE: left <= right, ast.Gt: left > right, ast.GtE: left >= right}
            return float(tests[type(node.ops[0])])
        if isinstance(node, ast.BoolOp):
            values = [bool(walk(inner)) for inner in node.values]
            return float(all(values) if isinstance(node.op, ast.And) else any(values))
        if isinstance(node, ast.IfExp):
            return walk(node.body) if walk(node.test) else walk(node.orelse)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            function = node.func.id
            arguments = [walk(inner) for inner in node.args]
            if function in ("agauss", "gauss"):
                return self._draw(function, arguments, (owner, places[id(node)]))
            if function in self.FUNCTIONS:
                return float(self.FUNCTIONS[function](*arguments))
            raise KitError(f"function {function} in {owner} is beyond this reader")
        raise KitError(f"{ast.dump(node)} in {owner} is beyond this reader")

    def _draw(self, function, arguments, site):
        if len(arguments) != 3:
            raise KitError(f"{function} in {site[0]} takes three arguments")
        nominal, variation, sigmas = arguments
        self.sites.add(site)
        if sigmas == 0:
            return nominal
        deviate = self.draws.get(site, 0.0) * variation / sigmas
        return nominal + (deviate if function == "agauss" else nominal * deviate)


def spread(function, step=1e-3):
    """Nominal value and first-order sigma of function(draws) over every draw it meets."""
    nominal, sites = function({})
    variance = 0.0
    for site in sorted(sites):
        moved, _ = function({site: step})
        variance += ((moved - nominal) / step) ** 2
    return nominal, math.sqrt(variance)
