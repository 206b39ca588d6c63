import shutil

import pytest
import yaml

from blade import build, library, measure
from blade.errors import BladeError
from conftest import ROOT, blade, cell_items, copy_built, report_items, signoff

CASES = ROOT / "tests" / "cases"


# SPECIAL CASE

def test_special_case_keeper_passes_drc_lvs_and_kkeeper(project):
    shutil.copy(CASES / "dom_or4_special.yaml", project / "cells" / "DOM_OR4" / "sizes.yaml")
    # DOM_OR4's items are read alone, and signoff checks it between taps, so the tap is the one other cell built
    copy_built(project, ["TAP"])
    code, output = blade(project, "build", "DOM_OR4", "--kkeeper", "0.1", "--views", "build/views")
    assert code == 0, output
    keeper = yaml.safe_load((project / "build" / "views" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    assert keeper["form"] == "special", keeper

    code, output = signoff(project, "extract", "signoff/blade.toml", "DOM_OR4")
    assert code == 0, output
    kkeeper = measure.kkeeper_extracted("DOM_OR4", project)
    assert 0.09 <= kkeeper <= 0.11, kkeeper
    _, output = signoff(project, "run", "signoff/blade.toml", "-j", "2", "--only", "drc,lvs")
    for check in ("drc", "lvs"):
        found = cell_items(report_items(project, "blade", check, output), "DOM_OR4")
        assert found and all(item["status"] == "pass" for item in found), (check, found)


# LIMITS OF THE ROW

# The sweep draws the cases just inside these limits, at a pull-down network of 1.785 um and MKP1 of 1.29 um.
TALLEST = r"a pull-down network 1790 nm wide leaves no room for the PMOS wiring \(the widest that fits is 1785 nm\)"


@pytest.mark.parametrize("case, devices, width, message", [
    ("dom_or4_tallest_network", ("PDN", "MFOOT"), 1.79, f"DOM_OR4: {TALLEST}"),
    ("dom_or4_special_wide", ("MKP1",), 1.295, "DOM_OR4: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
    ("dom_and2_corner_high", ("PDN", "MFOOT"), 1.79, f"DOM_AND2: {TALLEST}"),
    ("dom_and2_special_wide", ("MKP1",), 1.295, "DOM_AND2: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
])
def test_sizes_just_past_the_row_stop(project, case, devices, width, message):
    sizes = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    for device in devices:
        (sizes["keeper"] if device in sizes["keeper"] else sizes["devices"])[device]["w"] = width
    cell = sizes["cell"]
    path = project / "cells" / cell / "sizes.yaml"
    path.write_text(yaml.safe_dump(sizes))
    with pytest.raises(BladeError, match=message):
        build.draw(library.spec(cell), project, path, path, project / "build" / "views" / cell / f"{cell}.gds")


# KEEPER FORM

@pytest.mark.parametrize("cell, case, keeper, message", [
    ("DOM_OR4_STD", "dom_or4_std_short_keeper", {"MKP1": {"w": 0.15, "l": 0.13}, "MKP2": {"w": 0.15, "l": 0.145}},
     r"DOM_OR4_STD carries the standard keeper \(MKP\), and its keeper sizes hold MKP1, MKP2"),
    ("DOM_OR4", "dom_or4_corner_low", {"MKP": {"w": 0.15, "l": 0.245}},
     r"DOM_OR4 carries the split keeper \(MKP1, MKP2\), and its keeper sizes hold MKP\b"),
])
def test_keeper_of_the_other_form_stops(project, cell, case, keeper, message):
    sizes = yaml.safe_load((CASES / f"{case}.yaml").read_text()) | {"keeper": keeper}
    path = project / "cells" / "DOM_OR4" / "sizes.yaml"
    path.write_text(yaml.safe_dump(sizes))
    with pytest.raises(BladeError, match=message):
        build.draw(library.spec(cell), project, path, path, project / "build" / "views" / cell / f"{cell}.gds")
