import re
import shutil
import tomllib
from pathlib import Path

import pytest
import yaml

from blade import lef, library, measure, netlist, sizes, spice
from blade.errors import BladeError
from conftest import ROOT


def size_file(tmp_path, w, l):
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump({"cell": "INV_X1", "devices": {"MN": {"w": w, "l": l}, "MP": {"w": 1.12, "l": 0.13}}}))
    return path


# SIZE FILES

def test_sizes_at_the_least_width_and_length_pass(tmp_path):
    read = sizes.read(size_file(tmp_path, 0.15, 0.13), library.spec("INV_X1"))
    assert read["devices"]["MN"] == {"w": 0.15, "l": 0.13}


@pytest.mark.parametrize("w, l, message", [(0.145, 0.13, "below the least 0.15"), (0.15, 0.125, "below the least 0.13"),
                                           (0.152, 0.13, "off the 0.005 um grid"), ("wide", 0.13, "not a number")])
def test_sizes_just_past_a_limit_fail(tmp_path, w, l, message):
    with pytest.raises(BladeError, match=message):
        sizes.read(size_file(tmp_path, w, l), library.spec("INV_X1"))


def test_size_file_of_another_cell_fails(tmp_path):
    with pytest.raises(BladeError, match="not of DOM_OR4"):
        sizes.read(size_file(tmp_path, 0.74, 0.13), library.spec("DOM_OR4"))


def test_twin_reads_the_size_file_of_dom_or4():
    twin = sizes.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", library.spec("DOM_OR4_STD"))
    assert twin == sizes.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", library.spec("DOM_OR4"))


def test_twin_refuses_a_size_file_in_its_own_name(tmp_path):
    path = tmp_path / "sizes.yaml"
    path.write_text((ROOT / "cells" / "DOM_OR4" / "sizes.yaml").read_text().replace("cell: DOM_OR4\n", "cell: DOM_OR4_STD\n"))
    assert "cell: DOM_OR4_STD" in path.read_text()
    with pytest.raises(BladeError, match=r"not of DOM_OR4 \(whose sizes DOM_OR4_STD takes\)"):
        sizes.read(path, library.spec("DOM_OR4_STD"))


def test_missing_size_file_fails(tmp_path):
    with pytest.raises(BladeError, match="is missing"):
        sizes.read(tmp_path / "sizes.yaml", library.spec("INV_X1"))


# SCHEMATIC

def test_split_keeper_schematic():
    spec = library.spec("DOM_OR4")
    cell_sizes = sizes.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", spec)
    keeper = {"MKP1": {"w": 0.15, "l": 0.13}, "MKP2": {"w": 0.15, "l": 0.145}}
    lines = netlist.cdl(spec, netlist.devices(spec, cell_sizes, keeper), "test").splitlines()
    assert ".SUBCKT DOM_OR4 A B C D CLK Y VDD VSS" in lines
    assert "MKP2 K VSS VDD VDD sg13_lv_pmos W=0.15u L=0.145u" in lines
    assert "MKP1 X Y K VDD sg13_lv_pmos W=0.15u L=0.13u" in lines
    assert [line.split()[2] for line in lines if re.match("M[ABCD] ", line)] == ["A", "B", "C", "D"]


def test_standard_keeper_schematic():
    spec = library.spec("DOM_OR4_STD")
    cell_sizes = sizes.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", spec)
    lines = netlist.cdl(spec, netlist.devices(spec, cell_sizes, {"MKP": {"w": 0.15, "l": 0.245}}), "test").splitlines()
    assert ".SUBCKT DOM_OR4_STD A B C D CLK Y VDD VSS" in lines
    assert "MKP X Y VDD VDD sg13_lv_pmos W=0.15u L=0.245u" in lines
    assert not [line for line in lines if line.startswith(("MKP1", "MKP2"))]


def test_series_pull_down_chains_its_inputs():
    spec = library._domino("DOM_AND2", ("A", "B"), "series", "A & B")
    parts = netlist.pdn_devices(spec, {"w": 1.0, "l": 0.13})
    assert [(one.drain, one.gate, one.source) for one in parts] == [("X", "A", "N1"), ("N1", "B", "F")]


# NGSPICE

def test_project_runs_ngspice_on_one_thread():
    assert "set num_threads=1" in spice.spiceinit().splitlines()
    config = tomllib.loads((ROOT / "signoff" / "blade.toml").read_text())
    assert "set num_threads=1" in config["spice"]["init"]


def test_values_refuse_a_missing_or_garbled_figure():
    assert spice.values("dom_or4 = 1.0e-01\n", "dom_or4") == {"dom_or4": 0.1}
    with pytest.raises(BladeError, match="no value for dom_or4"):
        spice.values("dom_or4 = 1.0e-0x1\n", "dom_or4")
    with pytest.raises(BladeError, match="no value for dom_or4"):
        spice.values("", "dom_or4")


def test_missing_extracted_netlist_stops(project):
    with pytest.raises(BladeError, match="build/extracted/DOM_OR4.spice is missing"):
        measure.kkeeper_extracted("DOM_OR4", project)


def extracted_copy(project, without=None, gds_later=False, gds=True):
    """The hand-written extracted DOM_OR4 of tests/cases, less the transistor whose gate is on net without."""
    import os

    folder = project / "build" / "extracted"
    folder.mkdir(parents=True)
    lines = (ROOT / "tests" / "cases" / "dom_or4_extracted.spice").read_text().splitlines()
    kept = [line for line in lines if not (line.startswith("X") and line.split()[2] == without)]
    (folder / "DOM_OR4.spice").write_text("\n".join(kept) + "\n")
    views = project / "build" / "views" / "DOM_OR4"
    views.mkdir(parents=True, exist_ok=True)
    shutil.copy(project / "cells" / "DOM_OR4" / "DOM_OR4.cdl", views)
    if not gds:
        return
    gds = views / "DOM_OR4.gds"
    gds.write_bytes(b"")
    stamp = (folder / "DOM_OR4.spice").stat().st_mtime
    os.utime(gds, (stamp + (1 if gds_later else -1),) * 2)


def test_extracted_netlist_of_the_same_devices_is_taken(project):
    extracted_copy(project)
    assert measure.extracted_netlist("DOM_OR4", project).name == "DOM_OR4.spice"


def test_extracted_netlist_older_than_the_layout_stops(project):
    extracted_copy(project, gds_later=True)
    with pytest.raises(BladeError, match="is older than build/views/DOM_OR4/DOM_OR4.gds"):
        measure.extracted_netlist("DOM_OR4", project)


def test_extracted_netlist_short_of_a_device_stops(project):
    extracted_copy(project, without="D")
    with pytest.raises(BladeError, match="holds 10 transistors and build/views/DOM_OR4/DOM_OR4.cdl 11"):
        measure.extracted_netlist("DOM_OR4", project)


def test_extracted_netlist_without_its_layout_stops(project):
    extracted_copy(project, gds=False)
    with pytest.raises(BladeError, match="DOM_OR4.gds is missing"):
        measure.extracted_netlist("DOM_OR4", project)


def test_extracted_netlist_without_a_schematic_stops(project):
    extracted_copy(project)
    (project / "build" / "views" / "DOM_OR4" / "DOM_OR4.cdl").unlink()
    with pytest.raises(BladeError, match="DOM_OR4 has no schematic .* cannot be compared with one"):
        measure.extracted_netlist("DOM_OR4", project)


def test_extracted_netlist_short_of_a_device_without_layout_or_schematic_stops(project):
    extracted_copy(project, without="D", gds=False)
    (project / "build" / "views" / "DOM_OR4" / "DOM_OR4.cdl").unlink()
    with pytest.raises(BladeError, match="DOM_OR4.gds is missing"):
        measure.extracted_netlist("DOM_OR4", project)


def kit_copy(project, name, drop=0):
    """The kit cell's netlist as make extracted it, less its first drop transistors."""
    source = ROOT / "build" / "extracted" / f"{name}.spice"
    assert source.is_file(), f"{source} is missing: run make first"
    lines = source.read_text().splitlines()
    dropped = [number for number, line in enumerate(lines) if measure.TRANSISTOR.match(line)][:drop]
    (project / "build" / "extracted").mkdir(parents=True, exist_ok=True)
    (project / "build" / "extracted" / f"{name}.spice").write_text(
        "\n".join(line for number, line in enumerate(lines) if number not in dropped) + "\n")


def test_kit_netlist_short_of_a_device_stops(project):
    kit_copy(project, "sg13g2_or4_1", drop=1)
    with pytest.raises(BladeError, match="holds 9 transistors and sg13g2_or4_1 in the kit's CDL 10"):
        measure.extracted_netlist("sg13g2_or4_1", project)


def test_kit_netlist_without_the_kit_cdl_stops(project, monkeypatch):
    kit_copy(project, "sg13g2_inv_1")
    assert measure.extracted_netlist("sg13g2_inv_1", project).name == "sg13g2_inv_1.spice"
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    with pytest.raises(BladeError, match="the kit's CDL is not at"):
        measure.extracted_netlist("sg13g2_inv_1", project)


def test_kit_netlist_of_a_cell_the_kit_lacks_stops(project):
    (project / "build" / "extracted").mkdir(parents=True)
    (project / "build" / "extracted" / "sg13g2_nocell_1.spice").write_text("")
    with pytest.raises(BladeError, match="holds 0 subcircuits sg13g2_nocell_1, not one"):
        measure.extracted_netlist("sg13g2_nocell_1", project)


@pytest.mark.parametrize("name", [*library.CELLS, *(one for one in measure.KIT_COMPARE_CELLS if one not in library.CELLS)])
def test_built_netlists_match_their_schematics(name):
    assert measure.extracted_netlist(name, ROOT).name == f"{name}.spice"


def split_inverter(project, length=None):
    """Draw MINVP of the extracted copy as two fingers, the second of another length where one is given."""
    path = project / "build" / "extracted" / "DOM_OR4.spice"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if " sg13_lv_pmos " in line and line.split()[2] == "x")
    second = lines[index].replace(lines[index].split()[0], "X99", 1)
    if length:
        second = re.sub(r"\bl=\S+", f"l={length}", second)
    lines.insert(index + 1, second)
    path.write_text("\n".join(lines) + "\n")


def test_extracted_netlist_with_fingers_of_one_device_is_taken(project):
    extracted_copy(project)
    split_inverter(project)
    assert measure.extracted_netlist("DOM_OR4", project).name == "DOM_OR4.spice"


def test_extracted_netlist_with_a_finger_of_another_length_stops(project):
    extracted_copy(project)
    split_inverter(project, "0.18u")
    with pytest.raises(BladeError, match="holds 12 transistors and build/views/DOM_OR4/DOM_OR4.cdl 11"):
        measure.extracted_netlist("DOM_OR4", project)


def test_extracted_transistor_line_without_a_length_counts_as_none(project):
    extracted_copy(project)
    path = project / "build" / "extracted" / "DOM_OR4.spice"
    path.write_text(re.sub(r"(?m)^(X1 .*?) l=\S+", r"\1", path.read_text()))
    with pytest.raises(BladeError, match="holds 10 transistors"):
        measure.extracted_netlist("DOM_OR4", project)


# FAULTS

def test_fault_patches_say_they_are_deliberate():
    patches = sorted((ROOT / "tests" / "faults").glob("*.patch"))
    assert patches
    for path in patches:
        assert "deliberate test bug" in path.read_text().splitlines()[0].lower(), path


def test_every_fault_patch_is_configured():
    config = tomllib.loads((ROOT / "signoff" / "blade.toml").read_text())
    named = {Path(entry["patch"]).name for entry in config["fault"] if "patch" in entry}
    assert named == {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")}


# PIN ACCESS

def test_every_signal_pin_meets_two_track_crossings():
    for path in sorted(ROOT.glob("cells/*/*.lef")):
        for pin, rects in lef.pin_rects(path.read_text()).items():
            assert max(len(lef.crossings(rect)) for rect in rects) >= 2, (path.name, pin)


@pytest.mark.parametrize("rect, count", [
    ((135, 2375, 345, 3085), 2),    # 0.21 wide on track x 0.24, holding y 2.52 and 2.94 with their end enclosure
    ((136, 2375, 345, 3085), 0),    # 1 nm short of the Via1's side enclosure
    ((135, 2376, 345, 3085), 1),    # 1 nm short below 2.52
    ((135, 2375, 345, 3084), 1),    # 1 nm short above 2.94
    ((615, 2375, 825, 3085), 2),    # the next track, x 0.72
])
def test_crossings_just_inside_and_past_the_via_enclosure(rect, count):
    assert len(lef.crossings(rect)) == count


def test_crossings_refuse_an_empty_rectangle():
    with pytest.raises(BladeError, match="no area"):
        lef.crossings((300, 100, 300, 900))


def test_pin_rects_refuse_a_line_they_do_not_read():
    text = "  PIN A\n    DIRECTION INPUT ;\n    PORT\n      LAYER Metal1 ;\n        POLYGON 0 0 1 1 0 1 ;\n    END\n  END A\n"
    with pytest.raises(BladeError, match="not read"):
        lef.pin_rects(text)


def test_bench_without_a_title_line_stops(tmp_path):
    deck = tmp_path / "untitled.sp"
    deck.write_text(".tran 1n 10n\n.end\n")
    with pytest.raises(BladeError, match="has no title line"):
        measure.bench_body(deck)
    deck.write_text("")
    with pytest.raises(BladeError, match="has no title line"):
        measure.bench_body(deck)


def test_bench_body_drops_title_and_end(tmp_path):
    deck = tmp_path / "titled.sp"
    deck.write_text("* a title\nvdd vdd 0 1.2\n.END\n")
    assert measure.bench_body(deck) == "vdd vdd 0 1.2"


def test_static_cell_has_no_keeper_to_measure():
    with pytest.raises(BladeError, match="INV_X1 is a static cell and has no keeper"):
        measure.kkeeper_extracted("INV_X1", ROOT)
