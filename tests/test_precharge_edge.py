import pytest

from blade import measure, spice
from blade.errors import BladeError
from conftest import ROOT, ramps

DECK = ROOT / "benches" / "precharge_edge.sp"
FIGURES = ("dom_or4_precharge_data_low_ps", "dom_or4_precharge_data_high_ps")


def run(deck, folder):
    netlists = [measure.extracted_netlist(name, ROOT) for name in ("DOM_OR4", "sg13g2_inv_1")]
    return measure.run_bench(deck, netlists, spice.CORNERS["typ"], folder)


def test_clk_falls_in_one_nanosecond_and_every_other_edge_in_31_ps():
    found = sorted(ramps(DECK))
    assert found[-1] == pytest.approx(1e-9)
    assert found[:-1] == pytest.approx([31e-12] * (len(found) - 1))


def test_both_figures_print_at_typ(tmp_path):
    figures = spice.values(run(DECK, tmp_path), *FIGURES)

    # a 1 ns CLK fall puts the precharge well above that of a sharp edge
    for name in FIGURES:
        assert 200 < figures[name] < 1000, name


def test_y_low_before_the_clk_fall_is_refused(tmp_path):
    # the window moved to before the evaluation, where Y is low, stands in for a Y that fell too early
    text = DECK.read_text()
    early = text.replace("min v(y_low) from=3.5n to=4n", "min v(y_low) from=0.5n to=0.9n")
    assert early != text
    deck = tmp_path / "precharge_edge.sp"
    deck.write_text(early)
    with pytest.raises(BladeError, match="ngspice failed"):
        run(deck, tmp_path / "run")
    log = (tmp_path / "run" / "precharge_edge.log").read_text()
    assert "Y fell before CLK did" in log
    assert "dom_or4_precharge_data_low_ps =" not in log
