import copy
import json
import re
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import pytest

from blade import library, sizing, spice
from blade import sizes as size_file
from blade.errors import BladeError
from blade.sizes import GRID_UM, LMIN_UM, WMIN_UM, on_grid

ROOT = Path(__file__).resolve().parents[1]
SPEC = library.spec("DOM_OR4")
REACH = re.compile(r"the target ([\d.]+) uA is out of reach, as ([\d.]+) to ([\d.]+) um give ([\d.]+) to ([\d.]+) uA")


@pytest.fixture(scope="module")
def base():
    return size_file.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", SPEC)


@pytest.fixture(scope="module")
def bench(base, tmp_path_factory):
    """One bench for the cases on the committed sizes, so that they share their measured points."""
    return sizing.Bench(SPEC, base, tmp_path_factory.mktemp("bench"))


def widened(sizes, width):
    result = copy.deepcopy(sizes)
    result["devices"]["PDN"]["w"] = width
    result["devices"]["MFOOT"]["w"] = width
    return result


# HELPERS

def searched(form):
    """The device, the dimension and the grid that a form searches."""
    return {"standard": ("MKP", "l", LMIN_UM, sizing.LONGEST_UM),
            "general": ("MKP2", "l", LMIN_UM, sizing.LONGEST_UM),
            "special": ("MKP1", "w", WMIN_UM, sizing.WIDEST_UM),
            "departure": ("MKP2", "w", WMIN_UM, sizing.WIDEST_UM)}[form]


def neighbours(keeper, form):
    device, dimension, low, high = searched(form)
    found = []
    for step in (-GRID_UM, GRID_UM):
        value = size_file.snap(keeper[device][dimension] + step)
        if low - 1e-9 <= value <= high + 1e-9:
            moved = copy.deepcopy(keeper)
            moved[device][dimension] = value
            found.append(moved)
    return found


def remeasure(sizes, picks, folder):
    """Each picked keeper and its grid neighbours, measured again in a fresh deck. picks: [(keeper, form, current)]."""
    keepers = []
    for keeper, form, _ in picks:
        keepers += [keeper, *neighbours(keeper, form)]
    return dict(zip(map(json.dumps, keepers), sizing.measure_keepers(SPEC, sizes, keepers, folder)))


def check_nearest(picks, measured, target):
    for keeper, form, current in picks:
        assert measured[json.dumps(keeper)] == current
        for other in neighbours(keeper, form):
            assert abs(current - target) <= abs(measured[json.dumps(other)] - target), (form, other)


# HAND CALCULATIONS

def test_equation_3_split():
    assert sizing.split_lengths(0.4) == (0.13, 0.27)
    assert sizing.split_lengths(0.26) == (0.13, 0.13)
    assert sizing.split_lengths(0.5, lmin=0.15) == (0.15, 0.35)


def test_equation_3_split_below_two_lmin():
    with pytest.raises(BladeError, match="below 2 Lmin"):
        sizing.split_lengths(0.255)


def test_footnote_width():
    # 0.15 * 0.13 / (0.245 - 0.13) = 0.1696 um, raised to the grid
    assert sizing.footnote_width(0.245) == 0.17
    assert sizing.footnote_width(0.14) == 1.95
    assert sizing.footnote_width(0.2) == 0.28


def test_footnote_width_at_lmin():
    with pytest.raises(BladeError, match="no length"):
        sizing.footnote_width(0.13)


# SEARCHES ON MADE-UP CURVES

def made_up(curve, log=None):
    def measure(points):
        if log is not None:
            log.append(len(points))
        return [curve(point) for point in points]
    return measure


POINTS = [size_file.snap(0.13 + step * GRID_UM) for step in range(375)]


def test_nearest_tie_goes_to_the_earlier_point():
    def steps(length):
        return round((length - 0.13) / GRID_UM)
    assert sizing.nearest(POINTS, 10.5, made_up(steps), "made up")[0] == 0.18
    assert sizing.nearest(POINTS, -10.5, made_up(lambda length: -steps(length)), "made up")[0] == 0.18


def test_nearest_unequal_steps_both_orders():
    # steps of 1 uA below 0.5 um and of 3 uA above it, seen from both ends
    def rising(length):
        return (length - 0.5) / GRID_UM * (3 if length > 0.5 else 1)

    def falling(length):
        return -rising(length)
    assert sizing.nearest(POINTS, 1.4, made_up(rising), "made up")[0] == 0.5
    assert sizing.nearest(POINTS, 1.6, made_up(rising), "made up")[0] == 0.505
    assert sizing.nearest(POINTS, -1.4, made_up(falling), "made up")[0] == 0.5
    assert sizing.nearest(POINTS, -1.6, made_up(falling), "made up")[0] == 0.505
    assert sizing.nearest(POINTS, -0.4, made_up(rising), "made up")[0] == 0.5
    assert sizing.nearest(POINTS, -0.6, made_up(rising), "made up")[0] == 0.495


def test_nearest_at_both_ends():
    def curve(length):
        return 100 / length
    assert sizing.nearest(POINTS, 100 / 0.13, made_up(curve), "made up") == (0.13, 100 / 0.13)
    assert sizing.nearest(POINTS, 100 / POINTS[-1], made_up(curve), "made up")[0] == POINTS[-1]


@pytest.mark.parametrize("target", [100 / 0.13 + 0.001, 100 / 2.0 - 0.001])
def test_nearest_just_out_of_reach(target):
    with pytest.raises(BladeError) as error:
        sizing.nearest(POINTS, target, made_up(lambda length: 100 / length), "CELL, made up")
    assert str(error.value).startswith("CELL, made up")
    found = REACH.search(str(error.value))
    assert float(found[1]) == round(target, 3)
    assert (float(found[2]), float(found[3])) == (0.13, 2.0)
    assert (float(found[4]), float(found[5])) == (50.0, round(100 / 0.13, 3))


def test_nearest_not_monotonic():
    with pytest.raises(BladeError, match="not monotonic"):
        sizing.nearest(POINTS, 0.9, made_up(lambda length: abs(length - 1.0)), "made up")


def test_nearest_bounded_by_rounds(monkeypatch):
    monkeypatch.setattr(sizing, "ROUNDS", 2)
    with pytest.raises(BladeError, match="within 2 rounds"):
        sizing.nearest(POINTS, 333.3, made_up(lambda length: 100 / length), "made up")


def test_nearest_batches():
    log = []
    sizing.nearest(POINTS, 333.3, made_up(lambda length: 100 / length, log), "made up")
    assert max(log) <= sizing.POINTS + 2
    assert len(log) <= 4


@pytest.mark.parametrize("bottom", [0.18, 0.185, 0.9])
def test_lowest_both_orders(bottom):
    # a dip whose neighbours differ, the higher one on the left for one sign and on the right for the other
    widths = [size_file.snap(0.15 + step * GRID_UM) for step in range(211)]
    for lean in (1, -1):
        def curve(width):
            offset = (width - bottom) / GRID_UM
            return 22 + offset * offset + lean * 0.4 * offset
        assert sizing.lowest(widths, made_up(curve), "made up") == (bottom, 22)


def test_lowest_at_an_end():
    widths = [size_file.snap(0.15 + step * GRID_UM) for step in range(211)]
    assert sizing.lowest(widths, made_up(lambda width: width), "made up")[0] == 0.15
    assert sizing.lowest(widths, made_up(lambda width: -width), "made up")[0] == 1.2


# FULL SIZINGS

WIDTHS = {0.95: "general", 1.0: "general", 1.05: "general", 1.5: "special", 2.0: "departure"}
LENGTHS = {0.14: "departure", 0.2: "special", 0.255: "general", 0.265: "general"}


def keeper_of(result):
    return {"MKP1": result["MKP1"], "MKP2": result["MKP2"]}


def standard_of(result):
    return {"MKP": result["standard"]["MKP"]}


def by_width(base, width, folder):
    sizes = widened(base, width)
    result = sizing.size_keeper(SPEC, sizes, 0.1, folder / "size")
    picks = [(standard_of(result), "standard", result["standard"]["i_kp_ua"]), (keeper_of(result), result["form"], result["i_kp_ua"])]
    return result, picks, remeasure(sizes, picks, folder / "check")


def by_length(bench, length, folder):
    target = bench.keepers([sizing.standard_keeper(length)])[0]
    result = sizing.sizing(bench, sizing.checked_target(SPEC, target))
    picks = [(keeper_of(result), result["form"], result["i_kp_ua"])]
    return result, picks, remeasure(bench.sizes, picks, folder / "check")


def by_lengths(bench, folder):
    """The sizings by length one after another, as they share the bench of the committed sizes, each kept as a test's
    own outcome. Each search still starts from the whole grid, and takes from the bench only the points that an
    earlier search measured."""
    found = {}
    for length in LENGTHS:
        found[length] = Future()
        try:
            found[length].set_result(by_length(bench, length, folder / f"length{length}"))
        except Exception as error:
            found[length].set_exception(error)
    return found


@pytest.fixture(scope="module")
def sized(base, bench, tmp_path_factory):
    """The full sizings below, two at a time, as every ngspice run keeps to one core."""
    folder = tmp_path_factory.mktemp("sized")
    with ThreadPoolExecutor(2) as pool:
        lengths = pool.submit(by_lengths, bench, folder)
        jobs = {("width", width): pool.submit(by_width, base, width, folder / f"width{width}") for width in WIDTHS}
    return jobs | {("length", length): outcome for length, outcome in lengths.result().items()}


def check_grid(result):
    for keeper in (result["standard"]["MKP"], result["MKP1"], result["MKP2"]):
        assert on_grid(keeper["w"]) and on_grid(keeper["l"])


@pytest.mark.parametrize("width, form", WIDTHS.items())
def test_pdn_width(sized, width, form):
    result, picks, measured = sized["width", width].result()

    assert result["form"] == form
    assert result["target_ua"] == round(0.1 * result["i_pdn_ua"], 3)
    assert result["kkeeper"] == round(result["i_kp_ua"] / result["i_pdn_ua"], 4)
    assert result["standard"]["kkeeper"] == round(result["standard"]["i_kp_ua"] / result["i_pdn_ua"], 4)
    assert result["residual_pct"] == round((result["i_kp_ua"] - result["target_ua"]) / result["target_ua"] * 100, 4)
    check_grid(result)
    check_nearest(picks, measured, result["target_ua"])


@pytest.mark.parametrize("length, form", LENGTHS.items())
def test_standard_length(sized, length, form):
    result, picks, measured = sized["length", length].result()

    assert result["standard"]["MKP"] == {"w": WMIN_UM, "l": length}
    assert result["standard"]["residual_pct"] == 0
    assert result["form"] == form
    assert ("footnote_w1_um" in result) == (form == "special")
    if form == "special":
        assert result["footnote_w1_um"] == sizing.footnote_width(length)
    check_grid(result)
    check_nearest(picks, measured, result["target_ua"])


def test_special_case_at_one_and_a_half(sized):
    result, picks, measured = sized["width", 1.5].result()
    assert result["form"] == "special"

    # the target lies between the currents of the picked MKP1 width's grid neighbours, so Kkeeper is within one step
    neighbour_currents = sorted(measured[json.dumps(other)] for other in neighbours(keeper_of(result), "special"))
    assert neighbour_currents[0] <= result["target_ua"] <= neighbour_currents[-1]
    assert abs(result["kkeeper"] - 0.1) <= (neighbour_currents[-1] - neighbour_currents[0]) / result["i_pdn_ua"]

    # footnote 1 by hand: 0.15 * 0.13 / (0.165 - 0.13) = 0.557 um, raised to the grid
    assert result["standard"]["MKP"]["l"] == 0.165
    assert result["footnote_w1_um"] == 0.56


def test_reproducible_with_other_batches(sized, base, tmp_path, monkeypatch):
    first, _, _ = sized["width", 1.0].result()
    monkeypatch.setattr(sizing, "POINTS", 3)
    second = sizing.size_keeper(SPEC, base, 0.1, tmp_path)
    assert json.dumps(first) == json.dumps(second)


def test_kkeeper_half_on_small_pdn(base, tmp_path):
    sizes = widened(base, 0.55)
    with pytest.raises(BladeError) as error:
        sizing.size_keeper(SPEC, sizes, 0.5, tmp_path / "size")

    message = str(error.value)
    assert "DOM_OR4" in message
    found = REACH.search(message)
    target = round(0.5 * sizing.measure_ipdn(SPEC, sizes, tmp_path / "pdn"), 3)
    ends = sizing.measure_keepers(SPEC, sizes, [sizing.standard_keeper(0.13), sizing.standard_keeper(sizing.LONGEST_UM)], tmp_path / "ends")
    assert float(found[1]) == target
    assert (float(found[4]), float(found[5])) == (ends[1], ends[0])


# FORM BOUNDARIES

def test_general_special_boundary(bench, base, tmp_path):
    pair = bench.keepers([sizing.split_keeper(WMIN_UM, LMIN_UM, WMIN_UM, LMIN_UM)])[0]
    assert 23 < pair < 24.5

    at = sizing.split(bench, pair)
    assert at["form"] == "general"
    assert at["MKP2"] == {"w": WMIN_UM, "l": LMIN_UM} and at["residual_pct"] == 0

    past = sizing.split(bench, round(pair + 0.001, 3))
    assert past["form"] == "special"
    assert past["MKP1"]["w"] > 0.18
    picks = [(keeper_of(past), "special", past["i_kp_ua"])]
    check_nearest(picks, remeasure(base, picks, tmp_path), round(pair + 0.001, 3))


def test_special_departure_boundary(bench, base, tmp_path):
    top = bench.keepers([sizing.split_keeper(sizing.WIDEST_UM, LMIN_UM, WMIN_UM, LMIN_UM)])[0]

    at = sizing.split(bench, top)
    assert at["form"] == "special"
    assert at["MKP1"] == {"w": sizing.WIDEST_UM, "l": LMIN_UM} and at["residual_pct"] == 0

    past = sizing.split(bench, round(top + 0.001, 3))
    assert past["form"] == "departure"
    assert past["MKP1"] == {"w": sizing.WIDEST_UM, "l": LMIN_UM}
    picks = [(keeper_of(past), "departure", past["i_kp_ua"])]
    check_nearest(picks, remeasure(base, picks, tmp_path), round(top + 0.001, 3))


# REACH OF EACH SEARCH

@pytest.mark.parametrize("search, keeper, form, step", [
    ("standard", sizing.standard_keeper(LMIN_UM), "standard", 0.001),
    ("standard", sizing.standard_keeper(sizing.LONGEST_UM), "standard", -0.001),
    ("split", sizing.split_keeper(WMIN_UM, LMIN_UM, WMIN_UM, sizing.LONGEST_UM), "general", -0.001),
    ("split", sizing.split_keeper(sizing.WIDEST_UM, LMIN_UM, sizing.WIDEST_UM, LMIN_UM), "departure", 0.001),
], ids=["standard above", "standard below", "general below", "departure above"])
def test_reach(bench, search, keeper, form, step):
    limit = bench.keepers([keeper])[0]
    size = getattr(sizing, search)

    at = size(bench, limit)
    assert at.get("form", "standard") == form
    assert at["residual_pct"] == 0
    assert {name: at[name] for name in keeper} == keeper

    with pytest.raises(BladeError) as error:
        size(bench, round(limit + step, 3))
    found = REACH.search(str(error.value))
    assert str(error.value).startswith("DOM_OR4")
    assert float(found[1]) == round(limit + step, 3)
    assert limit in (float(found[4]), float(found[5]))


# SERIES NETWORK

AND2 = library.spec("DOM_AND2")
ONE_INPUT = library._domino("DOM_AND2", ("A",), "series", "A")


def stack(pdn, foot):
    """The committed DOM_AND2 sizes with another pull-down and foot width."""
    result = size_file.read(ROOT / "cells" / "DOM_AND2" / "sizes.yaml", AND2)
    result["devices"]["PDN"]["w"] = pdn
    result["devices"]["MFOOT"]["w"] = foot
    return result


def two_resistors(pdn, foot):
    """The pair's share of a single device's current, with each device a resistor of 1/W."""
    return (1 / pdn + 1 / foot) / (2 / pdn + 1 / foot)


@pytest.mark.parametrize("pdn, foot", [(1.5, 15.0), (1.5, 1.5)], ids=["wide foot", "equal foot"])
def test_series_pair_against_two_resistors(tmp_path, pdn, foot):
    sizes = stack(pdn, foot)
    pair = sizing.measure_ipdn(AND2, sizes, tmp_path / "pair")
    single = sizing.measure_ipdn(ONE_INPUT, sizes, tmp_path / "single")
    assert pair / single == pytest.approx(two_resistors(pdn, foot), rel=0.2)


@pytest.mark.parametrize("case, side", [("dom_and2_narrow_stack", "below"), ("dom_and2_wide_stack", "above")])
def test_series_stack_out_of_the_keeper_reach(tmp_path, case, side):
    sizes = size_file.read(ROOT / "tests" / "cases" / f"{case}.yaml", AND2)
    with pytest.raises(BladeError) as error:
        sizing.size_keeper(AND2, sizes, 0.1, tmp_path / "size")

    message = str(error.value)
    assert message.startswith("DOM_AND2, standard keeper length")
    found = REACH.search(message)
    assert found, message
    target = round(0.1 * sizing.measure_ipdn(AND2, sizes, tmp_path / "pdn"), 3)
    ends = sizing.measure_keepers(AND2, sizes, [sizing.standard_keeper(LMIN_UM), sizing.standard_keeper(sizing.LONGEST_UM)],
                                  tmp_path / "ends")
    assert float(found[1]) == target
    assert (float(found[2]), float(found[3])) == (LMIN_UM, sizing.LONGEST_UM)
    assert (float(found[4]), float(found[5])) == (ends[1], ends[0])
    assert (target < ends[1]) if side == "below" else (target > ends[0])


# BATCHES AND BAD INPUT

def test_second_reading_from_the_rails(base, tmp_path):
    # The same benches read at the supplies: VSS takes the pull-down current, and VDD gives the keeper and MINVP currents.
    pdn = sizing.measure_ipdn(SPEC, base, tmp_path / "pdn")
    deck = sizing.pdn_deck(SPEC, sizing.checked_sizes(SPEC, base)).replace("let pdn = -i(vx)", "let pdn = i(vvss)")
    assert sizing.currents(SPEC, spice.run(deck, tmp_path / "rail", "pdn"), ["pdn"])[0] == pytest.approx(pdn, rel=1e-3)
    assert pdn == pytest.approx(214, rel=0.01)

    keeper = sizing.split_keeper(0.15, 0.13, 0.15, 0.145)
    current = sizing.measure_keeper(SPEC, base, keeper, tmp_path / "keeper")
    deck = sizing.keeper_deck(SPEC, sizing.checked_sizes(SPEC, base), [keeper])
    deck = deck.replace("let kp0 = i(vx0)", "let kp0 = -i(vvdd) - i(vy0)")
    assert sizing.currents(SPEC, spice.run(deck, tmp_path / "rail", "keeper"), ["kp0"])[0] == pytest.approx(current, rel=1e-3)


def test_batch_equals_single_runs(base, tmp_path):
    keepers = [sizing.standard_keeper(0.3), sizing.split_keeper(0.4, 0.13, 0.15, 0.13), sizing.split_keeper(0.15, 0.13, 0.15, 0.2)]
    together = sizing.measure_keepers(SPEC, base, keepers, tmp_path / "together")
    alone = [sizing.measure_keeper(SPEC, base, keeper, tmp_path / f"alone{index}") for index, keeper in enumerate(keepers)]
    assert together == alone


def test_missing_device(base, tmp_path):
    sizes = copy.deepcopy(base)
    del sizes["devices"]["MINVN"]
    with pytest.raises(BladeError, match="DOM_OR4 lack MINVN"):
        sizing.size_keeper(SPEC, sizes, 0.1, tmp_path)


def test_device_below_wmin(base, tmp_path):
    sizes = widened(base, 0.1)
    with pytest.raises(BladeError, match="below the least"):
        sizing.measure_ipdn(SPEC, sizes, tmp_path)


def test_bad_keeper(base, tmp_path):
    with pytest.raises(BladeError, match="MKP alone or MKP1 with MKP2"):
        sizing.measure_keeper(SPEC, base, {"MKP1": {"w": 0.15, "l": 0.13}}, tmp_path)
    with pytest.raises(BladeError, match="off the"):
        sizing.measure_keeper(SPEC, base, sizing.standard_keeper(0.1325), tmp_path)


def test_twin_takes_the_standard_result(sized, base, tmp_path):
    split = sized["width", 1.0].result()[0]
    twin = sizing.size_standard_keeper(library.spec("DOM_OR4_STD"), base, 0.1, tmp_path)
    assert twin["carries"] == "standard"
    assert twin["i_pdn_ua"] == split["i_pdn_ua"] and twin["target_ua"] == split["target_ua"]
    assert {key: twin[key] for key in ("MKP", "i_kp_ua", "kkeeper", "residual_pct")} == split["standard"]
    assert not {"MKP1", "MKP2", "form"} & set(twin)


@pytest.mark.parametrize("kkeeper", [0, float("nan")])
def test_twin_bad_kkeeper(base, tmp_path, kkeeper):
    with pytest.raises(BladeError, match="Kkeeper of DOM_OR4_STD"):
        sizing.size_standard_keeper(library.spec("DOM_OR4_STD"), base, kkeeper, tmp_path)


def test_static_cell(tmp_path):
    with pytest.raises(BladeError, match="static cell"):
        sizing.size_keeper(library.spec("INV_X1"), {"devices": {}}, 0.1, tmp_path)


@pytest.mark.parametrize("kkeeper", [0, -0.1, "0.1", float("nan"), True])
def test_bad_kkeeper(base, tmp_path, kkeeper):
    with pytest.raises(BladeError, match="Kkeeper of DOM_OR4"):
        sizing.size_keeper(SPEC, base, kkeeper, tmp_path)


@pytest.mark.parametrize("target", [0, -5, float("inf"), None])
def test_bad_target(base, tmp_path, target):
    with pytest.raises(BladeError, match="positive number of uA"):
        sizing.size_for_current(SPEC, base, target, tmp_path)


@pytest.mark.parametrize("text", ["kp0 = 2.1e-05\n", "kp0 = 2.1e-05\nkp1 = 2.1e-0x5\n", "kp0 = 2.1e-05\nkp1 = nan\n",
                                  "kp0 = 2.1e-05\nkp1 = -2.1e-05\n", "kp0 = 2.1e-05\nkp1 = 0\n"])
def test_garbled_output(text):
    with pytest.raises(BladeError):
        sizing.currents(SPEC, text, ["kp0", "kp1"])


def test_currents_read():
    assert sizing.currents(SPEC, "kp0 = 2.13936e-05\nkp1 = 4.7e-06\n", ["kp0", "kp1"]) == [21.394, 4.7]


def test_garbled_run(base, tmp_path, monkeypatch):
    def garbled(deck, folder, name="run"):
        return "pdn = 2.1e-04\n" + "".join(f"kp{index} = 2.2e-05\n" for index in range(4)) + "kp4 = ******\n"
    monkeypatch.setattr(sizing.spice, "run", garbled)
    with pytest.raises(BladeError, match="no value for kp4"):
        sizing.size_keeper(SPEC, base, 0.1, tmp_path)
