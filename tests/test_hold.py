import pytest

from blade import measure, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "hold.sp"
TYP = spice.CORNERS["typ"]
VECTORS = ("low", "a", "b")
# the inputs, A then B, of each DOM_AND2 instance
INPUTS = {"low": "0 0", "a": "high 0", "b": "0 high"}


def run(deck, folder):
    text = measure.run_bench(deck, measure.extracted_netlist("DOM_AND2", ROOT), TYP, folder, "DOM_AND2")
    names = [f"and2_{vector}_{what}" for vector in VECTORS for what in ("x_least", "y_most")]
    return spice.values(text, "dom_and2_x_droop_pct", "dom_and2_y_rise_pct", *names)


def worst(figures):
    x_least = min(figures[f"and2_{vector}_x_least"] for vector in VECTORS)
    y_most = max(figures[f"and2_{vector}_y_most"] for vector in VECTORS)
    return (TYP.vdd - x_least) / TYP.vdd * 100, y_most / TYP.vdd * 100


def swapped(tmp_path, first, second):
    """A copy of the deck in which two DOM_AND2 instances hold each other's vector."""
    exchange = {f"xand2_{first}": (INPUTS[first], INPUTS[second]), f"xand2_{second}": (INPUTS[second], INPUTS[first])}
    lines = []
    for line in DECK.read_text().splitlines():
        name = line.split(" ", 1)[0]
        if name in exchange:
            held, given = exchange[name]
            line = line.replace(f"{name} {held} ", f"{name} {given} ", 1)
        lines.append(line)
    path = tmp_path / "hold.sp"
    path.write_text("\n".join(lines) + "\n")
    assert path.read_text() != DECK.read_text()
    return path


def test_figures_are_percent_of_vdd_from_the_worst_vector(tmp_path):
    figures = run(DECK, tmp_path)
    droop, rise = worst(figures)
    assert figures["dom_and2_x_droop_pct"] == pytest.approx(droop, rel=1e-4, abs=1e-4)
    assert figures["dom_and2_y_rise_pct"] == pytest.approx(rise, rel=1e-4, abs=1e-4)
    assert 0 <= figures["dom_and2_x_droop_pct"] < 10
    assert 0 <= figures["dom_and2_y_rise_pct"] < 10
    for vector in VECTORS:
        assert 0.9 * TYP.vdd < figures[f"and2_{vector}_x_least"] <= 1.01 * TYP.vdd


def test_worst_vector_is_taken_in_either_order(tmp_path):
    # the vectors hold unequal levels, so a figure that followed one instance would move when they swap
    plain = run(DECK, tmp_path / "plain")
    levels = sorted(plain[f"and2_{vector}_x_least"] for vector in VECTORS)
    assert levels[0] < levels[1]
    first = min(VECTORS, key=lambda vector: plain[f"and2_{vector}_x_least"])
    second = next(vector for vector in VECTORS if vector != first)

    moved = run(swapped(tmp_path, first, second), tmp_path / "swapped")
    assert moved[f"and2_{second}_x_least"] == pytest.approx(plain[f"and2_{first}_x_least"], abs=1e-6)
    assert moved["dom_and2_x_droop_pct"] == pytest.approx(plain["dom_and2_x_droop_pct"], rel=1e-4, abs=1e-4)
    assert moved["dom_and2_x_droop_pct"] == pytest.approx(worst(moved)[0], rel=1e-4, abs=1e-4)


def test_missing_droop_stops(tmp_path):
    deck = tmp_path / "hold.sp"
    deck.write_text("\n".join(line for line in DECK.read_text().splitlines() if "dom_and2_x_droop_pct" not in line))
    with pytest.raises(BladeError, match="no value for dom_and2_x_droop_pct"):
        run(deck, tmp_path / "run")


# DOM_OR4_STD

def run_twin(deck, folder):
    text = measure.run_bench(deck, measure.extracted_netlist("DOM_OR4_STD", ROOT), TYP, folder, "DOM_OR4_STD")
    return spice.values(text, "dom_or4_std_x_droop_pct", "dom_or4_std_y_rise_pct", "std_x_least", "std_y_most")


def test_twin_figures_are_percent_of_vdd(tmp_path):
    figures = run_twin(DECK, tmp_path)
    assert figures["dom_or4_std_x_droop_pct"] == pytest.approx((TYP.vdd - figures["std_x_least"]) / TYP.vdd * 100, rel=1e-4, abs=1e-4)
    assert figures["dom_or4_std_y_rise_pct"] == pytest.approx(figures["std_y_most"] / TYP.vdd * 100, rel=1e-4, abs=1e-4)
    assert 0.9 * TYP.vdd < figures["std_x_least"] <= 1.01 * TYP.vdd
    assert 0 <= figures["dom_or4_std_y_rise_pct"] < 10


def test_twin_section_holds_the_twin_alone():
    part = measure.cell_part(DECK, "DOM_OR4_STD")
    assert "xstd 0 0 0 0 clk std_y vdd 0 DOM_OR4_STD" in part.splitlines()
    assert "xdut" not in part and "xand2" not in part


def test_missing_twin_droop_stops(tmp_path):
    deck = tmp_path / "hold.sp"
    deck.write_text("\n".join(line for line in DECK.read_text().splitlines() if "dom_or4_std_x_droop_pct" not in line))
    with pytest.raises(BladeError, match="no value for dom_or4_std_x_droop_pct"):
        run_twin(deck, tmp_path / "run")
