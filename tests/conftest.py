import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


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
