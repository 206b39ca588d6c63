import json
import math

import pytest

from blade import between, char, liberty, liberty_writer, library, spice
from blade.errors import BladeError
from conftest import ROOT

LIBERTY_CORNERS = ("typ", "slow", "typ_low", "slow_low")
# the index cells that end at or below these, where a slow input edge bends INV_X1's delay most
SLEW_REACH = 2.5074             # ns
LOAD_REACH = 0.0648             # pF


def table(rows, first=(0.1, 0.3), second=(0.001, 0.011)):
    return liberty.Table(tuple(first), tuple(second), tuple(tuple(row) for row in rows))


def point(table_value, simulated):
    return between.Point("INV_X1", "A to Y", "cell_rise", 0.2, 0.006, table_value, simulated)


# A TIMER'S READ OF A TABLE

def test_a_table_is_read_linearly_along_each_index_as_worked_by_hand():
    # half way along the slews and a fifth of the way along the loads: rows 10 + 20 * 0.2 = 14 and 30 + 60 * 0.2 = 42
    assert table([[10, 30], [30, 90]]).interpolated(0.2, 0.003) == pytest.approx((14 + 42) / 2)
    assert table([[10, 30], [30, 90]]).interpolated(0.3, 0.011) == 90
    assert table([[10, 30], [30, 90]]).interpolated(0.1, 0.001) == 10


def test_the_right_interval_of_a_longer_index_is_read():
    wide = liberty.Table((0.1, 0.2, 0.4), (0.001, 0.002), ((1, 1), (2, 2), (6, 6)))
    assert wide.interpolated(0.3, 0.0015) == pytest.approx(4)
    assert wide.interpolated(0.15, 0.0015) == pytest.approx(1.5)


@pytest.mark.parametrize("slew, load", [(0.099, 0.005), (0.31, 0.005), (0.2, 0.0009), (0.2, 0.0111)])
def test_a_point_outside_the_index_stops(slew, load):
    with pytest.raises(BladeError, match="outside the table's index"):
        table([[10, 30], [30, 90]]).interpolated(slew, load)


# CENTRES AND REACH

def test_centres_are_the_middles_of_the_intervals():
    assert between.centres((0.001, 0.0234, 0.039)) == pytest.approx((0.0122, 0.0312))


@pytest.mark.parametrize("index", [(0.1,), (), (0.1, 0.1), (0.3, 0.2, 0.4)])
def test_an_index_that_does_not_rise_stops(index):
    with pytest.raises(BladeError, match="does not rise"):
        between.centres(index)


def test_only_the_intervals_that_end_within_the_reach_are_taken():
    assert between.within((0.001, 0.0234, 0.0648, 0.3), 0.0648) == pytest.approx((0.0122, 0.0441))
    assert between.within((0.001, 0.0234, 0.0648, 0.3), 0.0647) == pytest.approx((0.0122,))
    assert len(between.within((0.001, 0.0234, 0.0648, 0.3), None)) == 3


# ALLOWANCE

@pytest.mark.parametrize("table_value, simulated, misses", [
    (0.1049, 0.1, False), (0.1051, 0.1, True),          # 5% of 100 ps
    (0.0951, 0.1, False), (0.0949, 0.1, True),          # and below
    (0.0219, 0.02, False), (0.0221, 0.02, True),        # 2 ps where 5% is less
    (0.0181, 0.02, False), (0.0179, 0.02, True),
])
def test_the_allowance_is_five_percent_or_two_picoseconds(table_value, simulated, misses):
    assert (between.excess(table_value, simulated) > 1) == misses


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.1", True])
def test_a_figure_that_is_not_a_number_stops(value):
    with pytest.raises(BladeError, match="cannot be compared"):
        between.excess(value, 0.1)
    with pytest.raises(BladeError, match="cannot be compared"):
        between.excess(0.1, value)


def test_the_worst_point_is_found_in_either_order():
    near, far = point(0.101, 0.1), point(0.11, 0.1)
    assert between.worst([near, far]) is far
    assert between.worst([far, near]) is far


def test_the_first_of_equal_points_is_taken():
    first, second = point(0.75, 0.5), point(0.25, 0.5)
    assert between.worst([first, second]) is first


def test_no_points_stop():
    with pytest.raises(BladeError, match="no point"):
        between.worst([])


# ARCS

@pytest.mark.parametrize("name, arcs", [
    ("INV_X1", {"A to Y": ("combinational", {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})}),
    ("DOM_AND2", {"A to Y": ("combinational", {"cell_rise", "rise_transition"}),
                  "B to Y": ("combinational", {"cell_rise", "rise_transition"}),
                  "CLK rise to Y": ("rising_edge", {"cell_rise", "rise_transition"}),
                  "CLK fall to Y": ("falling_edge", {"cell_fall", "fall_transition"})}),
])
def test_every_delay_arc_of_a_cell_is_found_in_a_written_library(name, arcs, tmp_path):
    written = liberty_writer.write(json.loads((ROOT / "tests" / "cases" / "char" / "typ.json").read_text()),
                                   tmp_path / "typ.lib")
    cell = char.Cell(library.spec(name), None, [], 0.0)
    found = between.arcs(cell, spice.CORNERS["typ"])
    assert {arc.name: (arc.timing_type, set(arc.kinds)) for arc in found} == arcs
    for arc in found:
        assert set(between.tables(liberty.read(written), name, arc)) == set(arc.kinds)


def made_up_library(tmp_path):
    return liberty.read(liberty_writer.write(json.loads((ROOT / "tests" / "cases" / "char" / "typ.json").read_text()),
                                             tmp_path / "typ.lib"))


def test_a_reach_below_every_index_cell_stops_before_any_run(tmp_path):
    cell = char.Cell(library.spec("INV_X1"), None, [], 0.0)
    arc = between.Arc("A to Y", "A", "combinational", ("cell_rise",), lambda folder, axes: pytest.fail("ran"))
    # the made-up inverter's first slew interval ends at 0.038 ns and its first load interval at 6 fF
    with pytest.raises(BladeError, match="no index cell lies within"):
        between.compare(made_up_library(tmp_path), cell, spice.CORNERS["typ"], arc, tmp_path, 0.0379, None)
    with pytest.raises(BladeError, match="no index cell lies within"):
        between.compare(made_up_library(tmp_path), cell, spice.CORNERS["typ"], arc, tmp_path, None, 0.0059)


def test_a_missing_table_stops(tmp_path):
    cell = char.Cell(library.spec("DOM_AND2"), None, [], 0.0)
    arc = between.Arc("A to Y", "A", "combinational", ("cell_fall",), lambda folder, axes: pytest.fail("ran"))
    with pytest.raises(BladeError, match="has 0 cell_fall tables"):
        between.compare(made_up_library(tmp_path), cell, spice.CORNERS["typ"], arc, tmp_path)


def test_cells_with_no_arcs_have_none():
    assert between.arcs(char.Cell(library.spec("FILL1"), None, [], 0.0), spice.CORNERS["typ"]) == []


# INV_X1 BETWEEN ITS INDEX POINTS
# The inverter's delay bends most with a slow input edge into a light load, where Y moves while A is still ramping.
# Each Liberty corner's tables are read half way between their points there and set against the same bench that
# wrote them.

@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_inv_x1_between_its_index_points(corner, tmp_path):
    corner = spice.CORNERS[corner]
    written = liberty.read(ROOT / "build" / "lib" / f"{char.library_name(corner)}.lib")
    cell = char.built_cell("INV_X1", ROOT)
    [arc] = between.arcs(cell, corner)
    points = between.compare(written, cell, corner, arc, tmp_path / "run", SLEW_REACH, LOAD_REACH)
    assert {point.kind for point in points} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    misses = [f"{point.kind} at {point.slew:.4g} ns, {point.load * 1e3:.3g} fF: table {point.table * 1e3:.1f} ps, "
              f"ngspice {point.simulated * 1e3:.1f} ps" for point in points if point.excess > 1]
    assert not misses, "\n".join(misses)
