import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from blade import lef
from conftest import ROOT

BUILT = ROOT / "build" / "block"
ROUTED = BUILT / "zero_detect16_routed.v"
MODELS = ROOT / "cells"
FLOW_LIMIT_SECONDS = 300


def make(root, *arguments):
    """Run the block's Makefile in a project folder and return (exit code, output)."""
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(["make", "--no-print-directory", "-C", str(root / "block"), *arguments], env=env,
                          capture_output=True, text=True, timeout=FLOW_LIMIT_SECONDS)
    return done.returncode, done.stdout + done.stderr


def built_block():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED.relative_to(ROOT)} is missing; run make and make block first")
    return ROUTED


def model_files(tmp_path, cell=None, text=None):
    """The logic cells' Verilog models, with one of them replaced by a wrong model written into tmp_path."""
    paths = []
    for name in ("DOM_OR4", "DOM_OR4_STD", "DOM_AND2", "INV_X1"):
        path = MODELS / name / f"{name}.v"
        if name == cell:
            path = tmp_path / f"{name}.v"
            path.write_text(text)
        paths.append(str(path))
    return " ".join(paths)


def simulate(tmp_path, netlist, models=None):
    arguments = ["sim", f"NETLIST={netlist}", f"SIM_OUT={tmp_path / 'sim'}"]
    if models is not None:
        arguments.append(f"MODELS={models}")
    return make(ROOT, *arguments)


@pytest.fixture
def block_tree(project):
    """A copy of the sources with the block's scripts and the cell views and GDS that make built."""
    shutil.copytree(ROOT / "block", project / "block")
    if not (ROOT / "build" / "views").is_dir():
        pytest.fail("build/views is missing; run make first")
    shutil.copytree(ROOT / "build" / "views", project / "build" / "views")
    return project


def merge_module():
    spec = importlib.util.spec_from_file_location("block_merge", ROOT / "block" / "merge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# FUNCTION

def test_routed_block_meets_its_function(tmp_path):
    code, output = simulate(tmp_path, built_block())
    assert code == 0, output
    assert "zero_detect16_tb: 870 evaluations passed" in output


WRONG_AND2 = """module DOM_AND2 (input A, input B, input CLK, output reg Y);
  always @(*) begin
    if (!CLK)
      Y = 1'b0;
    else
      Y = {value};
  end
endmodule
"""


@pytest.mark.parametrize("value, message", [
    ("1'b0", "evaluate D=0001 EN=1: NZ=0 Z=1, expected NZ=1 Z=0"),
    ("1'b1", "evaluate D=0000 EN=0: NZ=1 Z=0, expected NZ=0 Z=1"),
])
def test_nz_stuck_in_evaluation_fails(tmp_path, value, message):
    models = model_files(tmp_path, "DOM_AND2", WRONG_AND2.format(value=value))
    code, output = simulate(tmp_path, built_block(), models)
    assert code != 0
    assert message in output
    assert "evaluations passed" not in output


def test_nz_high_in_precharge_fails(tmp_path):
    models = model_files(tmp_path, "DOM_AND2", "module DOM_AND2 (input A, input B, input CLK, output Y);\n"
                                               "  assign Y = 1'b1;\nendmodule\n")
    code, output = simulate(tmp_path, built_block(), models)
    assert code != 0
    assert "precharge before D=0000 EN=0: NZ=1 Z=0, expected NZ=0 Z=1" in output


def test_z_equal_to_nz_fails(tmp_path):
    models = model_files(tmp_path, "INV_X1", "module INV_X1 (input A, output Y);\n  assign Y = A;\nendmodule\n")
    code, output = simulate(tmp_path, built_block(), models)
    assert code != 0
    assert "NZ=0 Z=0, expected NZ=0 Z=1" in output


def test_routed_netlist_with_an_input_on_vss_fails(tmp_path):
    netlist = tmp_path / "tied.v"
    text = built_block().read_text()
    assert text.count(".A(D[0])") == 1
    netlist.write_text(text.replace(".A(D[0])", ".A(VSS)"))
    code, output = simulate(tmp_path, netlist)
    assert code != 0
    assert "evaluate D=0001 EN=1: NZ=0 Z=1, expected NZ=1 Z=0" in output


@pytest.mark.parametrize("instance", ["first_or0", "first_or1", "first_or2", "first_or3", "second_or"])
def test_or_cell_that_never_precharges_fails(tmp_path, instance):
    # CLK on VDD leaves Y high from the last word that set it, which only a later zero word shows
    netlist = tmp_path / "clock_tied.v"
    text = built_block().read_text()
    start = text.index(f" {instance} (")
    end = text.index(");", start)
    cell = text[start:end]
    assert cell.count(".CLK(CLK)") == 1, cell
    netlist.write_text(text[:start] + cell.replace(".CLK(CLK)", ".CLK(VDD)") + text[end:])
    code, output = simulate(tmp_path, netlist)
    assert code != 0
    assert "evaluate D=0000 EN=1: NZ=1 Z=0, expected NZ=0 Z=1" in output


def test_missing_netlist_fails(tmp_path):
    code, output = simulate(tmp_path, tmp_path / "none.v")
    assert code != 0
    assert f"sim: missing {tmp_path / 'none.v'}" in output


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text("module zero_detect16 (CLK\n")
    code, output = simulate(tmp_path, netlist)
    assert code != 0
    assert "evaluations passed" not in output


# TRACKS

def test_flow_tracks_are_the_pin_tracks_of_the_lef_writer():
    tracks = {}
    for line in (ROOT / "block" / "make_tracks.tcl").read_text().splitlines():
        found = re.fullmatch(r"make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)", line)
        if found:
            tracks[found[1]] = [round(float(value) * 1000) for value in found.groups()[1:]]
    assert tracks["Metal1"][2:] == [0, lef.TRACK_Y]
    assert tracks["Metal2"][:2] == [lef.TRACK_X0, lef.TRACK_X]


# NETLIST

def test_undriven_output_stops_the_netlist(block_tree):
    rtl = block_tree / "block" / "zero_detect16.v"
    rtl.write_text("".join(line for line in rtl.read_text().splitlines(keepends=True) if "output_inv" not in line))
    code, output = make(block_tree, "netlist")
    assert code != 0
    assert "Wire zero_detect16.\\Z is used but has no driver" in output


def test_missing_cell_model_stops_the_netlist(block_tree):
    (block_tree / "cells" / "INV_X1" / "INV_X1.v").unlink()
    code, output = make(block_tree, "netlist")
    assert code != 0
    assert not (block_tree / "build" / "block" / "zero_detect16.v").exists()


# FLOW

def test_flow_gives_the_same_block_on_a_second_run(block_tree):
    code, output = make(block_tree)
    assert code == 0, output
    for name in ("zero_detect16.def", "zero_detect16_routed.v", "zero_detect16.gds"):
        assert (block_tree / "build" / "block" / name).read_bytes() == (BUILT / name).read_bytes(), name


def test_missing_cell_lef_stops_the_flow(block_tree):
    (block_tree / "build" / "views" / "INV_X1" / "INV_X1.lef").unlink()
    code, output = make(block_tree)
    assert code != 0
    assert "flow: missing input build/views/INV_X1/INV_X1.lef" in output
    assert list((block_tree / "build" / "block").glob("*.gds")) == []


def test_missing_cell_gds_stops_the_merge(block_tree):
    (block_tree / "build" / "views" / "DOM_OR4" / "DOM_OR4.gds").unlink()
    code, output = make(block_tree)
    assert code != 0
    assert "merge: missing cell GDS build/views/DOM_OR4/DOM_OR4.gds for DOM_OR4" in output
    assert (block_tree / "build" / "block" / "zero_detect16.def").is_file()
    assert list((block_tree / "build" / "block").glob("*.gds")) == []


def test_failed_flow_leaves_no_block_of_an_earlier_run(block_tree):
    (block_tree / "build" / "block").mkdir(parents=True)
    (block_tree / "build" / "block" / "zero_detect16.gds").write_text("an earlier run")
    (block_tree / "build" / "views" / "TAP" / "TAP.lef").unlink()
    code, output = make(block_tree)
    assert code != 0
    assert not (block_tree / "build" / "block" / "zero_detect16.gds").exists()


# MERGE

def merge_inputs(tmp_path):
    if not (BUILT / "zero_detect16.def").is_file():
        pytest.fail("build/block/zero_detect16.def is missing; run make block first")
    views = tmp_path / "views"
    shutil.copytree(ROOT / "build" / "views", views)
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    lefs = [Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef",
            ROOT / "lef" / "blade_site.lef", *sorted((ROOT / "build" / "views").glob("*/*.lef"))]
    layer_map = lefs[0].parents[3] / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    return {"def_path": BUILT / "zero_detect16.def", "lefs": lefs, "layer_map": layer_map, "views": views,
            "top": "zero_detect16", "output": tmp_path / "out" / "zero_detect16.gds"}


def test_merge_writes_every_placed_cell(tmp_path):
    inputs = merge_inputs(tmp_path)
    inputs["output"].parent.mkdir()
    placed = merge_module().merge(**inputs)
    assert placed == ["DOM_AND2", "DOM_OR4", "DOM_OR4_STD", "FILL1", "FILL2", "FILL4", "INV_X1", "TAP"]
    assert sorted(path.name for path in inputs["output"].parent.iterdir()) == ["zero_detect16.gds"]


def test_merge_stops_on_a_gds_of_another_cell(tmp_path):
    inputs = merge_inputs(tmp_path)
    inputs["output"].parent.mkdir()
    shutil.copy(inputs["views"] / "FILL2" / "FILL2.gds", inputs["views"] / "FILL1" / "FILL1.gds")
    merge = merge_module()
    with pytest.raises(merge.MergeError, match="FILL1.gds holds no shapes of cell FILL1"):
        merge.merge(**inputs)
    assert list(inputs["output"].parent.iterdir()) == []


def test_merge_stops_on_a_garbled_gds(tmp_path):
    inputs = merge_inputs(tmp_path)
    inputs["output"].parent.mkdir()
    (inputs["views"] / "TAP" / "TAP.gds").write_text("not a stream file")
    code = merge_module().main(["--def", str(inputs["def_path"]), *[item for lef in inputs["lefs"] for item in ("--lef", str(lef))],
                                "--map", str(inputs["layer_map"]), "--views", str(inputs["views"]),
                                "--top", "zero_detect16", "--output", str(inputs["output"])])
    assert code == 1
    assert list(inputs["output"].parent.iterdir()) == []


def test_merge_stops_on_a_cell_that_no_lef_holds(tmp_path):
    inputs = merge_inputs(tmp_path)
    inputs["lefs"] = [lef for lef in inputs["lefs"] if lef.name != "INV_X1.lef"]
    merge = merge_module()
    with pytest.raises(merge.MergeError, match="no LEF holds cell INV_X1"):
        merge.merge(**inputs)
