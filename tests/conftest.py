# ------------------------------------------------------------------------------
# conftest.py  shared test fixtures
# ------------------------------------------------------------------------------
import json
import os
from pathlib import Path

import pytest

from pegsize import kits

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def project_root():
    os.chdir(ROOT)
    return ROOT


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def sized_ppf3():
    """ppf3 as `make netlists` sized it for the balun's source and the predicted load,
    read from build/; fails when the build is missing."""
    build = ROOT / "build"
    params_path = build / "params" / "sky130" / "ppf3.spice"
    sizing_path = build / "sizing" / "sky130.json"
    if not (build / "netlist" / "sky130" / ".written").is_file():
        pytest.fail("no netlists of sky130 in build/; make netlists writes them")
    record = json.loads(sizing_path.read_text())["ppf3"]
    return {"build": build, "params": params_path, "sizing": sizing_path, "record": record}


@pytest.fixture(scope="session")
def built_design():
    """The sizing record, parameter includes and netlists that `make netlists` wrote
    into build/. Tests copy what they change, and fail when the build is missing."""
    def find(name):
        found = {"kit": name, "sizing": ROOT / "build" / "sizing" / f"{name}.json",
                 "params": ROOT / "build" / "params" / name, "netlists": ROOT / "build" / "netlist" / name}
        stamp = found["netlists"] / ".written"
        if not stamp.is_file():
            pytest.fail(f"no netlists of {name} in build/; make netlists writes them")
        return found
    return find
