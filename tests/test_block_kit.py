import importlib.util
from pathlib import Path

import pytest

from blade.errors import BladeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_compare"
NETLIST = CASES / "two_cells.v"
LIBERTY = CASES / "two_cells.lib"

spec = importlib.util.spec_from_file_location("kit_compare_script", ROOT / "block" / "kit" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def variant(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) == count, f"{old!r} is not in {source.name} {count} times"
    target = tmp_path / source.name
    target.write_text(text.replace(old, new))
    return target


# STATE EVALUATION

def test_each_cell_takes_the_state_of_its_levels():
    block = compare.Block(NETLIST, LIBERTY)
    total, states = block.leakage(compare.word_levels(1, 1, 2, clock=0))
    assert states == {"first_or": "A&!B&!CLK", "enable_and": "!A&B"}
    assert total == pytest.approx(32.0)


def test_mean_over_words_against_a_hand_sum():
    # by hand: 10 + 1, 30 + 2, 20 + 1 and 14 + 2 pW
    mean, _ = compare.survey(compare.Block(NETLIST, LIBERTY), [(0, 0), (1, 1), (2, 0), (3, 1)], clock=0)
    assert mean == pytest.approx(20.0)


@pytest.mark.parametrize("swap, worst", [
    (None, (32.0, 1, 1)),
    (("value : 20.0", "value : 30.0"), (32.0, 2, 1)),
    (("value : 1.0", "value : 2.0"), (32.0, 1, 0)),
], ids=["as written", "D states swapped", "EN states swapped"])
def test_worst_word_follows_the_greater_state(tmp_path, swap, worst):
    liberty_path = LIBERTY
    if swap:
        first, second = swap
        liberty_path = variant(tmp_path, LIBERTY, first, "@", 1)
        liberty_path.write_text(liberty_path.read_text().replace(second, first).replace("@", second))
    _, found = compare.survey(compare.Block(NETLIST, liberty_path), [(0, 0)], clock=0)
    assert found == pytest.approx(worst)


@pytest.mark.parametrize("expression, levels, expected", [
    ("A&B|C", dict(A=0, B=1, C=1), 1),
    ("A&(B|C)", dict(A=0, B=1, C=1), 0),
    ("!(A+B)", dict(A=0, B=0), 1),
    ("A B", dict(A=1, B=0), 0),
    ("A^B", dict(A=1, B=1), 0),
    ("A'", dict(A=0), 1),
])
def test_liberty_expressions(expression, levels, expected):
    assert compare.compile_expression(expression)(levels) == expected


# FAILURES

def test_missing_state_fails(tmp_path):
    liberty_path = variant(tmp_path, LIBERTY, 'when : "A&B&!CLK";', 'when : "A&B&CLK&!Y&!CLK";')
    with pytest.raises(BladeError, match="no leakage_power state of TEST_DOM_OR2"):
        compare.survey(compare.Block(NETLIST, liberty_path), [(0, 0)], clock=0)


def test_overlapping_states_fail(tmp_path):
    liberty_path = variant(tmp_path, LIBERTY, 'when : "!A&!B&!CLK";', 'when : "!A&!CLK";')
    with pytest.raises(BladeError, match="2 leakage_power states of TEST_DOM_OR2"):
        compare.survey(compare.Block(NETLIST, liberty_path), [(0, 0)], clock=0)


def test_garbled_value_fails(tmp_path):
    liberty_path = variant(tmp_path, LIBERTY, "value : 14.0;", 'value : "14.0x";')
    with pytest.raises(BladeError, match="not a number"):
        compare.Block(NETLIST, liberty_path)


def test_garbled_function_fails(tmp_path):
    liberty_path = variant(tmp_path, LIBERTY, 'function : "(A*B)";', 'function : "(A*B";')
    with pytest.raises(BladeError, match="unbalanced"):
        compare.Block(NETLIST, liberty_path)


def test_held_latch_fails():
    # With CLK high the latch is not cleared, so Y is not given by the word.
    with pytest.raises(BladeError, match="holds its"):
        compare.Block(NETLIST, LIBERTY).leakage(compare.word_levels(0, 0, 2, clock=1))


def test_missing_input_level_fails():
    with pytest.raises(BladeError, match="input CLK has no level"):
        compare.Block(NETLIST, LIBERTY).leakage(compare.word_levels(0, 0, 2))


@pytest.mark.parametrize("old, new, message", [
    (".B(EN),", ".B(EN) stray,", "unreadable connections"),
    (" wire word_set;", " wire word_set\n assign NZ = EN;", "unreadable statement"),
    ("endmodule", "", "exactly one module"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(BladeError, match=message):
        compare.read_netlist(variant(tmp_path, NETLIST, old, new))


def test_missing_netlist_stops_the_delay_run(tmp_path):
    with pytest.raises(BladeError, match="missing input"):
        compare.delays(tmp_path / "none.v", LIBERTY, "two_cells")


def test_component_count_that_disagrees_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("SITE TestSite\n  SIZE 0.48 BY 3.78 ;\nEND TestSite\n"
                   "MACRO TEST_AND2\n  CLASS CORE ;\n  SIZE 0.96 BY 3.78 ;\nEND TEST_AND2\n")
    placed = tmp_path / "two_cells.def"
    placed.write_text("UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 TestSite 0 0 N DO 4 BY 1 STEP 480 0 ;\n"
                      "COMPONENTS 2 ;\n    - enable_and TEST_AND2 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(BladeError, match="lists 1 components where it gives 2"):
        compare.area(placed, [lef], {"enable_and"})
    placed.write_text(placed.read_text().replace("COMPONENTS 2", "COMPONENTS 1"))
    assert compare.area(placed, [lef], {"enable_and"}) == pytest.approx((4 * 0.48 * 3.78, 0.96 * 3.78, 0.0))
