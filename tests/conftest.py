# ------------------------------------------------------------------------------
# conftest.py  shared test fixtures
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from pegsize import design, kits, sizing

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
    """ppf3 sized from the design request into a build folder of its own."""
    build = tmp_path_factory.mktemp("build")
    request = design.read(ROOT / "designs" / "vecmul.toml")
    params_path, sizing_path, record = sizing.size(sky130, request, build, ROOT)
    return {"build": build, "params": params_path, "sizing": sizing_path, "record": record}
