import pytest

from blade import measure, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "charge_sharing.sp"
CAPACITANCE = ROOT / "tests" / "cases" / "dom_and2_node_capacitance.sp"
TYP = spice.CORNERS["typ"]
FIGURES = ("dom_and2_y_rise_pct", "dom_and2_x_least_mv", "dom_and2_x_droop_pct", "x_before", "n1_before", "x_least", "y_most")


def run(deck, folder):
    text = measure.run_bench(deck, measure.extracted_netlist("DOM_AND2", ROOT), TYP, folder)
    return spice.values(text, *FIGURES)


def variant(tmp_path, old, new):
    text = DECK.read_text()
    assert old in text
    path = tmp_path / "charge_sharing.sp"
    path.write_text(text.replace(old, new))
    return path


def refused(deck, folder, message):
    with pytest.raises(BladeError, match="ngspice failed"):
        run(deck, folder)
    log = (folder / "charge_sharing.log").read_text()
    assert message in log
    assert "dom_and2_y_rise_pct =" not in log


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run(DECK, tmp_path_factory.mktemp("charge_sharing"))


# FIGURES

def test_figures_in_their_units(plain):
    assert plain["dom_and2_x_least_mv"] == pytest.approx(plain["x_least"] * 1000, rel=1e-6)
    assert plain["dom_and2_x_droop_pct"] == pytest.approx((TYP.vdd - plain["x_least"]) / TYP.vdd * 100, rel=1e-6)
    assert plain["dom_and2_y_rise_pct"] == pytest.approx(plain["y_most"] / TYP.vdd * 100, rel=1e-6)
    assert 500 < plain["dom_and2_x_least_mv"] < 1000 * TYP.vdd
    assert 0 < plain["dom_and2_x_droop_pct"] < 50
    assert 0 <= plain["dom_and2_y_rise_pct"] < 10


def test_missing_figure_stops(tmp_path):
    deck = variant(tmp_path, "print dom_and2_y_rise_pct dom_and2_x_least_mv", "print dom_and2_x_least_mv")
    with pytest.raises(BladeError, match="no value for dom_and2_y_rise_pct"):
        run(deck, tmp_path / "run")


# STATE BEFORE A RISES

def test_n1_just_past_its_bar_is_refused(plain, tmp_path):
    deck = variant(tmp_path, "n1_before > 0.1 * vdd_level", f"n1_before > {plain['n1_before'] - 0.001:.4f}")
    refused(deck, tmp_path / "run", "N1 was not discharged")


def test_x_just_past_its_bar_is_refused(plain, tmp_path):
    deck = variant(tmp_path, "x_before < 0.9 * vdd_level", f"x_before < {plain['x_before'] + 0.001:.4f}")
    refused(deck, tmp_path / "run", "X was not precharged")


def test_transient_just_short_of_its_end_is_refused(tmp_path):
    deck = variant(tmp_path, "if end_time < 12n", "if end_time < 12.001n")
    refused(deck, tmp_path / "run", "the transient stopped before 12 ns")


def test_n1_read_during_the_precharge_is_refused(tmp_path):
    # MKN and the on MB share X's charge with F and N1 while CLK is low, so N1 stands well above VSS until B falls
    deck = variant(tmp_path, "find v(xdut.n1) at=7.9n", "find v(xdut.n1) at=5n")
    refused(deck, tmp_path / "run", "N1 was not discharged")


# HAND ESTIMATE

def node_capacitances(folder):
    text = measure.run_bench(CAPACITANCE, measure.extracted_netlist("DOM_AND2", ROOT), TYP, folder)
    return spice.values(text, "x_ff_low", "x_ff_high", "n1_ff_low", "n1_ff_high")


def test_node_capacitances_do_not_depend_on_frequency(tmp_path):
    found = node_capacitances(tmp_path)
    assert found["x_ff_low"] == pytest.approx(found["x_ff_high"], rel=0.01)
    assert found["n1_ff_low"] == pytest.approx(found["n1_ff_high"], rel=0.01)
    assert 1 < found["n1_ff_low"] < found["x_ff_low"] < 50


@pytest.mark.xfail(strict=True, reason="charge conservation gives 27.3% (C_X 3.91 fF, C_N1 1.46 fF) against the bench's "
                   "0.39% at typ: A's rising edge supplies nearly all of N1's charge through MA's gate, and N1 stops near "
                   "0.76 V, about a threshold below A, so X and N1 never reach one level")
def test_droop_against_charge_conservation(plain, tmp_path):
    found = node_capacitances(tmp_path)
    estimate = found["n1_ff_low"] / (found["x_ff_low"] + found["n1_ff_low"]) * 100
    assert estimate == pytest.approx(plain["dom_and2_x_droop_pct"], rel=0.2)
