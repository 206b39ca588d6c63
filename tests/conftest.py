import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_LIMIT_SECONDS = 600     # hang guard; a healthy run takes well under a minute

# The files with the longest module set-up go first, and the rest keep their order. `make pytest` hands out whole
# files in this order (--no-loadscope-reorder), so that no worker starts a long file when the other is nearly done.
FIRST = ["test_layout_sweep.py", "test_kit_compare.py", "test_sizing.py", "test_leakage.py", "test_between_points.py",
         "test_cli.py"]


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: FIRST.index(item.path.name) if item.path.name in FIRST else len(FIRST))


def copy_sources(target):
    for folder in ("layout", "cells", "benches", "lef", "signoff"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


@pytest.fixture
def project(tmp_path):
    """A copy of the sources that a build reads, for cases that damage them or their tools."""
    return copy_sources(tmp_path)


def blade(root, *args, path=None, env=None, timeout=None):
    """Run the blade command in a project folder and return (exit code, output)."""
    env = dict(os.environ, BLADE_ROOT=str(root), PYTHONPATH=str(ROOT), **(env or {}))
    if path is not None:
        env["PATH"] = path
    done = subprocess.run([sys.executable, "-m", "blade.cli", *args], cwd=root, env=env, capture_output=True, text=True,
                          timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def ramps(deck):
    """The durations of every change of level in the piecewise-linear sources of a deck, in seconds."""
    found = []
    for points in re.findall(r"pwl\(([^)]*)\)", deck.read_text()):
        values = points.split()
        times = [spice_number(value) for value in values[0::2]]
        levels = values[1::2]
        found += [later - earlier for earlier, later, before, after in zip(times, times[1:], levels, levels[1:]) if before != after]
    return found


def spice_number(text):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def signoff(root, *args):
    """Run signoff in a project folder. A missing signoff fails the calling test."""
    found = shutil.which("signoff")
    assert found, "signoff is not on PATH"
    done = subprocess.run([found, *args], cwd=root, capture_output=True, text=True, timeout=SIGNOFF_LIMIT_SECONDS)
    return done.returncode, done.stdout + done.stderr


def report_items(root, name, check, output):
    """The items of one check in a signoff report. A missing report or check fails the calling test."""
    report = root / "build" / "signoff" / name / "report.json"
    assert report.is_file(), f"signoff wrote no report:\n{output}"
    checks = json.loads(report.read_text())["checks"]
    assert check in checks, f"the report holds no {check} check:\n{output}"
    return checks[check]["items"]


def cell_items(items, cell):
    return [item for item in items if item["name"] == cell or item["name"].startswith(f"{cell}/")]


def copy_built(root, cells):
    """The GDS and views that make built for cells that a case leaves alone, which signoff reads beside it."""
    for cell in cells:
        gds = ROOT / "build" / "views" / cell / f"{cell}.gds"
        assert gds.is_file(), f"{gds} is missing: run make first"
        shutil.copytree(gds.parent, root / "build" / "views" / cell)
