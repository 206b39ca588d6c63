import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from blade import liberty, measure, speed, spice
from blade.errors import BladeError
from conftest import ROOT, ramps

DECK = ROOT / "benches" / "kit_compare.sp"
CASES = ROOT / "tests" / "cases"
TYP = spice.CORNERS["typ"]
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                   "sg13g2_stdcell_typ_1p20V_25C.lib")

# Nodes forced just past the 90% and 10% bars of the deck's state check, one at a time, and just inside them, all at once
REFUSED = [("xidle.xcell.x", 0.89, "eval-idle"), ("xidle.y", 0.11, "eval-idle"),
           ("xdischarged.xcell.x", 0.11, "discharged"), ("xdischarged.y", 0.89, "discharged"),
           ("xp0110.xcell.x", 0.89, "precharge 0110"), ("xp0110.y", 0.11, "precharge 0110"),
           ("xe1001.xcell.x", 0.11, "evaluated 1001"), ("xe1001.y", 0.89, "evaluated 1001")]
ACCEPTED = [("xidle.xcell.x", 0.91), ("xidle.y", 0.09), ("xdischarged.xcell.x", 0.09), ("xdischarged.y", 0.91),
            ("xp0110.xcell.x", 0.91), ("xp0110.y", 0.09), ("xe1001.xcell.x", 0.09), ("xe1001.y", 0.91),
            ("xi2_01.xcell.x", 0.91), ("xd2_10.y", 0.91), ("xp2_11.y", 0.09), ("xe2_11.xcell.x", 0.09)]
AND2_REFUSED = [("xi2_01.xcell.x", 0.89, "eval-idle 01"), ("xi2_10.y", 0.11, "eval-idle 10"),
                ("xd2_00.xcell.x", 0.11, "discharged 00"), ("xd2_10.y", 0.89, "discharged 10"),
                ("xp2_11.xcell.x", 0.89, "precharge 11"), ("xp2_01.y", 0.11, "precharge 01"),
                ("xe2_11.xcell.x", 0.11, "evaluated 11")]
# figures of the operating point, which the deck has all computed before its transient starts
OPERATING_POINT = [name for name in measure.KIT_COMPARE_FIGURES if "leak" in name or name.endswith("_mv")]
DELAYS = list(speed.INPUT_FIGURES)
assert set(OPERATING_POINT) | set(DELAYS) | set(speed.FIGURES) == set(measure.KIT_COMPARE_FIGURES)


@pytest.fixture(scope="module")
def kit_library():
    return liberty.read(KIT_LIBERTY)


def variant(tmp_path, text, name="kit_compare.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def forced(text, points):
    """The deck with ideal sources that hold inner nodes of the leakage instances at fractions of VDD."""
    sources = "".join(f"vforce{index} {node} 0 {{{level} * vdd}}\n" for index, (node, level) in enumerate(points))
    return text.replace("\n.control\n", f"\n{sources}\n.control\n", 1)


def run(deck, folder):
    return measure.kit_compare(ROOT, "typ", deck, folder)


def operating_point(text):
    """The deck without its transient, printing the leakage and level figures as soon as the state check has passed."""
    start, end = text.index("\n* DELAYS\n"), text.index("\n.endc\n")
    kept, dropped = text[:start], text[start:end]
    assert "wrong state" in kept and "quit 1" in kept and "wrong" not in dropped
    return kept + "\n" + "".join(f"print {name}\n" for name in OPERATING_POINT) + text[end:]


def transient(text):
    """The deck without its leakage instances and its operating point, printing the delay figures."""
    states, control = text.index("\n* LEAKAGE STATES\n"), text.index("\n.control\n")
    start, figures, end = text.index("\n* DELAYS\n"), text.index("\n* FIGURES\n"), text.index("\n.endc\n")
    assert not re.search(r"^x(dut|kit|load)", text[states:control], re.M)
    assert text[start:figures].count("\nsetplot op1\n") == 1 and "leak" not in text[start:figures]
    delays = text[start:figures].replace("\nsetplot op1\n", "\n")
    return text[:states] + "\n.control\n" + delays + "\n" + "".join(f"print {name}\n" for name in DELAYS) + text[end:]


def run_operating_point(deck, folder):
    netlists = [measure.extracted_netlist(name, ROOT) for name in measure.KIT_COMPARE_CELLS]
    return spice.values(measure.run_bench(deck, netlists, TYP, folder), *OPERATING_POINT)


def run_transient(deck, folder):
    netlists = [measure.extracted_netlist(name, ROOT) for name in measure.KIT_COMPARE_CELLS]
    text = measure.run_bench(deck, netlists, TYP, folder)
    return spice.values(text, *DELAYS) | speed.figures(text)


@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_compare")
    figures = run(DECK, folder)
    return (folder / "kit_compare.log").read_text(), figures


# RATIOS AND LEAKAGE BY HAND

def by_input(figures, pattern, inputs):
    return [figures[pattern.format(pin)] for pin in inputs]


def test_ratios_against_the_printed_delays_and_leakages(typ_run):
    _, figures = typ_run
    kit = [figures[f"or4_leak_{vector}_pw"] for vector in measure.VECTORS]
    precharge = [figures[f"dom_or4_precharge_leak_{vector}_pw"] for vector in measure.VECTORS]
    evaluated = [figures[f"dom_or4_evaluated_leak_{vector}_pw"] for vector in measure.VECTORS[1:]]
    data = max(by_input(figures, "dom_or4_{}_to_y_ps", "abcd"))
    clock = max(by_input(figures, "dom_or4_clk_to_y_{}_ps", "abcd"))
    gate = max(by_input(figures, "or4_{}_to_x_ps", "abcd"))
    expected = {
        "dom_or4_data_to_y_ps": data,
        "dom_or4_clk_to_y_ps": clock,
        "dom_or4_precharge_ps": max(by_input(figures, "dom_or4_precharge_{}_ps", "abcd")),
        "or4_to_x_ps": gate,
        "dom_or4_delay_ratio": data / gate,
        "dom_or4_clk_delay_ratio": clock / gate,
        "or4_leak_mean_pw": sum(kit) / 16,
        "or4_leak_worst_pw": max(kit),
        "dom_or4_precharge_leak_pw": max(precharge),
        "dom_or4_precharge_leak_mean_pw": sum(precharge) / 16,
        "dom_or4_precharge_leak_ratio": max(precharge) / (sum(kit) / 16),
        "dom_or4_evaluated_leak_pw": max(evaluated),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name

    # the states differ, so that worst and mean are not the same figure
    assert max(kit) > 1.2 * statistics.mean(kit)
    assert max(evaluated) > 1.2 * min(evaluated)
    # the kit gate's inputs differ by more than the print's rounding, so that its slowest is a choice
    assert max(by_input(figures, "or4_{}_to_x_ps", "abcd")) > 1.1 * min(by_input(figures, "or4_{}_to_x_ps", "abcd"))


def test_and2_ratios_against_the_printed_delays_and_leakages(typ_run):
    _, figures = typ_run
    kit = [figures[f"and2_leak_{vector}_pw"] for vector in measure.AND2_VECTORS]
    precharge = [figures[f"dom_and2_precharge_leak_{vector}_pw"] for vector in measure.AND2_VECTORS]
    idle = [figures[f"dom_and2_eval_idle_leak_{vector}_pw"] for vector in measure.AND2_VECTORS[:3]]
    discharged = [figures[f"dom_and2_discharged_leak_{vector}_pw"] for vector in measure.AND2_VECTORS[:3]]
    data = max(figures["dom_and2_a_to_y_ps"], figures["dom_and2_b_to_y_ps"])
    clock = max(figures["dom_and2_clk_to_y_a_ps"], figures["dom_and2_clk_to_y_b_ps"])
    slower = max(figures["and2_a_to_x_ps"], figures["and2_b_to_x_ps"])
    expected = {
        "dom_and2_data_to_y_ps": data,
        "dom_and2_clk_to_y_ps": clock,
        "and2_to_x_ps": slower,
        "dom_and2_delay_ratio": data / slower,
        "dom_and2_clk_delay_ratio": clock / slower,
        "and2_leak_mean_pw": sum(kit) / 4,
        "and2_leak_worst_pw": max(kit),
        "dom_and2_precharge_leak_pw": max(precharge),
        "dom_and2_precharge_leak_mean_pw": sum(precharge) / 4,
        "dom_and2_precharge_leak_ratio": max(precharge) / (sum(kit) / 4),
        "dom_and2_eval_idle_leak_pw": max(idle),
        "dom_and2_discharged_leak_pw": max(discharged),
        "dom_and2_evaluated_leak_pw": figures["dom_and2_evaluated_leak_11_pw"],
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert max(kit) > 1.2 * min(kit) and max(precharge) > 1.1 * min(precharge)


# Each pair of instances trades its wiring, so that the slowest input of each cell comes first in one run and last in the other.
SWAPS = [("xdut_a data 0 0 0 clk", "xdut_a 0 0 0 data clk"), ("xdut_d 0 0 0 data clk", "xdut_d data 0 0 0 clk"),
         ("xkit_a x_a data 0 0 0", "xkit_a x_a 0 0 0 data"), ("xkit_d x_d 0 0 0 data", "xkit_d x_d data 0 0 0"),
         ("xdut_and2_a data vdd clk", "xdut_and2_a vdd data clk"), ("xdut_and2_b vdd data clk", "xdut_and2_b data vdd clk"),
         ("xkit_and2_a x_and2_a data vdd", "xkit_and2_a x_and2_a vdd data"),
         ("xkit_and2_b x_and2_b vdd data", "xkit_and2_b x_and2_b data vdd")]
TRADED = {"a": "d", "d": "a", "b": "b", "c": "c"}


def test_slowest_input_in_either_order(typ_run, tmp_path):
    _, forward = typ_run
    text = DECK.read_text()
    for old, new in SWAPS:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    # The leakage instances have sources of their own and leave the delays alone, so the transient runs without them.
    backward = run_transient(variant(tmp_path, transient(text)), tmp_path / "run")

    for pin in "abcd":
        for pattern in ("dom_or4_{}_to_y_ps", "or4_{}_to_x_ps"):
            assert backward[pattern.format(pin)] == pytest.approx(forward[pattern.format(TRADED[pin])], rel=1e-6), pattern.format(pin)
    for pin, other in (("a", "b"), ("b", "a")):
        for pattern in ("dom_and2_{}_to_y_ps", "and2_{}_to_x_ps"):
            assert backward[pattern.format(pin)] == pytest.approx(forward[pattern.format(other)], rel=1e-6), pattern.format(pin)
    for name in speed.FIGURES:
        assert backward[name] == pytest.approx(forward[name], rel=1e-6), name

    # B of DOM_AND2 and of sg13g2_and2_1, D of DOM_OR4 and A of sg13g2_or4_1 are the slowest, each by far more than the tolerance
    assert forward["dom_and2_b_to_y_ps"] > 1.05 * forward["dom_and2_a_to_y_ps"]
    assert forward["and2_b_to_x_ps"] > 1.05 * forward["and2_a_to_x_ps"]
    assert forward["or4_a_to_x_ps"] > 1.02 * forward["or4_b_to_x_ps"]
    assert forward["dom_or4_d_to_y_ps"] > 1.0005 * forward["dom_or4_a_to_y_ps"]


def test_delays_and_leakage_are_in_their_units(typ_run):
    _, figures = typ_run
    for name in (*speed.INPUT_FIGURES, *(name for name in speed.FIGURES if name.endswith("_ps"))):
        assert 20 < figures[name] < 1000, name
    for name in ("or4_leak_mean_pw", "dom_or4_precharge_leak_pw", "dom_or4_eval_idle_leak_pw",
                 "dom_or4_evaluated_leak_pw", "dom_or4_discharged_leak_pw", "and2_leak_mean_pw", "dom_and2_precharge_leak_pw",
                 "dom_and2_eval_idle_leak_pw", "dom_and2_evaluated_leak_pw", "dom_and2_discharged_leak_pw"):
        assert 1 < figures[name] < 10000, name


def test_kit_leakage_against_its_liberty(typ_run, kit_library):
    # The deck's sum of source powers lies 8 to 15% below the kit's own leakage_power at typ. A factor of 2,
    # or a state read with its inputs reversed, falls outside 20%.
    _, figures = typ_run
    states = liberty.leakage(kit_library, "sg13g2_or4_1")
    for vector in measure.VECTORS:
        when = "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip("ABCD", vector))
        assert figures[f"or4_leak_{vector}_pw"] == pytest.approx(states[when], rel=0.2), vector
    states = liberty.leakage(kit_library, "sg13g2_and2_1")
    for vector in measure.AND2_VECTORS:
        when = "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip("AB", vector))
        assert figures[f"and2_leak_{vector}_pw"] == pytest.approx(states[when], rel=0.2), vector


# SLOWEST INPUT

@pytest.mark.parametrize("first, second", [(90.46, 90.47), (90.47, 90.46)], ids=["second slower", "first slower"])
def test_slowest_of_two_in_either_order(first, second):
    name, value = speed.slowest({"and2_a_to_x_ps": first, "and2_b_to_x_ps": second})
    assert value == 90.47
    assert name == ("and2_b_to_x_ps" if second > first else "and2_a_to_x_ps")


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -93.9, "93.9", True])
def test_slowest_refuses_a_delay_that_is_not_one(bad):
    with pytest.raises(BladeError, match=r"the delay dom_and2_b_to_y_ps is .*, not a positive number"):
        speed.slowest({"dom_and2_a_to_y_ps": 87.9, "dom_and2_b_to_y_ps": bad})
    with pytest.raises(BladeError, match="no delays"):
        speed.slowest({})


def printed(changes=None):
    """What the deck prints for its delays, 100 ps each but where changed."""
    values = {name: 100.0 for name in speed.INPUT_FIGURES} | (changes or {})
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("slow, fast", [("a", "b"), ("b", "a")])
def test_ratios_take_the_slowest_input_of_cell_and_kit_in_either_order(slow, fast):
    found = speed.figures(printed({f"dom_and2_{slow}_to_y_ps": 104.0, f"dom_and2_{fast}_to_y_ps": 96.0,
                                   f"and2_{slow}_to_x_ps": 80.0, f"and2_{fast}_to_x_ps": 78.0,
                                   f"dom_and2_clk_to_y_{slow}_ps": 90.0, f"dom_or4_{slow}_to_y_ps": 101.0}))
    assert found["dom_and2_data_to_y_ps"] == 104.0 and found["and2_to_x_ps"] == 80.0
    assert found["dom_and2_delay_ratio"] == pytest.approx(1.3)
    assert found["dom_and2_clk_delay_ratio"] == pytest.approx(100.0 / 80.0)
    assert found["dom_or4_delay_ratio"] == pytest.approx(1.01)


def test_post_script_prints_what_the_bench_reads(typ_run, tmp_path):
    text, figures = typ_run
    (tmp_path / "run.log").write_text(text)
    done = subprocess.run([sys.executable, "-m", "blade.speed"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    found = spice.values(done.stdout, *speed.FIGURES)
    assert len(done.stdout.splitlines()) == len(speed.FIGURES)
    for name in speed.FIGURES:
        assert found[name] == pytest.approx(figures[name], rel=1e-5), name


@pytest.mark.parametrize("log, message", [(None, "run.log is missing"), ("", "no value for dom_or4_a_to_y_ps"),
                                          (printed({"dom_or4_c_to_y_ps": "8.6e+01x"}), "no value for dom_or4_c_to_y_ps"),
                                          (printed({"and2_b_to_x_ps": -90.5}), "and2_b_to_x_ps is -90.5")])
def test_post_script_fails_on_a_missing_or_garbled_log(tmp_path, monkeypatch, capsys, log, message):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert speed.main() == 1
    output = capsys.readouterr()
    assert message in output.err and output.out == ""
    monkeypatch.delenv("SIGNOFF_DIR")
    assert speed.main() == 1


# WORST AND MEAN IN BOTH ORDERS

def test_worst_and_mean_do_not_depend_on_the_order_of_states(typ_run, tmp_path):
    _, forward = typ_run
    lines = DECK.read_text().splitlines()
    reversed_lines = [" ".join(["foreach state", *reversed(line.split()[2:])]) if line.startswith("foreach state") else line
                      for line in lines]
    # The states are read at the operating point, so the transient is left out of the reversed run.
    reversed_deck = operating_point("\n".join(reversed_lines) + "\n")
    assert reversed_deck != operating_point(DECK.read_text())
    backward = run_operating_point(variant(tmp_path, reversed_deck), tmp_path / "run")

    # the worst kit state is the first in one order and the last in the other
    kit = [forward[f"or4_leak_{vector}_pw"] for vector in measure.VECTORS]
    assert kit.index(max(kit)) in (0, 15)
    for name in OPERATING_POINT:
        assert backward[name] == pytest.approx(forward[name], rel=1e-6), name


# OUTPUT READER

@pytest.mark.parametrize("name", ["dom_or4_d_to_y_ps", "or4_a_to_x_ps", "dom_or4_clk_to_y_c_ps", "dom_or4_precharge_leak_ratio",
                                  "or4_leak_1010_pw", "dom_or4_evaluated_leak_1111_pw", "dom_and2_b_to_y_ps", "and2_b_to_x_ps",
                                  "dom_and2_precharge_a_ps", "dom_and2_discharged_leak_10_pw"])
def test_missing_figure_fails(typ_run, name):
    text, _ = typ_run
    damaged = re.sub(rf"^{name} = .*\n", "", text, flags=re.M)
    assert damaged != text
    with pytest.raises(BladeError, match=name):
        measure.kit_compare_figures(damaged)


@pytest.mark.parametrize("name", ["dom_and2_b_to_y_ps", "dom_or4_precharge_leak_ratio"])
@pytest.mark.parametrize("garbled", ["1.21x", "nan", "-inf", "1.2.1", "", "\n1.31", "*"])
def test_garbled_figure_fails(typ_run, name, garbled):
    text, _ = typ_run
    damaged, count = re.subn(rf"^{name} = .*$", f"{name} = {garbled}", text, flags=re.M)
    assert count == 1
    with pytest.raises(BladeError, match=name):
        measure.kit_compare_figures(damaged)


@pytest.mark.parametrize("value", ["0", "-9.392e+01"])
def test_delay_not_above_zero_fails(typ_run, value):
    text, _ = typ_run
    damaged, count = re.subn(r"^dom_and2_a_to_y_ps = .*$", f"dom_and2_a_to_y_ps = {value}", text, flags=re.M)
    assert count == 1
    with pytest.raises(BladeError, match="dom_and2_a_to_y_ps is .*, not a positive number"):
        measure.kit_compare_figures(damaged)


def test_missing_kit_netlist_stops(tmp_path):
    with pytest.raises(BladeError, match="sg13g2_or4_1.spice is missing"):
        measure.extracted_netlist("sg13g2_or4_1", tmp_path)


# STATE CHECK OF THE LEAKAGE INSTANCES

def test_wrong_state_is_refused(tmp_path):
    # the discharged instance started from the eval-idle levels settles as eval-idle
    text = DECK.read_text()
    wrong = text.replace(".nodeset v(xdischarged.xcell.x)=0 v(xdischarged.y)={vdd}",
                         ".nodeset v(xdischarged.xcell.x)={vdd} v(xdischarged.y)=0")
    assert wrong != text
    with pytest.raises(BladeError, match="ngspice failed"):
        run(variant(tmp_path, wrong), tmp_path / "run")
    log = (tmp_path / "run" / "kit_compare.log").read_text()
    assert "DOM_OR4 discharged settled with X at" in log
    assert not re.search(r"^\w+_pw = ", log, re.M)


@pytest.mark.parametrize("node_kind", ["x", "y"])
def test_state_just_past_a_bar_is_refused(tmp_path, node_kind):
    # one node of each of four instances in one run, so that every instance's check must trip on its own
    points = [(node, level, state) for node, level, state in REFUSED if node.endswith("." + node_kind)]
    assert len(points) == 4
    with pytest.raises(BladeError, match="ngspice failed"):
        run(variant(tmp_path, forced(DECK.read_text(), [(node, level) for node, level, _ in points])), tmp_path / "run")
    log = (tmp_path / "run" / "kit_compare.log").read_text()
    for _, _, state in points:
        assert f"DOM_OR4 {state} settled with" in log, state
    assert re.search(r"DOM_OR4 leakage instances in the wrong state: 4\b", log)
    assert not re.search(r"^\w+_pw = ", log, re.M)


def test_and2_state_just_past_a_bar_is_refused(tmp_path):
    with pytest.raises(BladeError, match="ngspice failed"):
        run(variant(tmp_path, forced(DECK.read_text(), [(node, level) for node, level, _ in AND2_REFUSED])), tmp_path / "run")
    log = (tmp_path / "run" / "kit_compare.log").read_text()
    for _, _, state in AND2_REFUSED:
        assert f"DOM_AND2 {state} settled with" in log, state
    assert re.search(rf"DOM_AND2 leakage instances in the wrong state: {len(AND2_REFUSED)}\b", log)
    assert "DOM_OR4 leakage instances in the wrong state" not in log
    assert not re.search(r"^\w+_pw = ", log, re.M)


def test_states_just_inside_the_bars_pass(tmp_path):
    # the state check ends before the transient, which the forced nodes slow to half a minute
    figures = run_operating_point(variant(tmp_path, operating_point(forced(DECK.read_text(), ACCEPTED))), tmp_path / "run")
    assert figures["dom_or4_eval_idle_leak_pw"] > 0


# KIT GATE AGAINST ITS LIBERTY

def test_bench_edges_are_the_least_slew_of_the_kit(kit_library):
    table = liberty.table(kit_library, "sg13g2_or4_1", "X", "A", "cell_rise")
    edge = table.index_1[0] * 1e-9 / 0.6   # 20% to 80% of a straight ramp
    for deck in (DECK, CASES / "or4_liberty_point.sp"):
        found = ramps(deck)
        assert found, deck
        assert all(duration == pytest.approx(edge, rel=1e-3) for duration in found), (deck, found)


def test_kit_delay_against_its_liberty(tmp_path, kit_library):
    # the least slew, which the bench's edges share, at the table's second load
    table = liberty.table(kit_library, "sg13g2_or4_1", "X", "A", "cell_rise")
    load_pf, expected_ps = table.index_2[1], table.at(0, 1) * 1000
    lines = (CASES / "or4_liberty_point.sp").read_text().splitlines()
    deck = variant(tmp_path, "\n".join([lines[0], f".param load={load_pf}p", *lines[1:]]) + "\n", "or4_liberty_point.sp")
    text = measure.run_bench(deck, [measure.extracted_netlist("sg13g2_or4_1", ROOT)], TYP, tmp_path / "run")
    simulated = spice.values(text, "or4_a_to_x_ps")["or4_a_to_x_ps"]
    assert simulated == pytest.approx(expected_ps, rel=0.15), (simulated, expected_ps)


# EVALUATE DELAY AGAINST THE LIBERTY

# The bench gives 86.1 ps (commit 700b2a8, as in hand runs at 47318e7), 6.8% below the Liberty's 92.4 ps at 11.47 fF. Up to Y's 50%
# point the four extracted sg13g2_inv_1 draw the charge of 8.8 fF, because their gate capacitance is low while Y is
# still below their threshold, and the kit's pin capacitance is a mean over the whole swing. An ideal 11.47 fF load
# gave 92.9 ps, within 0.6% of the Liberty's figure.
def liberty_at_fo4(kit_library, related, kind, timing_type):
    """A table of DOM_OR4 in the typical Liberty at the least slew and the load of four sg13g2_inv_1 inputs, as the
    kit's Liberty gives them, interpolated along the load axis, in ps."""
    pin = liberty.find_cell(kit_library, "sg13g2_inv_1").get_groups("pin", "A")[0]
    load = 4 * liberty.number(pin["capacitance"], "capacitance of sg13g2_inv_1 A")
    table = liberty.table(liberty.read(ROOT / "build" / "lib" / "blade_typ_1p20V_25C.lib"), "DOM_OR4", "Y", related,
                          kind, timing_type)
    assert table.index_1[0] == pytest.approx(0.0186, abs=1e-9)
    column = next(column for column in range(len(table.index_2) - 1) if table.index_2[column + 1] >= load)
    low, high = table.index_2[column], table.index_2[column + 1]
    assert low <= load <= high
    share = (load - low) / (high - low)
    return 1e3 * (table.at(0, column) + share * (table.at(0, column + 1) - table.at(0, column)))


@pytest.mark.xfail(strict=True, reason="the FO4 of extracted sg13g2_inv_1 draws less charge up to Y's 50% point than "
                                       "their Liberty capacitance, so the bench lies 6.8% below the Liberty")
def test_evaluate_delay_against_the_liberty(typ_run, kit_library):
    # The bench's A to Y of DOM_OR4 at FO4 and the least slew, against the typical Liberty's cell_rise
    _, figures = typ_run
    expected = liberty_at_fo4(kit_library, "A", "cell_rise", "combinational")
    assert figures["dom_or4_a_to_y_ps"] == pytest.approx(expected, rel=0.05), (figures["dom_or4_a_to_y_ps"], expected)


def test_evaluate_delay_against_the_liberty_within_the_inverters_charge(typ_run, kit_library):
    # The same comparison with room for the 6.8% that the inverters' low gate charge below threshold takes (above).
    # A table off by a factor of 2, or the precharge arc in its place (about twice as slow), falls outside.
    _, figures = typ_run
    expected = liberty_at_fo4(kit_library, "A", "cell_rise", "combinational")
    precharge = liberty_at_fo4(kit_library, "CLK", "cell_fall", "falling_edge")
    assert figures["dom_or4_a_to_y_ps"] == pytest.approx(expected, rel=0.10), (figures["dom_or4_a_to_y_ps"], expected)
    for wrong in (2 * expected, expected / 2, precharge):
        assert figures["dom_or4_a_to_y_ps"] != pytest.approx(wrong, rel=0.10), wrong
