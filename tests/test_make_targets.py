"""README commands on a fresh clone."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# What each README target must build first in an empty build folder
LAYOUT = "layout/dunmerge_cdac.py"
MERGED = "dunmerge.merge_fingers"
LOGIC = "vlnggen"
VENV = "-m venv"
NEEDS = {
    "adc": (VENV, LOGIC, LAYOUT, MERGED),
    "crossings": (VENV, LOGIC, LAYOUT, MERGED),
    "convergence": (VENV, LOGIC, LAYOUT, MERGED),
    "test": (VENV, LOGIC, LAYOUT, MERGED),
    "model": (VENV, LAYOUT, MERGED),
    "gds": (VENV, LAYOUT),
    "flow": (VENV,),
    "timing": (),
}


def readme_targets():
    """Return the make targets that the README tells a user to run."""
    with open(os.path.join(ROOT, "README.md")) as handle:
        return sorted(set(re.findall(r"^\s{4}make (\w+)\s*$", handle.read(), re.MULTILINE)))


def dry_run(target, build):
    result = subprocess.run(["make", "-n", f"BUILD={build}", target], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_every_readme_target_is_listed():
    assert readme_targets() == sorted(NEEDS)


@pytest.mark.parametrize("target", sorted(NEEDS))
def test_target_builds_what_it_needs(target, tmp_path):
    commands = dry_run(target, tmp_path / "build")
    for step in NEEDS[target]:
        assert step in commands, f"make {target} does not build {step} first"


def test_dry_run_notices_a_missing_step(tmp_path):
    commands = dry_run("flow", tmp_path / "build")
    assert LAYOUT not in commands
