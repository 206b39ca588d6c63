import dataclasses
import os
import shutil
import tomllib
from types import SimpleNamespace

import klayout.db as db
import pytest
import yaml

from blade import build, lef, library, measure, netlist
from conftest import ROOT, blade, cell_items, copy_built, copy_sources, report_items, signoff

CASES = ROOT / "tests" / "cases"
SWEEP = CASES / "domino_sweep.toml"
KEEPERS = {"split": ("MKP1", "MKP2"), "standard": ("MKP",)}


def sweep_cases():
    """{cell name: case} for the size files that give a width in sites, which the sweep draws."""
    found = {}
    for path in sorted(CASES.glob("dom_*.yaml")):
        case = yaml.safe_load(path.read_text())
        if "sites" in case:
            found[path.stem.upper()] = {"path": path, "sites": case["sites"], "case": case}
    return found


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
    folder = root / "build" / "views" / name
    gds = folder / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(partial))
    layout.top_cell().name = name
    layout.write(str(gds))
    os.remove(partial)
    renamed = dataclasses.replace(spec, name=name)
    parts = netlist.devices(renamed, case, keeper)
    (folder / f"{name}.cdl").write_text(netlist.cdl(renamed, parts, "sweep case"))
    (folder / f"{name}.lef").write_text(lef.abstract(renamed, gds, parts, "sweep case"))
    return layout.top_cell().bbox().width()


# SHARED TREE
# The special-case DOM_OR4 that blade builds and every sweep case are checked in one signoff run, because a run of
# the kit's DRC spends most of its time starting up, whatever it holds.

@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    root = copy_sources(tmp_path_factory.mktemp("drawn"))
    shutil.copy(CASES / "dom_or4_special.yaml", root / "cells" / "DOM_OR4" / "sizes.yaml")
    copy_built(root, ["TAP"])
    found = SimpleNamespace(root=root)

    # special case, through blade
    found.build = blade(root, "build", "DOM_OR4", "--kkeeper", "0.1", "--views", "build/views")
    found.extract = signoff(root, "extract", "signoff/blade.toml", "DOM_OR4") if found.build[0] == 0 else None

    # Every sweep case is drawn in one run by blade's own draw, and DOM_OR4 last with the keeper that blade sized, so
    # that it can be set against the DOM_OR4 that blade build drew alone.
    found.cases = sweep_cases()
    views = root / "build" / "views"
    jobs = {name: (library.spec(entry["case"]["cell"]), entry["path"], entry["path"], views / name / f"{name}.gds")
            for name, entry in found.cases.items()}
    if found.build[0] == 0:
        jobs["DOM_OR4"] = (library.spec("DOM_OR4"), root / "cells" / "DOM_OR4" / "sizes.yaml",
                           root / "build" / "sizing" / "DOM_OR4" / "keeper.yaml", root / "build" / "shared" / "DOM_OR4.gds")
    partials = dict(zip(jobs, build.draw(list(jobs.values()), root)))
    found.shared = partials.get("DOM_OR4")
    found.widths = {name: finish_case(root, name, entry, partials[name]) for name, entry in found.cases.items()}

    # one signoff run for both
    config = SWEEP.read_text()
    assert config.count('cells = ["TAP", ') == 1
    (root / "signoff" / SWEEP.name).write_text(config.replace('cells = ["TAP", ', 'cells = ["TAP", "DOM_OR4", '))
    _, found.output = signoff(root, "run", f"signoff/{SWEEP.name}", "-j", "2", "--only", "drc,lvs")
    return found


def items(checked, check, name):
    return cell_items(report_items(checked.root, SWEEP.stem, check, checked.output), name)


# SPECIAL CASE

def test_special_case_keeper_passes_drc_lvs_and_kkeeper(checked):
    code, output = checked.build
    assert code == 0, output
    keeper = yaml.safe_load((checked.root / "build" / "views" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    assert keeper["form"] == "special", keeper

    code, output = checked.extract
    assert code == 0, output
    kkeeper = measure.kkeeper_extracted("DOM_OR4", checked.root)
    assert 0.09 <= kkeeper <= 0.11, kkeeper
    for check in ("drc", "lvs"):
        found = items(checked, check, "DOM_OR4")
        assert found and all(item["status"] == "pass" for item in found), (check, found)


# SIZE CORNERS

def test_sweep_lists_every_case_with_a_width():
    cells = tomllib.loads(SWEEP.read_text())["library"]["cells"]
    assert sorted(cells) == sorted(["TAP", *sweep_cases()])


def test_size_corners_draw_and_pass_drc_and_lvs(checked):
    # the shared run's DOM_OR4 against blade's own draw of the same sizes and keeper
    assert checked.shared, checked.build[1]
    assert same_layout(checked.root / "build" / "views" / "DOM_OR4" / "DOM_OR4.gds", checked.shared)

    assert {name: width / 480 for name, width in checked.widths.items()} == \
        {name: entry["sites"] for name, entry in checked.cases.items()}
    for check in ("drc", "lvs"):
        for name in checked.widths:
            found = items(checked, check, name)
            assert found and all(item["status"] == "pass" for item in found), (check, name, found)
