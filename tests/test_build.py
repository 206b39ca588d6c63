import os
import shutil
import sys
from pathlib import Path

import pytest

from blade import build
from blade.errors import BladeError
from conftest import ROOT, blade


def views(root):
    folder = root / "build" / "views"
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def fake_klayout(folder, body):
    """A PATH on which klayout is a Python script with the body given, ahead of every real tool."""
    script = folder / "klayout"
    script.write_text(f"#!{sys.executable}\nimport os, subprocess, sys, yaml\n{body}")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_static_cell_builds(project, tmp_path_factory):
    # every start of KLayout is logged, so that a build shows it draws all its cells in one run
    log = project / "starts"
    path = fake_klayout(tmp_path_factory.mktemp("tools"),
                        f"open({str(log)!r}, 'a').write('start\\n')\n"
                        f"sys.exit(subprocess.run([{shutil.which('klayout')!r}, *sys.argv[1:]]).returncode)\n")
    code, output = blade(project, "build", "INV_X1", "--views", "build/views", path=path)
    assert code == 0, output
    assert views(project) == [Path("INV_X1/INV_X1.cdl"), Path("INV_X1/INV_X1.gds"), Path("INV_X1/INV_X1.lef"),
                              Path("TAP/TAP.cdl"), Path("TAP/TAP.gds"), Path("TAP/TAP.lef")]
    assert log.read_text() == "start\n"


def test_klayout_that_fails_after_drawing_leaves_no_view(project, tmp_path_factory):
    # the fake writes every file that the list asks for and then fails, so that no cell is to blame
    path = fake_klayout(tmp_path_factory.mktemp("tools"),
                        "jobs = yaml.safe_load(open(sys.argv[sys.argv.index('-rd') + 1].split('=', 1)[1]))\n"
                        "for job in jobs:\n    open(job['out'], 'w').write('drawn')\n"
                        "sys.exit(3)\n")
    code, output = blade(project, "build", "INV_X1", "--views", "build/views", path=path)
    assert code != 0
    assert "KLayout, after it drew INV_X1, TAP, failed: exit code 3" in output
    assert views(project) == []


def test_hung_klayout_is_stopped(project, tmp_path_factory, monkeypatch):
    monkeypatch.setenv("PATH", fake_klayout(tmp_path_factory.mktemp("tools"), "os.execvp('sleep', ['sleep', '60'])\n"))
    monkeypatch.setattr(build, "KLAYOUT_LIMIT_SECONDS", 1)
    with pytest.raises(BladeError, match="the layout macros of INV_X1, TAP ran past 1 s"):
        build.build(["INV_X1"], root=project)
    assert views(project) == []


def test_unknown_cell_stops(project):
    code, output = blade(project, "build", "NAND9", "--views", "build/views")
    assert code != 0
    assert "unknown cell 'NAND9'" in output
    assert views(project) == []


def test_cell_not_drawn_yet_stops(project):
    code, output = blade(project, "build", "DOM_AND4", "--views", "build/views")
    assert code != 0
    assert "DOM_AND4 is a cell of the library that is not drawn yet" in output


def test_garbled_size_file_stops(project):
    (project / "cells" / "INV_X1" / "sizes.yaml").write_text("cell: INV_X1\ndevices: {MN: {w: 0.74, l: [\n")
    code, output = blade(project, "build", "INV_X1", "--views", "build/views")
    assert code != 0
    assert "sizes.yaml is not readable YAML" in output
    assert views(project) == []


def test_size_off_the_grid_stops(project):
    path = project / "cells" / "INV_X1" / "sizes.yaml"
    path.write_text(path.read_text().replace("w: 0.74", "w: 0.742"))
    code, output = blade(project, "build", "INV_X1", "--views", "build/views")
    assert code != 0
    assert "off the 0.005 um grid" in output


def test_missing_ngspice_stops_without_views(project, tmp_path_factory):
    # every tool but ngspice, so that the build gets as far as the sizer
    tools = tmp_path_factory.mktemp("tools")
    for name in ("klayout", "python3"):
        os.symlink(shutil.which(name), tools / name)
    code, output = blade(project, "build", "DOM_OR4", "--views", "build/views", path=str(tools))
    assert code != 0
    assert "ngspice is not on PATH" in output
    assert views(project) == []


def test_missing_klayout_stops_without_views(project, tmp_path_factory):
    tools = tmp_path_factory.mktemp("tools")
    code, output = blade(project, "build", "INV_X1", "--views", "build/views", path=str(tools))
    assert code != 0
    assert "klayout is not on PATH" in output
    assert views(project) == []


def test_broken_layout_macro_leaves_no_view(project):
    macro = project / "layout" / "cells" / "inv_x1.rb"
    macro.write_text(macro.read_text().replace("canvas.frame", "canvas.frame\n        raise 'broken on purpose'"))
    code, output = blade(project, "build", "INV_X1", "--views", "build/views")
    assert code != 0
    assert "broken on purpose" in output
    assert views(project) == []


def test_committed_views_name_their_command():
    for path in sorted(ROOT.glob("cells/*/*.lef")) + sorted(ROOT.glob("cells/*/*.cdl")):
        assert path.read_text().splitlines()[0].startswith(("# Generated by blade build", "* Generated by blade build")), path
