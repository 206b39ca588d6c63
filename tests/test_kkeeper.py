import pytest
import yaml

from blade import measure, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "kkeeper.sp"


@pytest.mark.parametrize("cell", ["DOM_OR4", "DOM_AND2"])
def test_sizer_against_the_bench_on_the_extracted_netlist(cell):
    # the sizer's figure is measured on the schematic; signoff never simulates it again
    sized = yaml.safe_load((ROOT / "cells" / cell / "keeper.yaml").read_text())["keeper"]
    extracted = measure.kkeeper_extracted(cell, ROOT)
    assert abs(extracted - sized["kkeeper"]) <= 0.03 * sized["kkeeper"], (extracted, sized["kkeeper"])
    assert 0.09 <= extracted <= 0.11


def test_and2_currents_in_microamperes(tmp_path):
    netlist = measure.extracted_netlist("DOM_AND2", ROOT)
    text = measure.run_bench(DECK, netlist, spice.CORNERS["typ"], tmp_path, "DOM_AND2")
    figures = spice.values(text, "dom_and2", "dom_and2_pdn_ua", "dom_and2_keeper_ua")

    sized = yaml.safe_load((ROOT / "cells" / "DOM_AND2" / "keeper.yaml").read_text())["keeper"]
    assert figures["dom_and2_pdn_ua"] == pytest.approx(sized["i_pdn_ua"], rel=0.03)
    assert figures["dom_and2_keeper_ua"] == pytest.approx(sized["i_kp_ua"], rel=0.03)
    assert figures["dom_and2"] == pytest.approx(figures["dom_and2_keeper_ua"] / figures["dom_and2_pdn_ua"], rel=1e-6)


def test_each_cell_section_leaves_the_other_out():
    for cell, other in (("DOM_OR4", "xand2"), ("DOM_AND2", "xdut")):
        part = measure.cell_part(DECK, cell)
        assert "vclk clk 0 {vdd}" in part
        assert other not in part
        assert part.count(".control") == 1


def test_deck_without_the_cell_section_stops(tmp_path):
    deck = tmp_path / "kkeeper.sp"
    deck.write_text(DECK.read_text().replace("* DOM_AND2\n", "* the other cell\n"))
    with pytest.raises(BladeError, match="no section for DOM_AND2"):
        measure.cell_part(deck, "DOM_AND2")


def test_missing_and2_figure_stops(tmp_path):
    deck = tmp_path / "kkeeper.sp"
    deck.write_text(DECK.read_text().replace("print dom_and2 dom_and2_pdn_ua", "print dom_and2_pdn_ua"))
    text = measure.run_bench(deck, measure.extracted_netlist("DOM_AND2", ROOT), spice.CORNERS["typ"], tmp_path / "run", "DOM_AND2")
    with pytest.raises(BladeError, match="no value for dom_and2$"):
        spice.values(text, "dom_and2", "dom_and2_pdn_ua")
