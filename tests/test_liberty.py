import os
import re
from pathlib import Path

import pytest

from blade import liberty
from blade.errors import BladeError
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "liberty"
CASE = CASES / "one_cell.lib"


def test_reader_finds_a_table_and_leakage():
    library = liberty.read(CASE)
    table = liberty.table(library, "buffer_cell", "X", "A", "cell_rise")
    assert table.index_1 == (0.01, 0.1)
    assert table.index_2 == (0.001, 0.01, 0.1)
    assert table.at(1, 2) == 0.023
    assert liberty.leakage(library, "buffer_cell") == {"!A": 10.5, "A": 20.25}


@pytest.mark.parametrize("cell, pin, related, kind, message", [
    ("inverter_cell", "X", "A", "cell_rise", "has no cell inverter_cell"),
    ("buffer_cell", "Y", "A", "cell_rise", "has no pin Y"),
    ("buffer_cell", "X", "B", "cell_rise", "0 timing groups related to B"),
    ("buffer_cell", "X", "A", "cell_fall", "0 cell_fall tables"),
])
def test_reader_stops_on_a_missing_cell_pin_arc_or_table(cell, pin, related, kind, message):
    library = liberty.read(CASE)
    with pytest.raises(BladeError, match=message):
        liberty.table(library, cell, pin, related, kind)


def test_reader_stops_on_a_point_outside_the_table():
    table = liberty.table(liberty.read(CASE), "buffer_cell", "X", "A", "cell_rise")
    assert table.at(1, 2) == 0.023
    with pytest.raises(BladeError, match="no point"):
        table.at(2, 0)
    with pytest.raises(BladeError, match="no point"):
        table.at(0, 3)


@pytest.mark.parametrize("old, new, message", [
    ("    area : 2.5;", "    area : 2.5", "has no ';'"),
    ("          );\n        }\n      }\n    }\n  }\n}", "          );\n        }\n      }\n    }\n  }", "is not closed"),
    ('"0.021, 0.022, 0.023"', '"0.021, 0.022"', "is not 2 by 3"),
    ('"0.021, 0.022, 0.023"', '"0.021, fast, 0.023"', "not a number"),
    ('when : "A";', 'when : "A;', "unreadable"),
    ("  cell (buffer_cell) {", "  cell (buffer_cell) {\n  }\n  }", "closes no group"),
    ("    area : 2.5;", "    area : 2.5\n    cell_footprint : buffer;", "line 11: attribute area has no ';'"),
    ('    index_1 ("0.01, 0.1");\n    index_2', '    index_1 ("0.01, 0.1")\n    index_2', "line 7: 'index_1 \\(...\\)' is followed"),
    ("library (one_cell) {", "library (one_cell) {\n  cell (", "line 3: ':' where ',' was expected"),
    ("library (one_cell) {", "cell (stray) {\n}\nlibrary (one_cell) {", "more than one top group"),
    ("library (one_cell) {", "cell (one_cell) {", "a cell group where a library group is expected"),
    ('  time_unit : "1ns";', '  time_unit : "1ns";\n  # cell (hidden) { }', "are not the ones opened in the file"),
])
def test_reader_stops_on_a_garbled_file(tmp_path, old, new, message):
    text = (CASE).read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BladeError, match=message):
        liberty.table(liberty.read(path), "buffer_cell", "X", "A", "cell_rise")


def test_reader_stops_on_a_missing_file_or_leakage(tmp_path):
    with pytest.raises(BladeError, match="is missing"):
        liberty.read(tmp_path / "none.lib")
    text = (CASE).read_text()
    path = tmp_path / "no_leakage.lib"
    path.write_text(re.sub(r"    leakage_power \(\) \{.*?\n    \}\n", "", text, flags=re.S))
    with pytest.raises(BladeError, match="no leakage_power"):
        liberty.leakage(liberty.read(path), "buffer_cell")


def test_reader_on_the_kit_library():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                "sg13g2_stdcell_typ_1p20V_25C.lib")
    library = liberty.read(path)
    table = liberty.table(library, "sg13g2_or4_1", "X", "A", "cell_rise")
    assert (table.index_1[0], table.index_2[1], table.at(0, 1)) == (0.0186, 0.0234, 0.137191)
    assert liberty.leakage(library, "sg13g2_or4_1")["!A&!B&!C&!D"] == 221.973
    with pytest.raises(BladeError, match="has no cell nocell"):
        liberty.table(library, "nocell", "X", "A", "cell_rise")


# REPEATS AND EXTRA NUMBERS

def test_reader_stops_on_a_cell_given_twice():
    with pytest.raises(BladeError, match=r"duplicate_cell.lib, line 17: cell buffer_cell is defined again \(first at line 3\)"):
        liberty.read(CASES / "duplicate_cell.lib")


def test_reader_stops_on_a_leakage_state_given_twice():
    library = liberty.read(CASES / "duplicate_when.lib")
    with pytest.raises(BladeError, match=r"leakage_power group of and_cell at line 13 repeats the state !A&B of line 5"):
        liberty.leakage(library, "and_cell")


# liberty-parser reads the unquoted pair as a value and the start of a statement, and stops at the ';'
@pytest.mark.parametrize("value, message", [
    ('"20.25, 40.5"', "leakage_power group of buffer_cell at line 9 holds 2 numbers where one is expected"),
    ("20.25 40.5", "two_numbers.lib, line 10: ';' where '\\(' \\| ':' was expected"),
])
def test_reader_stops_on_a_leakage_value_of_two_numbers(tmp_path, value, message):
    path = tmp_path / "two_numbers.lib"
    path.write_text((CASES / "two_numbers.lib").read_text().replace('"20.25, 40.5"', value))
    with pytest.raises(BladeError, match=message):
        liberty.leakage(liberty.read(path), "buffer_cell")


def test_reader_stops_on_an_attribute_given_twice(tmp_path):
    path = tmp_path / "two_values.lib"
    path.write_text(CASE.read_text().replace("      value : 20.25;\n", "      value : 20.25;\n      value : 40.5;\n", 1))
    with pytest.raises(BladeError, match=r"the leakage_power \(\) group at line 16 gives attribute value twice"):
        liberty.read(path)
