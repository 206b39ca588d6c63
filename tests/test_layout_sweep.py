import dataclasses
import os
import shutil
import subprocess
import tomllib

import klayout.db as db
import yaml

from blade import build, lef, library, netlist
from conftest import ROOT, cell_items, copy_built, copy_sources, report_items, signoff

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


# One KLayout run draws every case, because KLayout takes about 3.5 s to start and a case a fraction of a second. It
# loads the project's layout/build.rb once for each case, with the -rd values that blade's draw passes.
DRAW_EVERY_CASE = """
File.readlines($cases, chomp: true).each do |line|
  $cell, $sizes, $keeper, $out = line.split("\\t")
  load File.join($root, 'layout', 'build.rb')
end
"""


def draw_cases(root, cases):
    """Draw sweep cases with their cells' own macro in one KLayout run. Returns {cell name: drawn file}."""
    partials = {name: root / "build" / "views" / name / f"{name}.partial.gds" for name in cases}
    for path in partials.values():
        path.parent.mkdir(parents=True, exist_ok=True)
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
