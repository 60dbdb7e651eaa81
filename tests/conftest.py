# ------------------------------------------------------------------------------
# conftest.py  shared test fixtures
# ------------------------------------------------------------------------------
import json
import os
from pathlib import Path

import pytest

from pegsize import design, kits, params, sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def project_root():
    os.chdir(ROOT)
    return ROOT


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def sized_ppf3(sky130, tmp_path_factory):
    """ppf3 alone, sized for the request's own load, into a build folder of its own."""
    build = tmp_path_factory.mktemp("build")
    request = design.read(ROOT / "designs" / "vecmul.toml")
    values, record = sizing.size_ppf3(sky130, request, build, ROOT)
    params_path = build / "params" / "sky130" / "ppf3.spice"
    params.write(params_path, values, "ppf3 sizes for sky130", "pegsize size")
    sizing_path = build / "sizing" / "sky130.json"
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    sizing_path.write_text(json.dumps({"kit": "sky130", "ppf3": record}) + "\n")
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
