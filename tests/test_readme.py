# ------------------------------------------------------------------------------
# test_readme.py  every README command runs as written
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMAND = re.compile(r"`((?:make|pegsize|python3 -m pegsize|signoff)\b[^`]*)`")
BARE = re.compile(r"(?:^|[\s|(])pegsize (?:tables|charts|size|netlists|crosscheck|proof|budget|parasitics)\b")


def commands():
    return sorted(set(COMMAND.findall((ROOT / "README.md").read_text())))


def targets():
    return set(re.findall(r"^([\w-]+):", (ROOT / "Makefile").read_text(), re.M))


def test_readme_names_commands():
    found = commands()
    assert any(command.startswith("python3 -m pegsize size") for command in found)
    assert "make" in found and "make check" in found


def test_no_bare_pegsize_command():
    # pegsize is not installed as a command, so the README runs it as a module
    text = (ROOT / "README.md").read_text()
    assert not [command for command in commands() if command.startswith("pegsize")]
    assert not BARE.search(text.replace("python3 -m pegsize", ""))


@pytest.mark.parametrize("command", commands())
def test_command_runs_as_written(command):
    words = command.split()
    if words[0] == "make":
        assert all(word in targets() for word in words[1:]), f"{command}: no such make target"
    elif words[0] == "signoff":
        assert shutil.which("signoff"), "signoff is not on PATH"
    else:
        assert words[:2] == ["python3", "-m"], f"{command}: pegsize runs as python3 -m pegsize"
        program = words[:3]
        rest = words[3:]
        subcommand = [rest[0]] if rest and not rest[0].startswith("-") else []
        result = subprocess.run(program + subcommand + ["--help"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, f"{command}: {result.stderr.strip()}"
