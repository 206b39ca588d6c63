import json

import pytest

from blade import index_study
from blade.errors import BladeError

SLEWS = [0.0, 1.0, 2.0, 3.0, 4.0]
LOADS = [0.0, 0.1, 0.2]


def dense(*tables):
    """Dense results of one corner and cell, one arc a table, over SLEWS by LOADS."""
    arcs = {f"arc{number}": {"cell_rise": table} for number, table in enumerate(tables)}
    return {"slews": SLEWS, "loads": LOADS, "results": {"typ": {"INV_X1": arcs}}, "seconds": 1, "workers": 1,
            "commit": "0000000"}


def over_slews(function):
    return [[function(slew) + 10 * load for load in LOADS] for slew in SLEWS]


FLAT = over_slews(lambda slew: 1.0 + 0.1 * slew)
# a single bend at 2 ns, and two bends at 1 and 3 ns with a flat floor between them
BENT = over_slews(lambda slew: 1.0 + abs(slew - 2.0))
FLOORED = over_slews(lambda slew: 1.0 + abs(slew - 1.0) + abs(slew - 3.0))


def test_a_table_linear_in_both_indexes_keeps_only_its_ends():
    slews, loads, worst, _, steps = index_study.choose(dense(FLAT))
    assert (slews, loads) == ([0.0, 4.0], [0.0, 0.2])
    assert worst == pytest.approx(0, abs=1e-9)
    assert [step[0] for step in steps] == ["start"]


def test_a_bend_gets_its_point():
    slews, loads, worst, _, _ = index_study.choose(dense(BENT))
    assert (slews, loads) == ([0.0, 2.0, 4.0], [0.0, 0.2])
    assert worst == pytest.approx(0, abs=1e-9)


def test_a_point_that_later_points_make_spare_is_dropped():
    # The middle point lowers the worst excess most at first, and the bends at 1 and 3 ns then make it spare.
    slews, _, _, _, steps = index_study.choose(dense(FLOORED))
    assert slews == [0.0, 1.0, 3.0, 4.0]
    assert [step[:2] for step in steps] == [("start", None), ("add", ("slews", 2.0)), ("add", ("slews", 1.0)),
                                            ("add", ("slews", 3.0)), ("drop", ("slews", 2.0))]


def test_the_worst_table_is_found_in_either_order():
    # BENT misses by 2 ns at 2 ns (an excess of 2 / 0.05), FLAT not at all
    for data in (dense(FLAT, BENT), dense(BENT, FLAT)):
        worst, where, _ = index_study.worst_excess(data, [0, 4], [0, 2])
        assert worst == pytest.approx(2.0 / (0.05 * 1.0))
        assert where[1:] == (2.0, 0.0)
        assert where[0].endswith("cell_rise") and "arc" in where[0]


def test_a_point_just_inside_the_target_is_not_added():
    # 1 ns at the middle against a figure read from the ends that lies 0.1 ps inside the target's share of 5%
    ends = 1.0 + 0.05 * index_study.TARGET - 0.0001
    slews, _, worst, _, _ = index_study.choose(dense(over_slews(lambda slew: 1.0 if slew == 2.0 else ends)))
    assert worst == pytest.approx(index_study.TARGET - 0.002)
    assert slews == [0.0, 4.0]


def test_a_point_just_past_the_target_is_added():
    ends = 1.0 + 0.05 * index_study.TARGET + 0.0001
    slews, _, worst, _, _ = index_study.choose(dense(over_slews(lambda slew: 1.0 if slew == 2.0 else ends)))
    # the middle point then leaves the quarter points half the miss
    assert slews == [0.0, 2.0, 4.0]
    assert worst == pytest.approx((ends - 1.0) / 2 / (0.05 * ends))


def test_an_index_point_off_the_dense_grid_stops():
    with pytest.raises(BladeError, match="not points of the dense grid"):
        index_study.positions(SLEWS, [0.0, 2.5, 4.0], "slews")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"slews": SLEWS}), json.dumps(dense(FLAT) | {"results": {}}),
                                  json.dumps({key: value for key, value in dense(FLAT).items() if key != "commit"}),
                                  json.dumps(dense([[1.0, 1.0]] * 5))])
def test_garbled_dense_results_stop(tmp_path, text):
    path = tmp_path / "1.2.json"
    path.write_text(text)
    with pytest.raises(BladeError):
        index_study.stored(path)


def test_missing_dense_results_stop(tmp_path):
    with pytest.raises(BladeError, match="holds no dense results"):
        index_study.stored(tmp_path / "1.2.json")


def test_the_cells_of_one_kind_are_taken_apart():
    assert index_study.of_kind(dense(FLAT), "static")["results"]["typ"].keys() == {"INV_X1"}
    with pytest.raises(BladeError, match="hold no domino cell"):
        index_study.of_kind(dense(FLAT), "domino")


def test_the_target_given_is_the_one_used():
    # 0.0299 / 0.05 = 0.598: inside a target of 0.6, past one of 0.5
    data = dense(over_slews(lambda slew: 1.0 if slew == 2.0 else 1.0299))
    assert index_study.choose(data, 0.6)[0] == [0.0, 4.0]
    assert index_study.choose(data, 0.5)[0] == [0.0, 2.0, 4.0]
    assert index_study.worst_excess(data, [0, 4], [0, 2], 0.5)[2] == pytest.approx(0.098)
    assert index_study.worst_excess(data, [0, 4], [0, 2], 0.6)[2] == 0
