import importlib.util
import math
import re

import pytest

from blade import liberty, spice
from blade.errors import BladeError
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "block_leak"
NETLIST = CASES / "two_cells.v"
DEF = CASES / "two_cells.def"
SMALL = CASES / "small.lib"
ROUTED = ROOT / "build" / "block" / "zero_detect16_routed.v"
ROUTED_DEF = ROOT / "build" / "block" / "zero_detect16.def"


def load():
    spec = importlib.util.spec_from_file_location("block_leak", ROOT / "block" / "leak.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


leak = load()


def two_cells():
    block = leak.read_netlist(NETLIST)
    return block, leak.passive_cells(block, leak.read_def_cells(DEF))


def small_sum(word, path=SMALL):
    block, passive = two_cells()
    return leak.liberty_sum(block, passive, leak.parse_word(word, block), liberty.read(path), path)


def edited(tmp_path, old, new, source=SMALL):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {source.name} exactly once"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# LIBERTY SUM

@pytest.mark.parametrize("word, states, total", [
    ("D=0x1,EN=0", {"gate": "A&!B&!CLK", "inverter": "!A"}, 20e-12),
    ("D=0x2,EN=1", {"gate": "!A&B&!CLK", "inverter": "!A"}, 16e-12),
])
def test_sum_by_hand(word, states, total):
    rows, found = small_sum(word)
    assert {row[0]: row[2] for row in rows if row[2] != "none"} == states
    assert math.isclose(found, total, rel_tol=1e-9)

    # TAP and FILL count zero, one row a cell
    assert [(row[0], row[1], row[3]) for row in rows if row[2] == "none"] == [("1 placed", "FILL2", 0.0),
                                                                            ("2 placed", "TAP", 0.0)]


def test_missing_state(tmp_path):
    path = edited(tmp_path, 'value : 0.017;\n      when : "A&!B&!CLK";', 'value : 0.017;\n      when : "A&B&CLK&Y";')
    with pytest.raises(BladeError, match=r"gate \(DOM_AND2\) has no Liberty state for its levels A=1 B=0 CLK=0 Y=0"):
        small_sum("D=0x1,EN=0", path)


def test_garbled_value(tmp_path):
    path = edited(tmp_path, "value : 0.017;", "value : 0.0x17;")
    with pytest.raises(BladeError, match="not a number"):
        small_sum("D=0x1,EN=0", path)


def test_garbled_when(tmp_path):
    path = edited(tmp_path, 'when : "A&!B&!CLK";', 'when : "A&(!B|!CLK)";')
    with pytest.raises(BladeError, match="does not read as a conjunction"):
        small_sum("D=0x1,EN=0", path)


def test_missing_unit(tmp_path):
    path = edited(tmp_path, '  leakage_power_unit : "1nW";\n', "")
    with pytest.raises(BladeError, match="leakage_power_unit 0 times"):
        small_sum("D=0x1,EN=0", path)


def test_missing_cell(tmp_path):
    path = edited(tmp_path, "cell (INV_X1)", "cell (INV_X9)")
    with pytest.raises(BladeError, match="has no cell INV_X1"):
        small_sum("D=0x1,EN=0", path)


def test_missing_liberty(tmp_path):
    with pytest.raises(BladeError, match="is missing"):
        small_sum("D=0x1,EN=0", tmp_path / "none.lib")


# NETLIST, DEF AND WORDS

def test_missing_netlist(tmp_path):
    with pytest.raises(BladeError, match="routed netlist .* is missing"):
        leak.read_netlist(tmp_path / "none.v")


def test_missing_def(tmp_path):
    with pytest.raises(BladeError, match="routed DEF .* is missing"):
        leak.read_def_cells(tmp_path / "none.def")


@pytest.mark.parametrize("old, new, message", [
    (" wire gated;", " assign Z = gated;", "unreadable statement 'assign"),
    (".Y(Z));", ".Y(Z))", "has no ';'"),
    (".Y(Z));", ".Y(Y));", "net Y on inverter/Y is not declared"),
    (".A(D[0]),", ".A(D[2]),", "does not fit the declaration of D"),
    (".A(D[0]),", ".A(D[0]) junk,", "do not read as .PIN"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    with pytest.raises(BladeError, match=message.replace("(", r"\(").replace("[", r"\[")):
        leak.read_netlist(edited(tmp_path, old, new, NETLIST))


def test_def_against_netlist(tmp_path):
    block = leak.read_netlist(NETLIST)
    with pytest.raises(BladeError, match="declares 5 components and lists 4"):
        leak.read_def_cells(edited(tmp_path, "    - inverter INV_X1 + PLACED ( 4800 5040 ) N ;\n", "", DEF))
    path = edited(tmp_path, "- inverter INV_X1", "- inverter FILL1", DEF)
    with pytest.raises(BladeError, match="are not the routed netlist's instances"):
        leak.passive_cells(block, leak.read_def_cells(path))


def test_clock_not_low(tmp_path):
    block = leak.read_netlist(edited(tmp_path, ".CLK(CLK)", ".CLK(1'b1)", NETLIST))
    with pytest.raises(BladeError, match="not precharged in standby"):
        leak.net_levels(block, leak.parse_word("D=0x1,EN=0", block))


@pytest.mark.parametrize("word, message", [
    ("D=0x1", "gives no level for EN"),
    ("D=0x4,EN=0", "does not fit the 2 bits of D"),
    ("D=0x1,EN=0,CLK=1", "CLK is held low"),
    ("D=0x1,EN=2", "does not fit the 1 bits of EN"),
    ("D=0x1,EN=0,Z=1", "Z is not an input port"),
    ("D=0xg,EN=0", "0xg is not a number"),
    ("D=1,D=1,EN=0", "gives D twice"),
])
def test_bad_word(word, message):
    with pytest.raises(BladeError, match=message):
        leak.parse_word(word, leak.read_netlist(NETLIST))


# AGREEMENT AND SETTLING

@pytest.mark.parametrize("from_liberty, simulated, expected", [
    (1.099, 1.0, True), (0.901, 1.0, True),
    (1.101, 1.0, False), (0.899, 1.0, False),
])
def test_agreement_limit(from_liberty, simulated, expected):
    assert leak.agrees(from_liberty, simulated) is expected


@pytest.mark.parametrize("from_liberty, simulated", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, math.nan), (None, 1.0)])
def test_agreement_needs_figures(from_liberty, simulated):
    with pytest.raises(BladeError, match="not a positive figure"):
        leak.agrees(from_liberty, simulated)


def test_one_instance_off_fails(capsys):
    rows = [("first", "DOM_OR4", "!A&!CLK", 50e-12), ("second", "DOM_OR4", "!A&!CLK", 950e-12),
            ("2 placed", "TAP", "none", 0.0)]
    powers = {("w", "first"): 100e-12, ("w", "second"): 900e-12}
    failed = leak.report("typ", "w", rows, 1000e-12, powers)
    assert len(failed) == 1 and failed[0].startswith("typ w first:")
    assert "total: Liberty 1000.0 pW, simulated 1000.0 pW" in capsys.readouterr().out


def test_settled_wrong():
    block, _ = two_cells()
    gate = block.instances[0]
    corner = spice.CORNERS["typ"]
    reads = [("w", gate, "power_w0i0", None, None), ("w", gate, "level_w0i0_x", "X", 1)]
    assert leak.settled(reads, {"power_w0i0": 1e-10, "level_w0i0_x": 1.15}, corner) == {("w", "gate"): 1e-10}
    with pytest.raises(BladeError, match=r"gate \(DOM_AND2\) with A=D\[0\] .* settled with X at 0.500 V, not 1.200 V"):
        leak.settled(reads, {"power_w0i0": 1e-10, "level_w0i0_x": 0.5}, corner)
    with pytest.raises(BladeError, match="printed no level_w0i0_x for gate"):
        leak.settled(reads, {"power_w0i0": 1e-10}, corner)


def test_missing_extracted_cell(tmp_path):
    block, _ = two_cells()
    with pytest.raises(BladeError, match="build/extracted/DOM_AND2.spice is missing"):
        leak.simulate(block, [("D=0x1,EN=0", leak.parse_word("D=0x1,EN=0", block))], spice.CORNERS["typ"], tmp_path,
                      tmp_path / "run")


# THE ROUTED BLOCK

WORD = "D=0x8421,EN=1"
TYP_LIBERTY = ROOT / "build" / "lib" / "blade_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def routed_powers(tmp_path_factory):
    """One operating point of the routed block at typ, shared by the cases below."""
    if not ROUTED.is_file() or not ROUTED_DEF.is_file():
        pytest.fail("the routed block is missing; run make and make block first")
    block = leak.read_netlist(ROUTED)
    words = [(WORD, leak.parse_word(WORD, block))]
    return leak.simulate(block, words, spice.CORNERS["typ"], ROOT, tmp_path_factory.mktemp("block_leak"))


def routed_main(monkeypatch, powers, *extra):
    monkeypatch.setenv("BLADE_ROOT", str(ROOT))
    monkeypatch.setattr(leak, "simulate", lambda *arguments: powers)
    return leak.main(["--netlist", str(ROUTED), "--def", str(ROUTED_DEF), "--corner", "typ", "--word", WORD, *extra])


def test_routed_block_at_typ(routed_powers, monkeypatch, capsys):
    code = routed_main(monkeypatch, routed_powers)
    output = capsys.readouterr().out
    assert code == 0, output
    assert "first_or3    DOM_OR4_STD  !A&!B&!C&D&!CLK" in output
    assert "6 placed     TAP" in output
    assert "agree" in output.splitlines()[-2] and output.splitlines()[-1] == "block-leak: PASS"


def test_routed_block_halved_state(routed_powers, monkeypatch, capsys, tmp_path):
    # first_or0's state is about a sixth of the block, so only its own row shows the halving
    text = TYP_LIBERTY.read_text()
    cell = text.index("  cell (DOM_OR4) {")
    state = text.index('when : "A&!B&!C&!D&!CLK";', cell)
    value = text.rindex("value : ", cell, state)
    end = text.index(";", value)
    halved = float(text[value + 8:end]) / 2
    path = tmp_path / TYP_LIBERTY.name
    path.write_text(text[:value] + f"value : {halved:.6g}" + text[end:])
    code = routed_main(monkeypatch, routed_powers, "--liberty", f"typ={path}")
    output = capsys.readouterr().out
    assert code == 1, output
    assert re.search(r"FAIL, not within 10%: typ D=0x8421,EN=1 first_or0: Liberty \d+\.\d pW", output.splitlines()[-1])
    assert "total" not in output.splitlines()[-1]


def test_routed_block_missing_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("BLADE_ROOT", str(ROOT))
    assert leak.main(["--netlist", str(tmp_path / "none.v"), "--corner", "typ"]) == 2
    assert "block-leak: error: the routed netlist" in capsys.readouterr().err
