import re

import pytest
import yaml

from conftest import ROOT, draw_in_one_run

CASES = ROOT / "tests" / "cases"

# LIMITS OF THE ROW

# The sweep draws the cases just inside these limits, at a pull-down network of 1.785 um and MKP1 of 1.29 um.
TALLEST = r"a pull-down network 1790 nm wide leaves no room for the PMOS wiring \(the widest that fits is 1785 nm\)"

ROW_STOPS = [
    ("dom_or4_tallest_network", ("PDN", "MFOOT"), 1.79, f"DOM_OR4: {TALLEST}"),
    ("dom_or4_special_wide", ("MKP1",), 1.295, "DOM_OR4: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
    ("dom_and2_corner_high", ("PDN", "MFOOT"), 1.79, f"DOM_AND2: {TALLEST}"),
    ("dom_and2_special_wide", ("MKP1",), 1.295, "DOM_AND2: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
]

# KEEPER FORM

KEEPER_FORMS = [
    ("DOM_OR4_STD", "dom_or4_std_short_keeper", {"MKP1": {"w": 0.15, "l": 0.13}, "MKP2": {"w": 0.15, "l": 0.145}},
     r"DOM_OR4_STD carries the standard keeper \(MKP\), and its keeper sizes hold MKP1, MKP2"),
    ("DOM_OR4", "dom_or4_corner_low", {"MKP": {"w": 0.15, "l": 0.245}},
     r"DOM_OR4 carries the split keeper \(MKP1, MKP2\), and its keeper sizes hold MKP\b"),
]


def past_the_row(case, devices, width):
    sizes = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    for device in devices:
        (sizes["keeper"] if device in sizes["keeper"] else sizes["devices"])[device]["w"] = width
    return sizes["cell"], sizes


def other_form(cell, case, keeper):
    return cell, yaml.safe_load((CASES / f"{case}.yaml").read_text()) | {"keeper": keeper}


@pytest.fixture(scope="module")
def stops(tmp_path_factory):
    """The error of every case below, each drawn with its cell's own macro in one KLayout run."""
    folder = tmp_path_factory.mktemp("stops")
    cases = {("row", case): past_the_row(case, devices, width) for case, devices, width, _ in ROW_STOPS}
    cases |= {("form", cell): other_form(cell, case, keeper) for cell, case, keeper, _ in KEEPER_FORMS}
    jobs = {}
    for index, (key, (cell, sizes)) in enumerate(cases.items()):
        path = folder / f"case{index}" / "sizes.yaml"
        path.parent.mkdir()
        path.write_text(yaml.safe_dump(sizes))
        jobs[key] = (cell, path, path, path.parent / f"{cell}.partial.gds")
    return draw_in_one_run(ROOT, jobs, folder)


@pytest.mark.parametrize("case, devices, width, message", ROW_STOPS)
def test_sizes_just_past_the_row_stop(stops, case, devices, width, message):
    error = stops["row", case]
    assert error and re.search(message, error), error


@pytest.mark.parametrize("cell, case, keeper, message", KEEPER_FORMS)
def test_keeper_of_the_other_form_stops(stops, cell, case, keeper, message):
    error = stops["form", cell]
    assert error and re.search(message, error), error
