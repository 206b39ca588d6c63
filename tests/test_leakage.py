import math

import pytest

from blade import char, leak, liberty, library, spice
from blade.errors import BladeError
from conftest import ROOT, blade

LIBRARY = ROOT / "build" / "lib"
LOGIC = ("INV_X1", "DOM_AND2", "DOM_OR4", "DOM_OR4_STD")
BOUND = 0.10                    # a Liberty state against blade leak's figure


@pytest.fixture(scope="module")
def measured():
    """blade leak's figures of every logic cell at every Liberty corner, from all sources."""
    corners = [corner for names in char.SUPPLIES.values() for corner in map(spice.CORNERS.get, names)]
    rows = leak.measure(list(LOGIC), corners, list(leak.STATES), ROOT)
    return {(row["corner"], row["cell"]): {state["when"]: state for state in row["states"]} for row in rows}


# THE LIBERTY AGAINST BLADE LEAK

@pytest.mark.parametrize("corner", [name for names in char.SUPPLIES.values() for name in names])
def test_every_liberty_state_within_ten_percent_of_blade_leak(measured, corner):
    path = LIBRARY / f"{char.library_name(spice.CORNERS[corner])}.lib"
    assert path.is_file(), f"{path} is missing: run make first"
    written = liberty.read(path)
    misses = []
    for cell in LOGIC:
        stated = liberty.leakage(written, cell)
        figures = {when: state["all_pw"] for when, state in measured[corner, cell].items()}
        assert set(stated) == set(figures), (cell, corner, sorted(set(stated) ^ set(figures)))
        for when, value in stated.items():
            if abs(value - figures[when]) > BOUND * figures[when]:
                misses.append(f"{cell} state {when} at {corner}: the Liberty gives {value:.4g} pW, blade leak "
                              f"{figures[when]:.4g} pW")
        worst = max(stated.values())
        found = liberty.number(liberty.find_cell(written, cell)["cell_leakage_power"], f"{cell} cell_leakage_power")
        if found != worst:
            misses.append(f"{cell} at {corner}: cell_leakage_power is {found:.6g} pW, and the worst state {worst:.6g} pW")
    assert not misses, "\n".join(misses)


# THE WORST STATE

def states(*values):
    return [{"when": f"S{number}", "all_pw": value} for number, value in enumerate(values)]


@pytest.mark.parametrize("values, chosen", [((10.0, 12.5), "S1"), ((12.5, 10.0), "S0"), ((12.5, 12.5), "S0"),
                                            ((3.0, 12.5, 12.5, 1.0), "S1")])
def test_worst_state_in_either_order_and_first_of_equals(values, chosen):
    assert leak.worst(states(*values))["when"] == chosen


@pytest.mark.parametrize("values", [(), (10.0, math.nan), (10.0, None), (10.0, "12"), (10.0, -1.0)])
def test_worst_state_refuses_a_missing_or_garbled_figure(values):
    with pytest.raises(BladeError):
        leak.worst(states(*values))


# ONE STATE BY HAND
# DOM_OR4 in eval-idle has X high, Y low, CLK high and every data input low. The foot holds F at VSS, so each of the
# four pull-down devices and MKN has VDD across it with its gate low, and so has MINVP (two fingers) with its gate at
# VDD. Every other device is on or has no voltage across it.

OFF_DEVICES = """* one device of each kind, off with VDD across it
vpdn pdn 0 {vdd}
xpdn pdn 0 0 0 sg13_lv_nmos w=1u l=0.13u
vkn kn 0 {vdd}
xkn kn 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
vinvp top 0 {vdd}
xinvp 0 top top top sg13_lv_pmos w=0.675u l=0.13u
.control
op
let pdn = -i(vpdn)
let keeper_n = -i(vkn)
let inverter_p = -i(vinvp)
print pdn keeper_n inverter_p
quit
.endc
"""


def test_eval_idle_of_dom_or4_against_its_off_devices(tmp_path, measured):
    corner = spice.CORNERS["typ"]
    deck = "\n".join([OFF_DEVICES.splitlines()[0], spice.header(corner), *OFF_DEVICES.splitlines()[1:], ".end", ""])
    text = spice.run(deck.replace("{vdd}", str(corner.vdd)), tmp_path / "off", "off")
    currents = spice.values(text, "pdn", "keeper_n", "inverter_p")
    hand = corner.vdd * (4 * currents["pdn"] + currents["keeper_n"] + 2 * currents["inverter_p"]) * 1e12
    state = measured["typ", "DOM_OR4"]["!A&!B&!C&!D&CLK&!Y"]
    # VDD's share: the figure of all sources adds CLK's gate current, and the layout adds each device's junctions
    assert state["vdd_pw"] == pytest.approx(hand, rel=0.1), (state["vdd_pw"], hand, currents)
    for wrong in (2 * hand, hand / 2):
        assert state["vdd_pw"] != pytest.approx(wrong, rel=0.1)


# ARGUMENTS

def tmp_project(tmp_path):
    root = tmp_path / "project"
    (root / "layout").mkdir(parents=True)
    (root / "layout" / "build.rb").write_text("")
    (root / "cells").mkdir()
    return root


@pytest.mark.parametrize("args, message", [
    (["--state", "standby"], "no state is called standby; the states are precharge, eval-idle, evaluated, discharged and all"),
    (["--corner", "fastest"], "no corner is called fastest"),
    (["TAP"], "TAP has no transistors"),
    (["DOM_OR9"], "unknown cell 'DOM_OR9'"),
    (["DOM_OR4"], "DOM_OR4 is not built"),
])
def test_command_refuses_its_arguments(tmp_path, args, message):
    code, output = blade(tmp_project(tmp_path), "leak", *args)
    assert code == 1 and message in output, output


def test_missing_extracted_netlist_stops(tmp_path):
    root = tmp_project(tmp_path)
    views = root / library.VIEWS / "DOM_OR4"
    views.mkdir(parents=True)
    (views / "DOM_OR4.lef").write_text((ROOT / "cells" / "DOM_OR4" / "DOM_OR4.lef").read_text())
    code, output = blade(root, "leak", "DOM_OR4")
    assert code == 1 and "build/extracted/DOM_OR4.spice is missing" in output
