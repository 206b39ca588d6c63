import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """A copy of the sources that a build reads, for cases that damage them or their tools."""
    for folder in ("layout", "cells", "benches", "lef", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def blade(root, *args, path=None):
    """Run the blade command in a project folder and return (exit code, output)."""
    env = dict(os.environ, BLADE_ROOT=str(root), PYTHONPATH=str(ROOT))
    if path is not None:
        env["PATH"] = path
    done = subprocess.run([sys.executable, "-m", "blade.cli", *args], cwd=root, env=env, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr
