# ------------------------------------------------------------------------------
# spice.py  batch ngspice runs in their own folders
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
_FATAL = re.compile(r"^\s*(Error|ERROR|.*\bfatal\b|.*could not find|.*unknown subckt|.*Unknown model)", re.I)
TIME_LIMIT = 600


class SpiceError(RuntimeError):
    pass


def run(deck, folder, kit, name="run"):
    """Run one deck in `folder` with one ngspice thread; return its `name = value` lines."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # one thread a run, and the kit's own init where it has one
    init = ["set num_threads=1", "set ngbehavior=hsa"]
    environment = dict(os.environ)
    source = kit.spiceinit()
    if source is not None:
        init = Path(source).read_text().splitlines() + init
        environment["PDK"] = kit.PDK
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice in {folder} ran past {TIME_LIMIT} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice in {folder} exited {result.returncode}; see {name}.log")
    for line in log.splitlines():
        if _FATAL.match(line):
            raise SpiceError(f"ngspice in {folder}: {line.strip()}")
    return values(log)


def values(text):
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_many(jobs, workers):
    """Run (deck, folder, kit, name) jobs, one ngspice process each, `workers` at a time."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def bench_deck(kit, corner, bench, project=Path("."), before=(), after=()):
    """A bench deck of benches/ as signoff runs it: the title, the kit's models and
    `before` ahead of the bench's own lines, whose includes are made absolute, then
    `after` (parameters that signoff would set last) and .end."""
    path = Path(project) / bench
    if not path.is_file():
        raise SpiceError(f"no bench {path}")
    title, *body = path.read_text().splitlines()
    lines = [title] + kit.header(corner) + list(before)
    for line in body:
        if line.strip().lower() == ".end":
            continue
        match = _INCLUDE.match(line)
        if match:
            included = (Path(project) / match.group(1)).resolve()
            if not included.is_file():
                raise SpiceError(f"{path} includes {match.group(1)}, which is missing")
            line = f".include {included}"
        lines.append(line)
    return "\n".join(lines + list(after) + [".end"]) + "\n"
