import math
import re

import pytest

from blade import char, liberty, measure, spice
from conftest import ROOT

TYP = spice.CORNERS["typ"]
LIBERTY = ROOT / "build" / "lib" / "blade_typ_1p20V_25C.lib"
PEAK = 0.9                      # Y must reach this share of VDD before precharge pulls it down
SLEW = 0.0186                   # ns, 20% to 80%, the first index of both axes
LOAD_FF = 1.0                   # the load of every constraint run
SPAN_PS = 6                     # the sweep runs this far either side of the Liberty entry, 1 ps apart
DATA_MIDDLE = 0.05              # ns

# The characteriser brackets the boundary by bisection and keeps the working end, so its entry lies at most one
# resolution above the boundary, and the sweep's lies at most 1 ps above it.
RESOLUTION_PS = 1e3 * max(char.RESOLUTION_NS, char.RESOLUTION_SHARE * SLEW / 0.6)
TOLERANCE_PS = RESOLUTION_PS + 1


# SWEEP

def boundary(delays, peaks, vdd):
    """The least delay at which the peak of Y reaches PEAK of VDD. Every shorter delay must fail and every longer one
    work, and the sweep must hold both."""
    if not delays or len(delays) != len(peaks):
        raise ValueError(f"{len(delays)} delays and {len(peaks)} peaks")
    for delay, peak in zip(delays, peaks):
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (delay, peak)):
            raise ValueError(f"the run at {delay} ps has no peak ({peak!r})")
    ordered = sorted(zip(delays, peaks))
    works = [peak / vdd >= PEAK for _, peak in ordered]
    if all(works) or not any(works):
        raise ValueError(f"Y {'reaches' if all(works) else 'misses'} {PEAK:.0%} of VDD at every delay from "
                         f"{ordered[0][0]} to {ordered[-1][0]} ps, so the sweep holds no boundary")
    first = works.index(True)
    if not all(works[first:]):
        raise ValueError(f"Y reaches {PEAK:.0%} of VDD at {ordered[first][0]} ps and misses it at a longer delay")
    return ordered[first][0]


def sweep_deck(netlist, delays_ps, vdd):
    """One DOM_OR4 for each CLK delay, all on one data source. Each edge is a straight ramp from rail to rail, placed
    by its 50% point."""
    ports = re.search(r"(?mi)^\.subckt\s+DOM_OR4\s+(.*)$", netlist.read_text())[1].split()
    ramp = SLEW / 0.6

    def edge(middle, start, end):
        return f"{middle - ramp / 2:.6f}n {start * vdd:.6g} {middle + ramp / 2:.6f}n {end * vdd:.6g}"

    lines = ["* setup_falling of DOM_OR4, A rising against CLK falling, one instance for each separation",
             spice.header(TYP), f".include {netlist.resolve()}", "vdd vdd 0 {vdd}",
             f"va a 0 pwl(0 0 {edge(DATA_MIDDLE, 0, 1)})"]
    nodes = []
    for number, delay in enumerate(delays_ps):
        wiring = {"A": "a", "B": "0", "C": "0", "D": "0", "CLK": f"clk{number}", "Y": f"y{number}", "VDD": "vdd", "VSS": "0"}
        lines += [f"vclk{number} clk{number} 0 pwl(0 {vdd:.6g} {edge(DATA_MIDDLE + delay * 1e-3, 1, 0)})",
                  f"xdut{number} {' '.join(wiring[port] for port in ports)} DOM_OR4",
                  f"cload{number} y{number} 0 {LOAD_FF}f"]
        nodes += [f"v(xdut{number}.x)={vdd:.6g}", f"v(y{number})=0"]
    stop = DATA_MIDDLE + max(delays_ps) * 1e-3 + 0.05
    lines += [".nodeset " + " ".join(nodes), ".control", f"tran 1p {stop:.6g}n 0 1p"]
    before = DATA_MIDDLE - ramp / 2 - 0.001
    for number in range(len(delays_ps)):
        lines += [f"meas tran x_before{number} find v(xdut{number}.x) at={before:.6g}n",
                  f"meas tran y_before{number} find v(y{number}) at={before:.6g}n",
                  f"meas tran peak{number} max v(y{number}) from={before:.6g}n to={stop:.6g}n"]
    return "\n".join([*lines, ".endc", ".end", ""])


# LIBERTY AGAINST A PLAIN SWEEP
# The characteriser runs one cell at a time in an ngspice session, changes its sources with alter, and searches each
# point by bisection from a start that its neighbours predict. Here one batch transient of many instances, written
# from the criterion alone, is read at fixed delays, so neither the search nor the placing of its edges is shared.
# Only the extracted netlist, the models and the criterion are common to both.

def test_setup_falling_against_a_plain_sweep(tmp_path):
    assert char.FALLING_PEAK == PEAK and RESOLUTION_PS == pytest.approx(2.0)
    library = liberty.read(LIBERTY)
    table = liberty.table(library, "DOM_OR4", "A", "CLK", "rise_constraint", "setup_falling")
    assert table.index_1[0] == SLEW and table.index_2[0] == SLEW
    entry = table.at(0, 0) * 1e3

    vdd = TYP.vdd
    centre = round(entry)
    delays = list(range(centre - SPAN_PS, centre + SPAN_PS + 1))
    netlist = measure.extracted_netlist("DOM_OR4", ROOT)
    printed = spice.run(sweep_deck(netlist, delays, vdd), tmp_path / "sweep", "sweep")
    names = [f"{kind}{number}" for number in range(len(delays)) for kind in ("x_before", "y_before", "peak")]
    found = spice.values(printed, *names)
    for number in range(len(delays)):
        assert found[f"x_before{number}"] > 0.9 * vdd and found[f"y_before{number}"] < 0.1 * vdd, number
    swept = boundary(delays, [found[f"peak{number}"] for number in range(len(delays))], vdd)
    assert abs(swept - entry) <= TOLERANCE_PS, (swept, entry)

    # From make at commit 47318e7 the entry is 56.25 ps and the sweep's boundary 57 ps. Twice or half the entry
    # (112.5 or 28.1 ps) centres the sweep where Y reaches or misses 90% of VDD at every delay, which the sweep refuses.
    # The setup_rising entry, whose data and clock edges are both the other way, and the hold_rising entry (-50 and
    # 65 ps) miss the boundary by far more than the tolerance.
    others = [liberty.table(library, "DOM_OR4", "A", "CLK", "fall_constraint", kind).at(0, 0) * 1e3
              for kind in ("setup_rising", "hold_rising")]
    for wrong in (2 * entry, entry / 2, *others):
        assert abs(swept - wrong) > TOLERANCE_PS, wrong


# THE BOUNDARY OF A SWEEP

VDD = 1.2


@pytest.mark.parametrize("order", [1, -1], ids=["rising delays", "falling delays"])
def test_boundary_is_the_least_working_delay_in_either_order(order):
    delays = [54, 55, 56, 57, 58]
    peaks = [0.80 * VDD, 0.85 * VDD, 0.8999 * VDD, PEAK * VDD, 0.95 * VDD]
    assert boundary(delays[::order], peaks[::order], VDD) == 57


@pytest.mark.parametrize("peaks, message", [
    ([0.5, 0.6, 0.7], "misses 90% of VDD at every delay"),
    ([1.1, 1.15, 1.2], "reaches 90% of VDD at every delay"),
    ([0.5, 1.1, 1.0], "misses it at a longer delay"),
    ([0.5, math.nan, 1.2], "the run at 56 ps has no peak"),
    ([0.5, None, 1.2], "the run at 56 ps has no peak"),
    ([0.5, 1.2], "3 delays and 2 peaks"),
])
def test_boundary_refuses_a_sweep_without_one(peaks, message):
    with pytest.raises(ValueError, match=message):
        boundary([55, 56, 57], peaks, VDD)
