import copy
import dataclasses
import os
import re
import subprocess

import pytest

from blade import liberty
from conftest import ROOT

ROUTED = ROOT / "build" / "block" / "zero_detect16_routed.v"
LIBERTY = {"typ": ROOT / "build" / "lib" / "blade_typ_1p20V_25C.lib",
           "slow": ROOT / "build" / "lib" / "blade_slow_1p08V_125C.lib"}
CORNERS = ("typ", "slow")
HIGH = 1.0                      # CLK high phase of block/Makefile, ns
SLEW = 0.05                     # input and clock transition of block/sta.tcl, ns
EN_DELAY = 0.5                  # latest change of EN after CLK falls, of block/sta.tcl, ns
STA_LIMIT_SECONDS = 60
SECOND_LEVEL = ["second_or/A", "second_or/B", "second_or/C", "second_or/D", "enable_and/A"]
DOMINO_CELLS = {"DOM_OR4", "DOM_OR4_STD", "DOM_AND2"}
PORTS = {f"D[{bit}]" for bit in range(16)} | {"EN", "NZ", "Z"}

LINE = re.compile(r"sta: (?:"
                  r"clock CLK: period \S+ ns, high \S+ ns|(?P<corner>typ|slow): \S+"
                  r"|(?P<port_corner>\w+) port (?P<port>\S+): setup (?P<setup>\S+)(?: ns)?, hold (?P<hold>\S+)(?: ns)?"
                  r"|(?P<worst_corner>\w+) (?P<worst_check>setup|hold): worst slack (?P<worst>\S+) ns at (?P<worst_place>.+)"
                  r"|(?P<bad_corner>\w+) (?P<bad_check>setup|hold) violation: (?P<bad_place>.+), slack (?P<bad>\S+) ns"
                  r"|error: (?P<error>.+)|(?P<result>PASS|FAIL.*))")
MAKE_ERROR = re.compile(r"make(?:\[\d+\])?: \*\*\* \[.*\] Error (\d+)")


@dataclasses.dataclass
class Timing:
    code: int                   # of make
    output: str
    status: int = 0             # of the script, from make's message
    ports: dict = dataclasses.field(default_factory=dict)          # (corner, port): (setup, hold), None where untimed
    worst: dict = dataclasses.field(default_factory=dict)          # (corner, check): (slack, place)
    violations: dict = dataclasses.field(default_factory=dict)     # (corner, check, place): slack
    errors: list = dataclasses.field(default_factory=list)
    result: str = ""
    unread: list = dataclasses.field(default_factory=list)


def number(text):
    return None if text == "-" else float(text)


def read_output(code, output):
    timing = Timing(code, output)
    for line in output.splitlines():
        found = LINE.fullmatch(line)
        if MAKE_ERROR.fullmatch(line):
            timing.status = int(MAKE_ERROR.fullmatch(line)[1])
        elif not found:
            timing.unread.append(line)
        elif found["port"]:
            timing.ports[found["port_corner"], found["port"]] = (number(found["setup"]), number(found["hold"]))
        elif found["worst_check"]:
            timing.worst[found["worst_corner"], found["worst_check"]] = (float(found["worst"]), found["worst_place"])
        elif found["bad_check"]:
            timing.violations[found["bad_corner"], found["bad_check"], found["bad_place"]] = float(found["bad"])
        elif found["error"]:
            timing.errors.append(found["error"])
        elif found["result"]:
            timing.result = found["result"]
    return timing


def built(path, command):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run {command} first")
    return path


def run_sta(tmp_path, *settings, typ=None, slow=None, netlist=None, extra=None):
    """Run make's sta target of the block, on the built netlist and Liberty files unless told, and return what it
    printed, read."""
    arguments = [f"NETLIST={netlist or built(ROUTED, 'make and make block')}",
                 f"LIBERTY_TYP={typ or built(LIBERTY['typ'], 'make')}",
                 f"LIBERTY_SLOW={slow or built(LIBERTY['slow'], 'make')}"]
    if extra is not None:
        path = tmp_path / "extra.tcl"
        path.write_text(extra)
        arguments.append(f"STA_EXTRA={path}")
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT / "block"), "sta", *arguments, *settings],
                          env=env, capture_output=True, text=True, timeout=STA_LIMIT_SECONDS)
    return read_output(done.returncode, done.stdout + done.stderr)


# LIBERTY COPIES

@pytest.fixture(scope="module")
def libraries():
    """The Liberty files that make built, read once through liberty-parser. Cases edit deep copies."""
    return {corner: liberty.read(built(LIBERTY[corner], "make")) for corner in CORNERS}


def liberty_copies(tmp_path, libraries, edit, corners=CORNERS):
    """Edited copies of the built Liberty files of some corners, as keyword arguments of run_sta."""
    paths = {}
    for corner in corners:
        library = copy.deepcopy(libraries[corner])
        edit(library)
        paths[corner] = tmp_path / f"{corner}.lib"
        paths[corner].write_text(f"{library}\n")
    return paths


def timing_type(group):
    return liberty.text(group.get("timing_type", "combinational"))


def without_arcs(kind):
    def edit(library):
        dropped = 0
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                kept = [group for group in pin.groups if group.group_name != "timing" or timing_type(group) != kind]
                dropped += len(pin.groups) - len(kept)
                pin.groups = kept
        assert dropped, f"no {kind} arc to drop"
    return edit


def without_cell(name):
    def edit(library):
        library.groups.remove(liberty.find_cell(library, name))
    return edit


def precharge_arc_last(library):
    """Each domino cell with its evaluate (rising_edge) arc on Y moved ahead of its precharge (falling_edge) arc."""
    swapped = set()
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            positions = [position for position, group in enumerate(pin.groups)
                         if group.group_name == "timing" and timing_type(group) in ("falling_edge", "rising_edge")]
            if not positions:
                continue
            first, second = positions
            assert timing_type(pin.groups[first]) == "falling_edge", liberty.name(cell)
            pin.groups[first], pin.groups[second] = pin.groups[second], pin.groups[first]
            swapped.add(liberty.name(cell))
    assert swapped == DOMINO_CELLS


# HAND CALCULATION

def interpolated(table, constrained, related):
    """A constraint between the four nearest points of its table, by hand."""
    def bracket(index, value):
        low = max([position for position in range(len(index) - 1) if index[position] <= value] or [0])
        return low, (value - index[low]) / (index[low + 1] - index[low])

    row, row_part = bracket(table.index_1, constrained)
    column, column_part = bracket(table.index_2, related)
    top = table.at(row, column) + (table.at(row, column + 1) - table.at(row, column)) * column_part
    bottom = table.at(row + 1, column) + (table.at(row + 1, column + 1) - table.at(row + 1, column)) * column_part
    return top + (bottom - top) * row_part


def limit(library, cell, pin, kind, table_kind):
    """The constraint of a data pin against CLK at the block's input and clock transitions."""
    return interpolated(liberty.table(library, cell, pin, "CLK", table_kind, kind), SLEW, SLEW)


# STATED CLOCK

def test_block_meets_the_stated_clock_with_every_port_timed(tmp_path):
    timing = run_sta(tmp_path)
    assert timing.code == 0, timing.output
    assert timing.unread == []
    assert timing.result == "PASS"
    assert timing.errors == [] and timing.violations == {}
    for corner in CORNERS:
        assert {port for found, port in timing.ports if found == corner} == PORTS
        for port in PORTS:
            setup, hold = timing.ports[corner, port]
            assert setup is not None and setup >= 0, (corner, port)
            assert hold is not None and hold >= 0, (corner, port)
        for check in ("setup", "hold"):
            assert timing.worst[corner, check][0] >= 0


# SHORT LOW PHASE

def test_short_low_phase_fails_the_fall_constraint_of_the_second_level(tmp_path):
    # the precharge fall of the first level reaches the second level's data pins after CLK has risen again
    timing = run_sta(tmp_path, f"CLOCK_PERIOD={HIGH + 0.05}")
    assert timing.status == 1 and timing.errors == []
    for corner in CORNERS:
        for pin in SECOND_LEVEL:
            assert timing.violations.get((corner, "setup", f"{pin} fall before CLK rise"), 0) < 0, (corner, pin)


def test_short_low_phase_without_the_precharge_arc_shows_no_violation(tmp_path, libraries):
    # The failure that the case above exists to catch: without a precharge arc, no fall reaches the second
    # level. The script then stops on the fall checks that have no path.
    copies = liberty_copies(tmp_path, libraries, without_arcs("falling_edge"))
    timing = run_sta(tmp_path, f"CLOCK_PERIOD={HIGH + 0.05}", **copies)
    assert not [error for error in timing.errors if error.startswith("read:")]
    for corner in CORNERS:
        for pin in SECOND_LEVEL:
            assert (corner, "setup", f"{pin} fall before CLK rise") not in timing.violations
            assert f"{corner}: no setup check at {pin} on a fall" in timing.errors
    assert timing.status == 2
    assert timing.result.startswith("FAIL, the block could not be timed in full")


# LATE DATA RISE

def late_inputs(rise, fall_minimum):
    """D[0] rising late in evaluation, and D[1] falling early, each added to the block's own input delays."""
    return (f"set_input_delay -clock CLK -rise -max {rise:.4f} -add_delay [get_ports {{D[0]}}]\n"
            f"set_input_delay -clock CLK -clock_fall -fall -min {fall_minimum:.4f} -add_delay [get_ports {{D[1]}}]\n")


@pytest.mark.parametrize("past", [-0.003, 0.003])
def test_setup_falling_and_hold_rising_just_inside_and_past_their_limits(tmp_path, libraries, past):
    # By hand: D[0] must rise by CLK's fall less the setup_falling constraint, and D[1], launched at CLK's
    # fall, must not fall before CLK's rise plus the hold_rising constraint. The arrivals are set from the typ
    # tables, and the slow slacks follow from the same arrivals.
    setup = {corner: limit(libraries[corner], "DOM_OR4", "A", "setup_falling", "rise_constraint") for corner in CORNERS}
    hold = {corner: limit(libraries[corner], "DOM_OR4", "B", "hold_rising", "fall_constraint") for corner in CORNERS}
    enable = {corner: limit(libraries[corner], "DOM_AND2", "B", "setup_rising", "fall_constraint") for corner in CORNERS}

    # a low phase longer than the high phase, so that the closing edge of each check is its own
    period = 2 * HIGH + 0.5
    timing = run_sta(tmp_path, f"CLOCK_PERIOD={period}",
                     extra=late_inputs(HIGH - setup["typ"] + past, hold["typ"] - HIGH - past))
    assert timing.unread == [] and timing.errors == []
    rise = timing.violations.get(("typ", "setup", "first_or0/A rise before CLK fall"))
    fall = timing.violations.get(("typ", "hold", "first_or0/B fall after CLK rise"))
    if past > 0:
        assert rise == pytest.approx(-past, abs=0.0011)
        assert fall == pytest.approx(-past, abs=0.0011)
    else:
        assert rise is None and fall is None
    for corner in CORNERS:
        assert timing.ports[corner, "D[0]"][0] == pytest.approx(setup["typ"] - setup[corner] - past, abs=0.0011)
        assert timing.ports[corner, "D[1]"][1] == pytest.approx(hold["typ"] - hold[corner] - past, abs=0.0011)

        # EN falls in the low phase and must be low before CLK rises again
        assert timing.ports[corner, "EN"][0] == pytest.approx(period - HIGH - EN_DELAY - enable[corner], abs=0.0011)


def test_rise_just_before_clock_fall_fails_setup_falling(tmp_path):
    timing = run_sta(tmp_path, extra=late_inputs(HIGH - 0.005, 0.0))
    assert timing.status == 1
    for corner in CORNERS:
        assert timing.violations[corner, "setup", "first_or0/A rise before CLK fall"] < 0


def test_without_setup_falling_arcs_a_late_rise_has_no_check(tmp_path, libraries):
    # Without the arc, the late rise is never checked at the first level, which would let the block report
    # zero for a non-zero word at any period. The script stops on the rise that has no check.
    copies = liberty_copies(tmp_path, libraries, without_arcs("setup_falling"))
    timing = run_sta(tmp_path, extra=late_inputs(HIGH - 0.005, 0.0), **copies)
    assert timing.status == 2
    for corner in CORNERS:
        assert (corner, "setup", "first_or0/A rise before CLK fall") not in timing.violations
        assert f"{corner}: no setup check at first_or0/A on a rise" in timing.errors


# WORST SLACK

@pytest.mark.parametrize("late, early, setup_place, hold_place", [
    (("D[1]", "D[14]"), ("D[2]", "D[13]"), "first_or0/B fall before CLK rise", "first_or0/C fall after CLK rise"),
    (("D[14]", "D[1]"), ("D[13]", "D[2]"), "first_or3/C fall before CLK rise", "first_or3/B fall after CLK rise"),
])
def test_worst_slack_is_the_least_in_either_order(tmp_path, late, early, setup_place, hold_place):
    extra = "".join(f"set_input_delay -clock CLK -clock_fall -fall -max {delay} -add_delay [get_ports {{{port}}}]\n"
                    for port, delay in zip(late, (1.2, 1.1)))
    extra += "".join(f"set_input_delay -clock CLK -clock_fall -fall -min {delay} -add_delay [get_ports {{{port}}}]\n"
                     for port, delay in zip(early, (-1.2, -1.1)))
    timing = run_sta(tmp_path, extra=extra)
    assert timing.status == 1
    for corner in CORNERS:
        assert timing.worst[corner, "setup"][1] == setup_place
        assert timing.worst[corner, "hold"][1] == hold_place
        assert timing.worst[corner, "setup"][0] == min(timing.violations[key] for key in timing.violations
                                                       if key[:2] == (corner, "setup"))
        assert timing.ports[corner, late[0]][0] == timing.worst[corner, "setup"][0]


# LIBRARY FORM

@pytest.mark.parametrize("precharge_last", [False, True])
def test_precharge_arc_written_last_stops_the_timing(tmp_path, libraries, precharge_last):
    # A rise of D[0] late in evaluation reaches the second level too late. With the precharge arc written last,
    # OpenSTA checks it at the first level only and shows no violation after it, so the script stops.
    copies = liberty_copies(tmp_path, libraries, precharge_arc_last) if precharge_last else {}
    timing = run_sta(tmp_path, extra=late_inputs(HIGH - 0.05, 0.0), **copies)
    late = ("typ", "setup", "second_or/A rise before CLK fall")
    message = "second_or/A -> second_or/Y is a latch arc enabled on CLK v, not on the rise of CLK"
    if precharge_last:
        assert timing.status == 2
        assert not [error for error in timing.errors if error.startswith("read:")]
        assert message in timing.errors
        assert late not in timing.violations
    else:
        assert timing.status == 1
        assert timing.errors == []
        assert timing.violations[late] < 0


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_without_a_cell_of_the_block_stops_the_timing(tmp_path, libraries, corner):
    timing = run_sta(tmp_path, **liberty_copies(tmp_path, libraries, without_cell("INV_X1"), [corner]))
    assert timing.status == 2
    assert any("INV_X1" in error and "not found" in error for error in timing.errors), timing.output
    assert timing.result == "FAIL, the block could not be timed"


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("name", ["typ", "slow", "netlist"])
def test_missing_input_stops_the_timing(tmp_path, name):
    missing = tmp_path / "none"
    timing = run_sta(tmp_path, **{name: missing})
    assert timing.status == 2
    assert timing.errors == [f"missing input {missing}"]
    assert timing.result == "FAIL, the block could not be timed"


def test_garbled_liberty_stops_the_timing(tmp_path):
    text = built(LIBERTY["typ"], "make").read_text()
    garbled = tmp_path / "typ.lib"
    garbled.write_text(text[:len(text) // 2])
    timing = run_sta(tmp_path, typ=garbled)
    assert timing.status == 2
    assert any(error.startswith("read: Error") and str(garbled) in error for error in timing.errors)


def test_garbled_netlist_stops_the_timing(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text("module zero_detect16 (CLK\n")
    timing = run_sta(tmp_path, netlist=netlist)
    assert timing.status == 2
    assert any(error.startswith("read: Error") for error in timing.errors)


def test_constraint_on_a_missing_port_stops_the_timing(tmp_path):
    timing = run_sta(tmp_path, extra="set_input_delay -clock CLK 0.1 [get_ports DATA]\n")
    assert timing.status == 2
    assert any(error.startswith("constraints: Warning") and "DATA" in error for error in timing.errors)


def test_output_without_a_constraint_stops_the_timing(tmp_path):
    text = built(ROUTED, "make and make block").read_text()
    assert text.count(" output Z;\n") == 1 and text.count("endmodule") == 1
    netlist = tmp_path / "spare.v"
    netlist.write_text(text.replace(" output Z;\n", " output Z;\n output SPARE;\n").replace("    Z,\n", "    Z,\n    SPARE,\n")
                       .replace("endmodule", " assign SPARE = word_set;\nendmodule"))
    timing = run_sta(tmp_path, netlist=netlist)
    assert timing.status == 2
    assert any(error.startswith("check_timing:") and error.endswith("SPARE") for error in timing.errors)
    for corner in CORNERS:
        assert f"{corner}: no setup path to SPARE on a rise" in timing.errors
        assert timing.ports[corner, "SPARE"] == (None, None)


@pytest.mark.parametrize("setting", ["CLOCK_HIGH=2.0", "CLOCK_HIGH=0", "CLOCK_PERIOD=fast"])
def test_clock_outside_its_range_stops_the_timing(tmp_path, setting):
    timing = run_sta(tmp_path, setting)
    assert timing.status == 2
    assert timing.errors[0].startswith("the clock needs 0 < STA_HIGH < STA_PERIOD")
