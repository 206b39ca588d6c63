import dataclasses
import json
import os
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest
import yaml

from blade import build, lef, library, netlist
from blade.errors import BladeError
from conftest import ROOT, blade, copy_sources

SIGNOFF_LIMIT_SECONDS = 600     # hang guard; a healthy run takes well under a minute
CASES = ROOT / "tests" / "cases"
SWEEP = CASES / "domino_sweep.toml"
KEEPERS = {"split": ("MKP1", "MKP2"), "standard": ("MKP",)}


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


# SPECIAL CASE

def copy_built(root, cells):
    """The GDS and views that make built for cells that a case leaves alone, which signoff reads beside it."""
    for cell in cells:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        assert gds.is_file(), f"{gds} is missing: run make first"
        (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
        shutil.copy(gds, root / "build" / "gds")
        shutil.copytree(ROOT / "build" / "views" / cell, root / "build" / "views" / cell)


def test_special_case_keeper_passes_drc_and_lvs(project):
    shutil.copy(CASES / "dom_or4_special.yaml", project / "cells" / "DOM_OR4" / "sizes.yaml")
    # DOM_OR4's items are read alone, and signoff checks it between taps, so the tap is the one other cell built
    copy_built(project, ["TAP"])
    code, output = blade(project, "build", "DOM_OR4", "--kkeeper", "0.1", "--views", "build/views")
    assert code == 0, output
    keeper = yaml.safe_load((project / "build" / "views" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    assert keeper["form"] == "special", keeper

    code, output = signoff(project, "extract", "signoff/blade.toml", "DOM_OR4")
    assert code == 0, output
    _, output = signoff(project, "run", "signoff/blade.toml", "-j", "2", "--only", "drc,lvs")
    for check in ("drc", "lvs"):
        found = cell_items(report_items(project, "blade", check, output), "DOM_OR4")
        assert found and all(item["status"] == "pass" for item in found), (check, found)


# SWEEP

def sweep_cases():
    """{cell name: case} for the size files that give a width in sites, which the sweep draws."""
    found = {}
    for path in sorted(CASES.glob("dom_*.yaml")):
        case = yaml.safe_load(path.read_text())
        if "sites" in case:
            found[path.stem.upper()] = {"path": path, "sites": case["sites"], "case": case}
    return found


# KLayout takes about 3.5 s to start, which was most of the sweep's drawing time with a run for each case. One run
# loads the project's layout/build.rb once for each case, with the values that blade's draw passes it as -rd.
DRAW_EVERY_CASE = """
File.readlines($cases, chomp: true).each do |line|
  $cell, $sizes, $keeper, $out = line.split("\\t")
  load File.join($root, 'layout', 'build.rb')
end
"""


def draw_cases(root, cases):
    """Draw sweep cases with their cells' own macro in one KLayout run. Returns {cell name: drawn file}."""
    partials = {name: root / "build" / "gds" / f"{name}.partial.gds" for name in cases}
    (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
    listing = root / "build" / "sweep_cases.txt"
    listing.write_text("".join(f"{entry['case']['cell']}\t{entry['path']}\t{entry['path']}\t{partials[name]}\n"
                               for name, entry in cases.items()))
    script = root / "build" / "draw_every_case.rb"
    script.write_text(DRAW_EVERY_CASE)
    done = subprocess.run([build.klayout(), "-b", "-r", str(script), "-rd", f"root={root}", "-rd", f"cases={listing}"],
                          cwd=root, capture_output=True, text=True, timeout=build.KLAYOUT_LIMIT_SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    for path in partials.values():
        assert path.is_file(), f"{path} was not drawn:\n{done.stdout + done.stderr}"
    return partials


def same_layout(first, second):
    layouts = [db.Layout(), db.Layout()]
    for layout, path in zip(layouts, (first, second)):
        layout.read(str(path))
    return db.LayoutDiff().compare(*layouts)


def finish_case(root, name, entry, partial):
    """A drawn sweep case under its own name, with its schematic and LEF."""
    case = entry["case"]
    spec = library.spec(case["cell"])
    keeper = {device: case["keeper"][device] for device in KEEPERS[spec.keeper]}
    gds = root / "build" / "gds" / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(partial))
    layout.top_cell().name = name
    layout.write(str(gds))
    os.remove(partial)
    renamed = dataclasses.replace(spec, name=name)
    parts = netlist.devices(renamed, case, keeper)
    folder = root / "build" / "views" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cdl").write_text(netlist.cdl(renamed, parts, "sweep case"))
    (folder / f"{name}.lef").write_text(lef.abstract(renamed, gds, parts, "sweep case"))
    return layout.top_cell().bbox().width()


def test_sweep_lists_every_case_with_a_width():
    cells = tomllib.loads(SWEEP.read_text())["library"]["cells"]
    assert sorted(cells) == sorted(["TAP", *sweep_cases()])


def test_size_corners_draw_and_pass_drc_and_lvs(tmp_path):
    root = copy_sources(tmp_path)
    shutil.copy(SWEEP, root / "signoff" / SWEEP.name)
    copy_built(root, ["TAP"])
    cases = sweep_cases()
    partials = draw_cases(root, cases)

    # the last case of the shared run, drawn again by blade's own draw, gives the same layout
    last = list(cases)[-1]
    spec = library.spec(cases[last]["case"]["cell"])
    alone = build.draw(spec, root, cases[last]["path"], cases[last]["path"], tmp_path / "alone" / f"{last}.gds")
    assert same_layout(alone, partials[last]), last

    widths = {name: finish_case(root, name, entry, partials[name]) for name, entry in cases.items()}
    assert {name: width / 480 for name, width in widths.items()} == {name: entry["sites"] for name, entry in cases.items()}

    _, output = signoff(root, "run", f"signoff/{SWEEP.name}", "-j", "2", "--only", "drc,lvs")
    for check in ("drc", "lvs"):
        items = report_items(root, SWEEP.stem, check, output)
        for name in widths:
            found = cell_items(items, name)
            assert found and all(item["status"] == "pass" for item in found), (check, name, found)


# LIMITS OF THE ROW

# The sweep draws the cases just inside these limits, at a pull-down network of 1.785 um and MKP1 of 1.29 um.
TALLEST = r"a pull-down network 1790 nm wide leaves no room for the PMOS wiring \(the widest that fits is 1785 nm\)"


@pytest.mark.parametrize("case, devices, width, message", [
    ("dom_or4_tallest_network", ("PDN", "MFOOT"), 1.79, f"DOM_OR4: {TALLEST}"),
    ("dom_or4_special_wide", ("MKP1",), 1.295, "DOM_OR4: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
    ("dom_and2_corner_high", ("PDN", "MFOOT"), 1.79, f"DOM_AND2: {TALLEST}"),
    ("dom_and2_special_wide", ("MKP1",), 1.295, "DOM_AND2: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
])
def test_sizes_just_past_the_row_stop(project, case, devices, width, message):
    sizes = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    for device in devices:
        (sizes["keeper"] if device in sizes["keeper"] else sizes["devices"])[device]["w"] = width
    cell = sizes["cell"]
    path = project / "cells" / cell / "sizes.yaml"
    path.write_text(yaml.safe_dump(sizes))
    with pytest.raises(BladeError, match=message):
        build.draw(library.spec(cell), project, path, path, project / "build" / "gds" / f"{cell}.gds")


# KEEPER FORM

@pytest.mark.parametrize("cell, case, keeper, message", [
    ("DOM_OR4_STD", "dom_or4_std_short_keeper", {"MKP1": {"w": 0.15, "l": 0.13}, "MKP2": {"w": 0.15, "l": 0.145}},
     r"DOM_OR4_STD carries the standard keeper \(MKP\), and its keeper sizes hold MKP1, MKP2"),
    ("DOM_OR4", "dom_or4_corner_low", {"MKP": {"w": 0.15, "l": 0.245}},
     r"DOM_OR4 carries the split keeper \(MKP1, MKP2\), and its keeper sizes hold MKP\b"),
])
def test_keeper_of_the_other_form_stops(project, cell, case, keeper, message):
    sizes = yaml.safe_load((CASES / f"{case}.yaml").read_text()) | {"keeper": keeper}
    path = project / "cells" / "DOM_OR4" / "sizes.yaml"
    path.write_text(yaml.safe_dump(sizes))
    with pytest.raises(BladeError, match=message):
        build.draw(library.spec(cell), project, path, path, project / "build" / "gds" / f"{cell}.gds")
