# ------------------------------------------------------------------------------
# post_script.py  running a bench post script as signoff does
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, *arguments, directory=None):
    """python3 -m pegsize.measure.MODULE in the project's root, with SIGNOFF_DIR set
    to `directory` or unset."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", f"pegsize.measure.{module}", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in names}
