import pytest
import yaml

from blade import library, measure, sizes, sizing, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "kkeeper.sp"


@pytest.mark.parametrize("cell", ["DOM_OR4", "DOM_AND2", "DOM_OR4_STD"])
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


def test_twin_currents_in_microamperes(tmp_path):
    netlist = measure.extracted_netlist("DOM_OR4_STD", ROOT)
    text = measure.run_bench(DECK, netlist, spice.CORNERS["typ"], tmp_path, "DOM_OR4_STD")
    figures = spice.values(text, "dom_or4_std", "dom_or4_std_pdn_ua", "dom_or4_std_keeper_ua")

    sized = yaml.safe_load((ROOT / "cells" / "DOM_OR4_STD" / "keeper.yaml").read_text())["keeper"]
    assert sized["carries"] == "standard"
    assert figures["dom_or4_std_pdn_ua"] == pytest.approx(sized["i_pdn_ua"], rel=0.03)
    assert figures["dom_or4_std_keeper_ua"] == pytest.approx(sized["i_kp_ua"], rel=0.03)
    assert figures["dom_or4_std"] == pytest.approx(figures["dom_or4_std_keeper_ua"] / figures["dom_or4_std_pdn_ua"], rel=1e-6)


def test_twin_carries_the_standard_keeper_of_dom_or4():
    # the same size file and the same pull-down network, so the same target and the same standard length
    twin = yaml.safe_load((ROOT / "cells" / "DOM_OR4_STD" / "keeper.yaml").read_text())["keeper"]
    split = yaml.safe_load((ROOT / "cells" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    assert twin["i_pdn_ua"] == split["i_pdn_ua"] and twin["target_ua"] == split["target_ua"]
    assert twin["MKP"] == split["standard"]["MKP"]
    cdl = (ROOT / "cells" / "DOM_OR4_STD" / "DOM_OR4_STD.cdl").read_text()
    mkp = twin["MKP"]
    assert f"MKP X Y VDD VDD sg13_lv_pmos W={mkp['w']:g}u L={mkp['l']:g}u" in cdl.splitlines()
    assert "MKP1" not in cdl and "MKP2" not in cdl


def test_twins_lie_within_one_grid_step_on_the_extracted_netlists(tmp_path):
    # One grid step is the smaller change of the twin's Kkeeper for its MKP 5 nm longer or shorter, on the schematic.
    spec = library.spec("DOM_OR4_STD")
    length = yaml.safe_load((ROOT / "cells" / "DOM_OR4_STD" / "keeper.yaml").read_text())["keeper"]["MKP"]["l"]
    bench = sizing.Bench(spec, sizes.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", spec), tmp_path)
    lengths = [sizes.snap(length + step) for step in (-sizes.GRID_UM, 0, sizes.GRID_UM)]
    pdn = bench.pdn()
    shorter, at, longer = (current / pdn for current in bench.keepers([sizing.standard_keeper(one) for one in lengths]))

    split = measure.kkeeper_extracted("DOM_OR4", ROOT)
    twin = measure.kkeeper_extracted("DOM_OR4_STD", ROOT)
    print(f"Lkp {length} um: Kkeeper {shorter:.5f}, {at:.5f}, {longer:.5f} at -5, 0, +5 nm; "
          f"extracted DOM_OR4 {split:.5f}, DOM_OR4_STD {twin:.5f}")
    step, apart = measure.twins_within_one_step(split, twin, shorter, at, longer)
    print(f"grid step {step:.5f}, apart {apart:.5f}")


# Hand values: the twin's Kkeeper falls by 0.0021 with MKP 5 nm longer and rises by 0.0022 with it 5 nm shorter.
SHORTER, AT, LONGER = 0.1022, 0.1000, 0.0979


@pytest.mark.parametrize("split, twin", [(0.10205, 0.1000), (0.09795, 0.1000), (0.1000, 0.10205), (0.1000, 0.09795)])
def test_twins_just_inside_one_step_pass(split, twin):
    step, apart = measure.twins_within_one_step(split, twin, SHORTER, AT, LONGER)
    assert (step, apart) == (pytest.approx(0.0021), pytest.approx(0.00205))


@pytest.mark.parametrize("split, twin", [(0.10215, 0.1000), (0.09785, 0.1000), (0.1000, 0.10215), (0.1000, 0.09785)])
def test_twins_just_past_one_step_fail(split, twin):
    with pytest.raises(BladeError, match=r"lie 0.00215 apart, more than one grid step \(0.00210\)"):
        measure.twins_within_one_step(split, twin, SHORTER, AT, LONGER)


@pytest.mark.parametrize("shorter, at, longer", [(0.1021, 0.1000, 0.0978), (0.1022, 0.1000, 0.0979)])
def test_twins_step_is_the_smaller_side(shorter, at, longer):
    # the twins lie between the two sides, so only the smaller one stops them
    with pytest.raises(BladeError, match=r"more than one grid step \(0.00210\)"):
        measure.twins_within_one_step(0.10215, 0.1000, shorter, at, longer)
    assert measure.twins_within_one_step(0.10205, 0.1000, shorter, at, longer)[0] == pytest.approx(0.0021)


@pytest.mark.parametrize("shorter, at, longer", [(0.1000, 0.1000, 0.0979), (0.1022, 0.1000, 0.1000),
                                                 (0.0979, 0.1000, 0.1022), (0.1022, 0.0979, 0.1000)])
def test_twins_step_that_is_not_positive_fails(shorter, at, longer):
    with pytest.raises(BladeError, match="is not positive"):
        measure.twins_within_one_step(0.1000, 0.1000, shorter, at, longer)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("missing", [None, float("nan"), float("inf"), "0.1", True])
def test_twins_with_a_missing_figure_fail(position, missing):
    figures = [0.1000, 0.1000, SHORTER, AT, LONGER]
    figures[position] = missing
    with pytest.raises(BladeError, match="has no Kkeeper for"):
        measure.twins_within_one_step(*figures)


def test_each_cell_section_leaves_the_others_out():
    instances = {"DOM_OR4": "xdut", "DOM_AND2": "xand2", "DOM_OR4_STD": "xstd"}
    for cell, own in instances.items():
        part = measure.cell_part(DECK, cell)
        assert "vclk clk 0 {vdd}" in part
        assert own in part
        assert not [other for other in instances.values() if other != own and other in part], cell
        assert part.count(".control") == 1


def test_deck_without_the_cell_section_stops(tmp_path):
    deck = tmp_path / "kkeeper.sp"
    deck.write_text(DECK.read_text().replace("* DOM_AND2\n", "* the other cell\n"))
    with pytest.raises(BladeError, match="no section for DOM_AND2"):
        measure.cell_part(deck, "DOM_AND2")


def test_missing_twin_figure_stops(tmp_path):
    deck = tmp_path / "kkeeper.sp"
    deck.write_text(DECK.read_text().replace("print dom_or4_std dom_or4_std_pdn_ua", "print dom_or4_std_pdn_ua"))
    text = measure.run_bench(deck, measure.extracted_netlist("DOM_OR4_STD", ROOT), spice.CORNERS["typ"], tmp_path / "run", "DOM_OR4_STD")
    with pytest.raises(BladeError, match="no value for dom_or4_std$"):
        spice.values(text, "dom_or4_std", "dom_or4_std_pdn_ua")


def test_missing_and2_figure_stops(tmp_path):
    deck = tmp_path / "kkeeper.sp"
    deck.write_text(DECK.read_text().replace("print dom_and2 dom_and2_pdn_ua", "print dom_and2_pdn_ua"))
    text = measure.run_bench(deck, measure.extracted_netlist("DOM_AND2", ROOT), spice.CORNERS["typ"], tmp_path / "run", "DOM_AND2")
    with pytest.raises(BladeError, match="no value for dom_and2$"):
        spice.values(text, "dom_and2", "dom_and2_pdn_ua")
