import re

import pytest

from blade import measure, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "fallen_data.sp"
TYP = spice.CORNERS["typ"]
FALLING = ("a", "b")


def figures(text):
    names = [f"and2_{falling}_{what}" for falling in FALLING for what in ("x_peak", "y_least")]
    return spice.values(text, "dom_and2_x_rise_pct", "dom_and2_y_drop_pct", *names)


def run(deck, folder):
    return figures(measure.run_bench(deck, measure.extracted_netlist("DOM_AND2", ROOT), TYP, folder, "DOM_AND2"))


def without(text, name):
    """The printed output less the lines of one figure, which is what a bench that no longer prints it gives."""
    damaged = re.sub(rf"^\s*{name}\s*=.*\n", "", text, flags=re.M)
    assert damaged != text
    return damaged


def worse(figures):
    x_peak = max(figures[f"and2_{falling}_x_peak"] for falling in FALLING)
    y_least = min(figures[f"and2_{falling}_y_least"] for falling in FALLING)
    return x_peak / TYP.vdd * 100, (TYP.vdd - y_least) / TYP.vdd * 100


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return measure.run_bench(DECK, measure.extracted_netlist("DOM_AND2", ROOT), TYP, tmp_path_factory.mktemp("fallen_data"),
                             "DOM_AND2")


@pytest.fixture(scope="module")
def plain(printed):
    return figures(printed)


def test_figures_are_percent_of_vdd_from_the_worse_input(plain):
    rise, drop = worse(plain)
    assert plain["dom_and2_x_rise_pct"] == pytest.approx(rise, rel=1e-4, abs=1e-4)
    assert plain["dom_and2_y_drop_pct"] == pytest.approx(drop, rel=1e-4, abs=1e-4)
    assert 0 <= plain["dom_and2_x_rise_pct"] < 10
    assert 0 <= plain["dom_and2_y_drop_pct"] < 10
    for falling in FALLING:
        assert 0.9 * TYP.vdd < plain[f"and2_{falling}_y_least"] <= 1.01 * TYP.vdd


def test_worse_input_is_taken_in_either_order(plain, tmp_path):
    # the instances swap their inputs, so the worse peak moves to the other instance and the figure must not follow it
    assert plain["and2_a_x_peak"] != plain["and2_b_x_peak"]
    text = DECK.read_text()
    moved = text.replace("xand2_a pulse rise clk", "xand2_a rise pulse clk").replace("xand2_b rise pulse clk", "xand2_b pulse rise clk")
    assert moved.count("rise pulse clk") == 1 and moved.count("pulse rise clk") == 1
    deck = tmp_path / "fallen_data.sp"
    deck.write_text(moved)

    swapped = run(deck, tmp_path / "run")
    assert swapped["and2_a_x_peak"] == pytest.approx(plain["and2_b_x_peak"], rel=1e-3)
    assert swapped["and2_b_x_peak"] == pytest.approx(plain["and2_a_x_peak"], rel=1e-3)
    assert swapped["dom_and2_x_rise_pct"] == pytest.approx(plain["dom_and2_x_rise_pct"], rel=1e-3)
    assert swapped["dom_and2_x_rise_pct"] == pytest.approx(worse(swapped)[0], rel=1e-4, abs=1e-4)
    assert swapped["dom_and2_y_drop_pct"] == pytest.approx(worse(swapped)[1], rel=1e-4, abs=1e-4)


def test_missing_rise_stops(printed):
    with pytest.raises(BladeError, match="no value for dom_and2_x_rise_pct"):
        figures(without(printed, "dom_and2_x_rise_pct"))


# DOM_OR4_STD

def twin_figures(text):
    return spice.values(text, "dom_or4_std_x_rise_pct", "dom_or4_std_y_drop_pct", "std_x_peak", "std_y_least")


@pytest.fixture(scope="module")
def twin_printed(tmp_path_factory):
    return measure.run_bench(DECK, measure.extracted_netlist("DOM_OR4_STD", ROOT), TYP, tmp_path_factory.mktemp("twin"),
                             "DOM_OR4_STD")


def test_twin_figures_are_percent_of_vdd(twin_printed):
    figures = twin_figures(twin_printed)
    assert figures["dom_or4_std_x_rise_pct"] == pytest.approx(figures["std_x_peak"] / TYP.vdd * 100, rel=1e-4, abs=1e-4)
    assert figures["dom_or4_std_y_drop_pct"] == pytest.approx((TYP.vdd - figures["std_y_least"]) / TYP.vdd * 100, rel=1e-4, abs=1e-4)
    assert 0 <= figures["dom_or4_std_x_rise_pct"] < 10
    assert 0.9 * TYP.vdd < figures["std_y_least"] <= 1.01 * TYP.vdd


def test_twin_section_holds_the_twin_alone():
    part = measure.cell_part(DECK, "DOM_OR4_STD")
    assert "xstd pulse 0 0 0 clk std_y vdd 0 DOM_OR4_STD" in part.splitlines()
    assert "xdut" not in part and "xand2" not in part


def test_missing_twin_rise_stops(twin_printed):
    with pytest.raises(BladeError, match="no value for dom_or4_std_x_rise_pct"):
        twin_figures(without(twin_printed, "dom_or4_std_x_rise_pct"))
