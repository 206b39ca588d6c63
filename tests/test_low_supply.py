import re

import pytest

from blade import liberty, measure, spice
from conftest import ROOT

TYP_LOW = spice.CORNERS["typ_low"]
LIBERTY = ROOT / "build" / "lib" / "blade_typ_0p90V_25C.lib"
TOLERANCE = 0.05
LEVEL_BAND = 0.1                # share of VDD that X and Y may settle from their level

# STATES OF DOM_OR4
# when, the levels of CLK and A to D, and the levels that X and Y start from
STATES = {
    "precharge": ("!A&!B&!C&!D&!CLK", {"CLK": 0, "A": 0, "B": 0, "C": 0, "D": 0}, {"x": 1, "y": 0}),
    "eval_idle": ("!A&!B&!C&!D&CLK&!Y", {"CLK": 1, "A": 0, "B": 0, "C": 0, "D": 0}, {"x": 1, "y": 0}),
    "evaluated": ("A&B&C&D&CLK", {"CLK": 1, "A": 1, "B": 1, "C": 1, "D": 1}, {"x": 0, "y": 1}),
}


def deck(netlist):
    """One DOM_OR4 for each state, each on its own supply and input sources, in one operating point. The power of
    the supply and that of the inputs are printed apart."""
    ports = re.search(r"(?mi)^\.subckt\s+DOM_OR4\s+(.*)$", netlist.read_text())[1].split()
    vdd = TYP_LOW.vdd
    lines = ["* DOM_OR4 leakage states at typ_low, beside the Liberty", spice.header(TYP_LOW), f".include {netlist.resolve()}"]
    prints = []
    for state, (_, levels, start) in STATES.items():
        nets = {port: f"{state}_{port.lower()}" for port in ports} | {"VSS": "0"}
        lines.append(f"v{state}_sup {nets['VDD']} 0 {vdd}")
        lines += [f"v{state}_{pin.lower()} {nets[pin]} 0 {levels[pin] * vdd:.6g}" for pin in levels]
        lines.append(f"x{state} {' '.join(nets[port] for port in ports)} DOM_OR4")
        lines.append(f".nodeset v(x{state}.x)={start['x'] * vdd:.6g} v({nets['Y']})={start['y'] * vdd:.6g}")
        inputs = " ".join(f"- v({nets[pin]}) * i(v{state}_{pin.lower()})" for pin in levels)
        prints += [f"let {state}_supply_pw = -1e12 * v({nets['VDD']}) * i(v{state}_sup)",
                   f"let {state}_inputs_pw = 1e12 * (0 {inputs})",
                   f"let {state}_x = v(x{state}.x)", f"let {state}_y = v({nets['Y']})",
                   f"print {state}_supply_pw {state}_inputs_pw {state}_x {state}_y"]
    return "\n".join([*lines, ".control", "op", *prints, ".endc", ".end", ""])


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    netlist = measure.extracted_netlist("DOM_OR4", ROOT)
    text = spice.run(deck(netlist), tmp_path_factory.mktemp("low_supply"), "leakage")
    names = [f"{state}_{figure}" for state in STATES for figure in ("supply_pw", "inputs_pw", "x", "y")]
    return spice.values(text, *names)


# LIBERTY AGAINST AN OPERATING POINT
# The Liberty's leakage_power is the static power of every source, VDD and the inputs held at VDD. The deck sums the
# same sources on its own instances, so the two agree within the tolerance, and a value halved, doubled, written for
# VDD alone or taken from the other CLK level falls outside it.

def test_leakage_states_at_typ_low_against_an_operating_point(operating_point):
    states = liberty.leakage(liberty.read(LIBERTY), "DOM_OR4")
    vdd = TYP_LOW.vdd
    for state, (when, _, start) in STATES.items():
        for node in ("x", "y"):
            settled = operating_point[f"{state}_{node}"]
            assert abs(settled - start[node] * vdd) < LEVEL_BAND * vdd, (state, node, settled)
        supply, inputs = operating_point[f"{state}_supply_pw"], operating_point[f"{state}_inputs_pw"]
        expected = states[when]
        assert supply + inputs == pytest.approx(expected, rel=TOLERANCE), (when, supply, inputs, expected)
        for wrong in (2 * expected, expected / 2):
            assert supply + inputs != pytest.approx(wrong, rel=TOLERANCE), (when, wrong)

    # the four inputs at VDD draw about two fifths of the evaluated state's power, so VDD alone misses the Liberty
    assert operating_point["evaluated_supply_pw"] != pytest.approx(states["A&B&C&D&CLK"], rel=TOLERANCE)
    # eval-idle leaks about twice the precharge state, so neither stands in for the other
    assert operating_point["precharge_supply_pw"] != pytest.approx(states["!A&!B&!C&!D&CLK&!Y"], rel=TOLERANCE)
    assert operating_point["eval_idle_supply_pw"] != pytest.approx(states["!A&!B&!C&!D&!CLK"], rel=TOLERANCE)
