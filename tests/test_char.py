import json
import math
import re
import shutil
from pathlib import Path

import pytest

from blade import char, library, spice
from blade.errors import BladeError
from conftest import ROOT, blade

OR4 = library.spec("DOM_OR4")
AND2 = library.spec("DOM_AND2")


# CORNERS

def test_corners_of_each_supply():
    assert [corner.name for corner in char.corners(None, None)] == ["typ", "slow"]
    assert [corner.name for corner in char.corners(None, "1.2")] == ["typ", "slow"]
    assert [corner.name for corner in char.corners(None, "low")] == ["typ_low", "slow_low"]
    assert [corner.name for corner in char.corners(["slow", "typ"], "1.2")] == ["typ", "slow"]
    assert [corner.name for corner in char.corners(["slow_low"], None)] == ["slow_low"]


@pytest.mark.parametrize("names, vdd, message", [
    (["fastest"], None, "no Liberty corner is called fastest; the corners are typ, slow, typ_low, slow_low"),
    (["hot"], None, "no Liberty corner is called hot"),
    (None, "1.0", "--vdd 1.0 is not a supply"),
    (["typ_low"], "1.2", "corner typ_low is not at --vdd 1.2, whose corners are typ, slow"),
    (["typ"], "low", "corner typ is not at --vdd low"),
])
def test_corners_refused(names, vdd, message):
    with pytest.raises(BladeError, match=re.escape(message)):
        char.corners(names, vdd)


def test_library_names_in_the_kits_manner():
    assert char.library_name(spice.CORNERS["typ"]) == "blade_typ_1p20V_25C"
    assert char.library_name(spice.CORNERS["slow"]) == "blade_slow_1p08V_125C"
    assert char.library_name(spice.CORNERS["typ_low"]) == "blade_typ_0p90V_25C"
    assert char.library_name(spice.CORNERS["slow_low"]) == "blade_slow_0p81V_125C"
    with pytest.raises(BladeError, match="process fs"):
        char.library_name(spice.CORNERS["hot"])


# LOGIC AND STATES

def test_side_states_of_the_two_pull_down_networks():
    assert char.sensitising(OR4, "B") == [{"A": 0, "C": 0, "D": 0}]
    assert char.sensitising(AND2, "A") == [{"B": 1}]
    assert char.fewest_high(OR4) == [{"A": 0, "B": 0, "C": 0, "D": 1}, {"A": 0, "B": 0, "C": 1, "D": 0},
                                     {"A": 0, "B": 1, "C": 0, "D": 0}, {"A": 1, "B": 0, "C": 0, "D": 0}]
    assert char.fewest_high(AND2) == [{"A": 1, "B": 1}]
    with pytest.raises(BladeError, match="names C"):
        char.holds("A & C", {"A": 1})


def test_leakage_states_split_by_y_where_the_function_is_false():
    or4 = char.leakage_states(OR4)
    and2 = char.leakage_states(AND2)
    assert len(or4) == 16 + 15 + 2 and len(and2) == 4 + 1 + 3 * 2
    conditions = [state[0] for state in and2]
    assert "A&!B&CLK&Y" in conditions and "A&!B&CLK&!Y" in conditions and "A&B&CLK" in conditions
    assert "!A&!B&!C&!D&CLK&Y" in [state[0] for state in or4]
    assert [state[0] for state in char.leakage_states(library.spec("INV_X1"))] == ["!A", "A"]


# PICKS

@pytest.mark.parametrize("delays, chosen", [([0.10, 0.12], "second"), ([0.12, 0.10], "first"), ([0.11, 0.11], "first")])
def test_slowest_side_state_in_either_order(delays, chosen):
    assert char.slowest(["first", "second"], delays) == chosen


@pytest.mark.parametrize("delays", [[0.1, math.nan], [0.1, None], [0.1, "fast"], [0.1], []])
def test_slowest_refuses_a_missing_or_garbled_delay(delays):
    with pytest.raises(BladeError):
        char.slowest(["first", "second"], delays)


@pytest.mark.parametrize("values, worst", [([100.0, 120.5], "B"), ([120.5, 100.0], "A"), ([120.5, 120.5], "A")])
def test_worst_leakage_in_either_order(values, worst):
    states = [{"when": "A", "value": values[0]}, {"when": "B", "value": values[1]}]
    assert char.worst_leakage(states)["when"] == worst


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "120", -1.0, True])
def test_worst_leakage_refuses_a_missing_or_garbled_figure(value):
    with pytest.raises(BladeError, match="no figure of power"):
        char.worst_leakage([{"when": "A", "value": 100.0}, {"when": "B", "value": value}])
    with pytest.raises(BladeError, match="no leakage state"):
        char.worst_leakage([])


def table(value):
    axes = char.INDEXES["1.2", "domino"]
    return [[value] * len(axes.loads) for _ in axes.slews]


@pytest.mark.parametrize("second, same", [
    (0.1009, True),      # 0.9% apart
    (0.1011, False),     # 1.1% apart
    (0.0991, True),
    (0.0989, False),
])
def test_alike_arcs_just_inside_and_past_the_bound(second, same):
    first = {"cell_rise": table(0.1), "rise_transition": table(0.05)}
    other = {"cell_rise": table(second), "rise_transition": table(0.05)}
    assert char.alike(first, other) is same
    assert char.alike(other, first) is same


def test_alike_arcs_within_a_picosecond_where_small():
    first = {"cell_rise": table(0.02), "rise_transition": table(0.02)}
    assert char.alike(first, {"cell_rise": table(0.0209), "rise_transition": table(0.02)})
    assert not char.alike(first, {"cell_rise": table(0.0211), "rise_transition": table(0.02)})


@pytest.mark.parametrize("damage, message", [
    (lambda arc: arc.pop("rise_transition"), "no rise_transition"),
    (lambda arc: arc["cell_rise"].pop(), "tables to compare are 6 by 6 and 5 by 6"),
    (lambda arc: arc["cell_rise"][2].__setitem__(3, math.nan), "holds"),
])
def test_alike_refuses_a_missing_or_garbled_table(damage, message):
    first = {"cell_rise": table(0.1), "rise_transition": table(0.05)}
    other = {"cell_rise": table(0.1), "rise_transition": table(0.05)}
    damage(other)
    with pytest.raises(BladeError, match=message):
        char.alike(first, other)


# SEARCH

def step_at(boundary):
    """A cell that works from the boundary on, as the regenerative keeper makes it: a step."""
    return lambda separation: 0.5 if separation >= boundary else -0.5


@pytest.mark.parametrize("boundary", [-0.0313, 0.0, 0.0123, 0.2])
def test_search_finds_a_step_on_its_working_side(boundary):
    answer, runs = char.search(step_at(boundary), 0.0, 0.02, "case")
    assert boundary <= answer <= boundary + char.RESOLUTION_NS
    assert runs <= char.MOST_RUNS


def test_search_one_step_past_its_bracket():
    # the widest try is start + step * (2 ** MOST_WIDENINGS - 1)
    reach = 0.002 * (2 ** char.MOST_WIDENINGS - 1)
    answer, _ = char.search(step_at(reach - 0.0005), 0.0, 0.002, "case")
    assert answer <= reach
    with pytest.raises(BladeError, match=r"DOM_OR4 at typ, setup_rising of A at constrained slew 0.0186 ns.*no bracket; "
                                         r"the cell fails at every separation"):
        char.search(step_at(reach + 0.0005), 0.0, 0.002, "DOM_OR4 at typ, setup_rising of A at constrained slew 0.0186 ns")
    with pytest.raises(BladeError, match="no bracket; the cell works"):
        char.search(step_at(-reach - 0.0005), 0.0, 0.002, "case")


def test_search_that_does_not_settle_stops(monkeypatch):
    monkeypatch.setattr(char, "MOST_RUNS", 4)
    with pytest.raises(BladeError, match="did not settle within 4 runs"):
        char.search(step_at(0.0123), 0.0, 0.02, "case")


@pytest.mark.parametrize("figure", [math.nan, math.inf])
def test_search_refuses_a_garbled_run(figure):
    with pytest.raises(BladeError, match="gave"):
        char.search(lambda separation: figure, 0.0, 0.02, "case")


def test_search_resolution_is_kept():
    answer, runs = char.search(step_at(0.1234), 0.1, 0.01, "case", resolution=0.02)
    assert 0.1234 <= answer <= 0.1434
    fine, more = char.search(step_at(0.1234), 0.1, 0.01, "case")
    assert 0.1234 <= fine <= 0.1254 and more > runs


def test_prediction_of_a_plane_is_exact():
    slews = char.CONSTRAINT_SLEWS["1.2"]
    plane = [[0.01 + 0.3 * row_slew - 0.2 * column_slew for column_slew in slews] for row_slew in slews]
    found = [[None] * len(slews) for _ in slews]
    previous = None
    for row, column in char.snake(len(slews), len(slews)):
        start, sure = char.predict(found, row, column, previous, slews)
        if previous is not None and sure:
            assert start == pytest.approx(plane[row][column])
        found[row][column] = plane[row][column]
        previous = (row, column)


# THE SEARCH ON AN RC CASE
# A step into an RC of 100 ps, observed at 1 ns, passes half the swing when it starts tau ln 2 before then.

RC_DECK = """* step into an RC
vin in 0 pwl(0 0 1 0)
r1 in out 1k
c1 out 0 100f
.end
"""


def test_search_on_an_rc_case_with_a_known_answer(tmp_path):
    session = char.Session(RC_DECK, tmp_path / "rc", "rc case")
    try:
        def works(separation):
            start = 1.0 - separation
            found = session.ask([f"alter @vin[pwl] = [ 0 0 {start:.6g}n 0 {start + 0.001:.6g}n 1 2n 1 ]",
                                 "tran 0.5p 1.001n", "meas tran level find v(out) at=1n", "print level", "destroy all"])
            return found["level"] - 0.5

        answer, runs = char.search(works, 0.0, 0.02, "rc case")
    finally:
        session.close()
    expected = 0.1 * math.log(2) + 0.0005         # the input's 1 ps ramp, measured from its start
    assert expected <= answer <= expected + char.RESOLUTION_NS + 0.0002
    assert runs <= 10


def test_session_stops_on_an_ngspice_error(tmp_path):
    deck = "* a source on a model that is not there\nm1 d g 0 0 nosuchmodel\nvg g 0 1\n.end\n"
    with pytest.raises(BladeError, match="ngspice"):
        session = char.Session(deck, tmp_path / "bad", "bad case")
        try:
            session.ask(["op"])
        finally:
            session.close()


# A TABLE THAT DOES NOT SETTLE

class Stuck:
    """A runner whose Y never reaches its rail."""

    def __init__(self):
        self.vdd, self.corner, self.where = 1.2, spice.CORNERS["typ"], "DOM_OR4 at typ, A to Y"
        self.session = type("Session", (), {"folder": Path("nowhere")})()
        self.calls = 0

    def run(self, edges, levels, load, stop, step, measures, point, complete=True):
        self.calls += 1
        return {"lvl_xdut_x": 1.2, "lvl_y": 0.0, "final": 0.3, "delay": 1e-10, "lower": 1e-10, "upper": 2e-10,
                "charge": -1e-15, "standing": -1e-10, "input_charge": 1e-15}


def test_edge_that_does_not_settle_stops():
    runner = Stuck()
    edge = char.Edge(runner, "A", True, {"A": 0, "B": 0, "C": 0, "D": 0, "CLK": 1}, {"xdut.x": 1, "y": 0}, 1)
    with pytest.raises(BladeError, match=r"DOM_OR4 at typ, A to Y at slew 0.0186 ns.*Y had not settled"):
        edge.at(0.0186, 0.001, "slew 0.0186 ns, load 0.001 pF")
    assert runner.calls == char.LONGER_RUNS + 1


def test_edge_from_a_wrong_state_stops():
    runner = Stuck()
    edge = char.Edge(runner, "A", True, {"A": 0, "B": 0, "C": 0, "D": 0, "CLK": 1}, {"xdut.x": 0, "y": 1}, 1)
    with pytest.raises(BladeError, match="xdut.x is at 1.200 V before the edge"):
        edge.at(0.0186, 0.001, "slew 0.0186 ns, load 0.001 pF")


# INPUTS THAT CANNOT BE CHARACTERISED

def test_cell_not_built_stops(tmp_path):
    with pytest.raises(BladeError, match="DOM_OR4 is not built"):
        char.built_cell("DOM_OR4", tmp_path)


def test_missing_extracted_netlist_stops(tmp_path):
    views = tmp_path / library.VIEWS / "DOM_OR4"
    views.mkdir(parents=True)
    (views / "DOM_OR4.lef").write_text((ROOT / "cells" / "DOM_OR4" / "DOM_OR4.lef").read_text())
    with pytest.raises(BladeError, match="build/extracted/DOM_OR4.spice is missing"):
        char.built_cell("DOM_OR4", tmp_path)


@pytest.mark.parametrize("args, message", [
    (["--corner", "fastest"], "no Liberty corner is called fastest"),
    (["--vdd", "1.0"], "--vdd 1.0 is not a supply"),
    (["--corner", "typ_low", "--vdd", "1.2"], "corner typ_low is not at --vdd 1.2"),
    (["--cells", "DOM_OR9"], "unknown cell 'DOM_OR9'"),
    (["--out", "lib"], "blade char writes into build/"),
    (["--jobs", "0"], "--jobs 0 must be at least 1"),
    (["--rewrite", "--cells", "DOM_OR4"], "--rewrite writes every cell of the stored results, so it takes no --cells"),
])
def test_command_refuses_its_arguments_and_writes_nothing(tmp_path, args, message):
    code, output = blade(tmp_path_project(tmp_path), "char", *args)
    assert code == 1 and message in output
    assert not (tmp_path / "project" / "build" / "lib").exists()


def tmp_path_project(tmp_path):
    root = tmp_path / "project"
    (root / "layout").mkdir(parents=True)
    (root / "layout" / "build.rb").write_text("")
    (root / "cells").mkdir()
    return root


# REWRITE FROM STORED RESULTS

BUILT = ROOT / "build"
FULL_SUPPLY = char.corners(None, "1.2")


def stored_project(tmp_path):
    """A project with the results that make stored for typ and slow, and nothing else built."""
    root = tmp_path_project(tmp_path)
    (root / "build" / "char").mkdir(parents=True)
    for corner in FULL_SUPPLY:
        source = BUILT / "char" / f"{corner.name}.json"
        assert source.is_file(), f"{source} is missing: run make first"
        shutil.copyfile(source, root / "build" / "char" / source.name)
    return root


def test_rewrite_gives_the_files_of_the_full_run(tmp_path):
    # make characterised the library with a full run, which wrote build/lib and the models beside the views
    root = stored_project(tmp_path)
    code, output = blade(root, "char", "--rewrite", "--corner", "typ", "--corner", "slow", "--vdd", "1.2")
    assert code == 0, output
    written = sorted(path.relative_to(root / "build") for path in (root / "build").glob("*/**/*.*")
                     if path.parent.name != "char")
    expected = sorted([*(Path("lib") / f"{char.library_name(corner)}.lib" for corner in FULL_SUPPLY),
                       *(Path("views") / name / f"{name}.v" for name in ("INV_X1", "DOM_AND2", "DOM_OR4", "DOM_OR4_STD"))])
    assert written == expected
    for path in written:
        assert (root / "build" / path).read_bytes() == (BUILT / path).read_bytes(), path


def edited(change):
    """A change to the stored results as data."""
    def apply(text):
        results = json.loads(text)
        change(results)
        return json.dumps(results)
    return apply


def or4(results):
    return next(cell for cell in results["cells"] if cell["name"] == "DOM_OR4")


@pytest.mark.parametrize("corner, change, message", [
    ("slow", None, "build/char/slow.json is missing"),
    ("typ", lambda text: text[:len(text) // 2], "build/char/typ.json can't be read (JSONDecodeError"),
    ("slow", lambda text: "", "build/char/slow.json can't be read (JSONDecodeError"),
    ("typ", lambda text: "[]", "build/char/typ.json holds no characterisation results"),
    ("slow", edited(lambda results: results["corner"].update(temp=25)), "build/char/slow.json holds results of corner"),
    ("typ", edited(lambda results: results.update(library="blade_slow_1p08V_125C")),
     "build/char/typ.json names the library 'blade_slow_1p08V_125C', not blade_typ_1p20V_25C"),
    ("typ", edited(lambda results: results["cells"][0].pop("name")), "build/char/typ.json: the cells are missing"),
    ("typ", edited(lambda results: results["cells"].pop()), "build/char/slow.json holds the cells"),
    ("slow", edited(lambda results: or4(results)["arcs"][0]["cell_rise"][3].pop()),
     "build/char/slow.json: DOM_OR4: arc combinational from A cell_rise is not 6 by 6"),
    ("typ", edited(lambda results: results.pop("made_by")), "build/char/typ.json: results: made_by is missing"),
])
def test_rewrite_stops_on_a_missing_or_garbled_results_file(tmp_path, corner, change, message):
    root = stored_project(tmp_path)
    path = root / "build" / "char" / f"{corner}.json"
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    with pytest.raises(BladeError, match=re.escape(message)):
        char.rewrite(FULL_SUPPLY, root, root / "build" / "lib", show=lambda line: None)
    assert not (root / "build" / "lib").exists() and not (root / "build" / "views").exists()


# LEVEL CHECKS

@pytest.mark.parametrize("volts, fails", [(0.119, False), (0.121, True), (1.081, False), (1.079, True)])
def test_state_level_just_inside_and_past_its_band(volts, fails):
    # 10% of 1.2 V from the rail
    rail = 0.0 if volts < 0.6 else 1.2
    found = {"lvl_xdut_x": volts}
    if fails:
        with pytest.raises(BladeError, match="not near"):
            char.check_level(found, "xdut.x", rail, 1.2, "case", "before the edge")
    else:
        char.check_level(found, "xdut.x", rail, 1.2, "case", "before the edge")


def test_partial_run_keeps_out_of_the_library_folders(tmp_path):
    root = tmp_path_project(tmp_path)
    assert char.workspace(root, root / "build" / "lib") == (root / "build" / "char", root / library.VIEWS)
    assert char.workspace(root, root / "build" / "probe") == (root / "build" / "probe" / "char", root / "build" / "probe")
    code, output = blade(root, "char", "--cells", "DOM_OR4")
    assert code == 1 and "--cells characterises a part of the library, so it needs an --out other than build/lib" in output
    code, output = blade(root, "char", "--out", "/tmp")
    assert code == 1 and "is not a folder inside the project" in output


# INDEX POINTS

def test_each_supply_and_kind_has_its_own_index():
    full, low = char.index(spice.CORNERS["slow"], "domino"), char.index(spice.CORNERS["slow_low"], "domino")
    assert char.index(spice.CORNERS["typ_low"], "domino") is low and char.index(spice.CORNERS["typ"], "domino") is full
    assert char.index(spice.CORNERS["typ"], "static") is not full
    assert (len(full.constraint), len(low.constraint)) == (4, 4)
    # every index spans the kit's range, and the reduced supply reaches past its last slew
    for supply, last in (("1.2", 2.5074), ("low", 5.0)):
        for kind in char.KINDS:
            axes = char.INDEXES[supply, kind]
            assert (axes.slews[0], axes.slews[-1], axes.loads[0], axes.loads[-1]) == (0.0186, last, 0.001, 0.3)
            assert axes.constraint[-1] == last
            for values in (axes.slews, axes.loads, axes.constraint):
                assert list(values) == sorted(set(values))
    with pytest.raises(BladeError, match="corner hot has no Liberty"):
        char.index(spice.CORNERS["hot"], "domino")
    with pytest.raises(BladeError, match="a fill cell has no timing tables"):
        char.index(spice.CORNERS["typ"], "fill")
