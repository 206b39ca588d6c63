import yaml

from blade import measure
from conftest import ROOT


def test_sizer_against_the_bench_on_the_extracted_netlist():
    # the sizer's figure is measured on the schematic; signoff never simulates it again
    sized = yaml.safe_load((ROOT / "cells" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    extracted = measure.kkeeper_extracted("DOM_OR4", ROOT)
    assert abs(extracted - sized["kkeeper"]) <= 0.15 * sized["kkeeper"], (extracted, sized["kkeeper"])
    assert 0.09 <= extracted <= 0.11
