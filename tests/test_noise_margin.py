import re

import pytest

from blade import measure, noise, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "noise_margin.sp"
RAMP = ROOT / "tests" / "cases" / "noise_ramp.sp"
MATCHED = ROOT / "tests" / "cases" / "noise_matched_twin.sp"
KKEEPER = ROOT / "benches" / "kkeeper.sp"
TYP = spice.CORNERS["typ"]
CELLS = ("DOM_OR4", "DOM_OR4_STD")
KEEPER = {"dom_or4_kkeeper": 0.1, "dom_or4_std_kkeeper": 0.11, "dom_or4_matched_kkeeper": 0.1,
          "mkp_drawn_um": 0.245, "mkp_matched_um": 0.225}


def write(folder, name, rows):
    path = folder / name
    path.write_text("".join(f" {sweep:.10e}  {output:.10e} \n" for sweep, output in rows))
    return path


def step(at, top=1.2, points=121):
    """Y of a precharged cell that flips to VDD between two sweep points, as a DC sweep sees it."""
    inputs = [top * index / (points - 1) for index in range(points)]
    return [(value, 0.02 * value if value < at else top) for value in inputs]


def fine(at, top=1.2, spacing=noise.FINE_STEP):
    """The same step as the deck's fine sweep sees it, from 3 mV below to 12 mV above."""
    inputs = [at - 3e-3 + index * spacing for index in range(round(15e-3 / spacing) + 1)]
    return [(value, 0.02 * value if value < at else top) for value in inputs]


def write_keeper(folder, **changes):
    figures = dict(KEEPER, **changes)
    path = folder / noise.KEEPER_TABLE
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in figures.items() if value is not None))
    return path


def write_bench(folder, flips, **keeper):
    """Every table that the deck writes, with each cell's step at flips[name] V."""
    for name, table in noise.TABLES.items():
        write(folder, table, fine(flips[name]))
    write_keeper(folder, **keeper)


# MARGIN SEARCH

def test_margin_interpolates_between_the_points_around_the_level():
    curve = [(0.0, 0.0), (0.1, 0.1), (0.2, 0.3), (0.3, 0.9), (0.4, 1.2)]
    assert noise.margin(curve, 0.6) == pytest.approx(0.25)


def test_margin_of_a_step_lies_between_its_two_points():
    assert 0.49 < noise.margin(step(0.495), 0.6) < 0.50


def test_crossing_at_the_last_point_of_the_sweep_is_found():
    curve = [(0.0, 0.0), (1.19, 0.59), (1.2, 0.61)]
    assert noise.margin(curve, 0.6) == pytest.approx(1.195)


def test_crossing_just_past_the_end_of_the_sweep_fails():
    # the output would reach the level a little beyond 1.2 V, and the end of the sweep is no margin
    curve = [(0.0, 0.0), (1.19, 0.58), (1.2, 0.599)]
    with pytest.raises(BladeError, match="stays below 0.6 V up to the sweep's end at 1.2 V"):
        noise.margin(curve, 0.6)


def test_curve_that_never_crosses_fails():
    with pytest.raises(BladeError, match="stays below"):
        noise.margin([(index / 100, 0.02) for index in range(121)], 0.6)


def test_first_of_two_crossings_is_the_margin():
    curve = [(0.0, 0.0), (0.1, 0.4), (0.2, 0.8), (0.3, 0.4), (0.4, 0.8), (0.5, 1.2)]
    assert noise.margin(curve, 0.6) == pytest.approx(0.15)


def test_curve_that_starts_exactly_at_the_level_fails():
    with pytest.raises(BladeError, match="starts at 0.6 V, not below 0.6 V"):
        noise.margin([(0.0, 0.6), (0.1, 0.9), (0.2, 1.2)], 0.6)


def test_curve_that_starts_high_fails():
    with pytest.raises(BladeError, match="not precharged"):
        noise.margin([(0.0, 1.2), (0.6, 1.2), (1.2, 1.2)], 0.6)


@pytest.mark.parametrize("curve", [[(0.0, 0.0)], [(0.0, 0.0), (0.2, 0.9), (0.1, 1.2)], [(0.0, 0.0), (0.0, 1.2)]])
def test_sweep_without_rising_points_fails(curve):
    with pytest.raises(BladeError, match="rising input"):
        noise.margin(curve, 0.6)


# FINE STEP

def test_fine_sweep_at_the_stated_step_passes():
    noise.check_step(fine(0.4))


@pytest.mark.parametrize("curve", [
    fine(0.4, spacing=0.1e-3),
    fine(0.4, spacing=0.0501e-3),
    fine(0.4, spacing=2e-3),
    fine(0.4)[:100] + fine(0.4)[101:],
], ids=["double", "just_wide", "coarse", "one_point_left_out"])
def test_fine_sweep_at_another_step_fails(curve):
    with pytest.raises(BladeError, match="not by 0.05 mV"):
        noise.check_step(curve)


def test_coarse_table_in_place_of_a_fine_one_fails(tmp_path):
    write_bench(tmp_path, dict.fromkeys(noise.TABLES, 0.45))
    write(tmp_path, noise.TABLES["dom_or4_matched_mv"], step(0.45, points=601))
    with pytest.raises(BladeError, match="dom_or4_matched_mv: the sweep steps from .* not by 0.05 mV"):
        noise.figures(tmp_path, 1.2)


# PERCENTAGE

def test_difference_is_a_magnitude_over_the_twin_in_either_order():
    assert noise.split_vs_std_pct(400.0, 380.0) == pytest.approx(20 / 380 * 100)
    assert noise.split_vs_std_pct(360.0, 380.0) == pytest.approx(20 / 380 * 100)
    # over the twin's margin, so the same two margins the other way round give another figure
    assert noise.split_vs_std_pct(380.0, 400.0) == pytest.approx(5.0)
    assert noise.split_vs_std_pct(420.0, 400.0) == pytest.approx(5.0)


@pytest.mark.parametrize("standard", [0.0, -380.0, None, float("nan"), "380"])
def test_missing_or_zero_twin_margin_fails(standard):
    with pytest.raises(BladeError, match="standard"):
        noise.split_vs_std_pct(400.0, standard)


def test_missing_split_margin_fails():
    with pytest.raises(BladeError, match="split"):
        noise.split_vs_std_pct(None, 380.0)


# KEEPER RATIOS

def test_keeper_figures_are_read(tmp_path):
    found = noise.read_keeper(write_keeper(tmp_path))
    assert found == pytest.approx(KEEPER)
    assert noise.check_keeper(found) == pytest.approx(0)


def test_missing_keeper_table_fails(tmp_path):
    with pytest.raises(BladeError, match="noise_keeper.txt is missing"):
        noise.read_keeper(tmp_path / noise.KEEPER_TABLE)


@pytest.mark.parametrize("name", [*noise.KKEEPERS, *noise.LENGTHS])
def test_missing_keeper_figure_fails(tmp_path, name):
    with pytest.raises(BladeError, match=f"gives no {name}"):
        noise.read_keeper(write_keeper(tmp_path, **{name: None}))


@pytest.mark.parametrize("left_out, line, why", [
    ("dom_or4_matched_kkeeper", "dom_or4_matched_kkeeper = garbled", "gives dom_or4_matched_kkeeper no number"),
    ("dom_or4_matched_kkeeper", "dom_or4_matched_kkeeper 0.1", "not one of the keeper figures"),
    (None, "mkp_width_um = 0.15", "not one of the keeper figures"),
    (None, "dom_or4_kkeeper = 0.1", "gives dom_or4_kkeeper a second time"),
])
def test_garbled_keeper_table_fails(tmp_path, left_out, line, why):
    path = write_keeper(tmp_path, **({left_out: None} if left_out else {}))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(BladeError, match=why):
        noise.read_keeper(path)


@pytest.mark.parametrize("name", noise.KKEEPERS)
@pytest.mark.parametrize("value", [0.0, 1.0, -0.1, 1.2, float("nan"), float("inf")])
def test_keeper_ratio_outside_zero_to_one_fails(name, value):
    # the split and the matched twin move together, so that only the ratio's range is judged
    changes = {"dom_or4_kkeeper": value, "dom_or4_matched_kkeeper": value} if name != "dom_or4_std_kkeeper" else {name: value}
    with pytest.raises(BladeError, match="not a keeper ratio between 0 and 1"):
        noise.check_keeper(dict(KEEPER, **changes))


@pytest.mark.parametrize("name", noise.LENGTHS)
@pytest.mark.parametrize("value", [0.129, 0.0, -0.2, float("nan")])
def test_mkp_length_below_lmin_fails(name, value):
    with pytest.raises(BladeError, match="not a length of at least 0.13 um"):
        noise.check_keeper(dict(KEEPER, **{name: value}))


@pytest.mark.parametrize("matched", [0.100999, 0.099001, 0.1])
def test_matched_kkeeper_inside_the_window_passes(matched):
    assert abs(noise.check_keeper(dict(KEEPER, dom_or4_matched_kkeeper=matched))) <= 1.0


@pytest.mark.parametrize("matched", [0.101001, 0.098999, 0.11, 0.09])
def test_matched_kkeeper_outside_the_window_fails(matched):
    with pytest.raises(BladeError, match="outside the 1% window"):
        noise.check_keeper(dict(KEEPER, dom_or4_matched_kkeeper=matched))


def test_figures_fail_on_a_matched_twin_outside_the_window(tmp_path):
    write_bench(tmp_path, dict.fromkeys(noise.TABLES, 0.45), dom_or4_matched_kkeeper=0.1011)
    with pytest.raises(BladeError, match="outside the 1% window"):
        noise.figures(tmp_path, 1.2)


# MKP OF THE TWIN

@pytest.fixture(scope="module")
def twin_netlist():
    return measure.extracted_netlist("DOM_OR4_STD", ROOT).read_text()


def keeper_line(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0].lower() == name)


def deck_with(folder, *netlists):
    """A run folder whose deck includes the netlists given, as signoff's and blade's runs do."""
    paths = []
    for index, text in enumerate(netlists):
        paths.append(folder / f"cell{index}.spice")
        paths[-1].write_text(text)
    (folder / "run.sp").write_text("* run\n" + "".join(f".include {path.name}\n" for path in paths) + ".end\n")
    return folder


def test_mkp_is_found_by_its_nets(tmp_path, twin_netlist):
    name = noise.keeper_instance(noise.netlists(deck_with(tmp_path, twin_netlist)))
    fields = keeper_line(twin_netlist, name).split()
    assert [net.lower() for net in fields[1:4]] in (["vdd", "y", "x"], ["x", "y", "vdd"])
    assert fields[5] == "sg13_lv_pmos" and "l=0.245u" in fields


def test_twin_without_mkp_fails(tmp_path, twin_netlist):
    name = noise.keeper_instance(noise.netlists(deck_with(tmp_path, twin_netlist)))
    line = keeper_line(twin_netlist, name)
    broken = twin_netlist.replace(line, line.replace(" Y ", " VSS ", 1))
    with pytest.raises(BladeError, match="holds 0 PMOS devices"):
        noise.keeper_instance(noise.netlists(deck_with(tmp_path, broken)))


def test_twin_with_two_keepers_fails(tmp_path, twin_netlist):
    name = noise.keeper_instance(noise.netlists(deck_with(tmp_path, twin_netlist)))
    line = keeper_line(twin_netlist, name)
    doubled = twin_netlist.replace(line, line + "\nX99" + line[len(name):])
    with pytest.raises(BladeError, match=rf"holds 2 PMOS devices .*\({name}, x99\)"):
        noise.keeper_instance(noise.netlists(deck_with(tmp_path, doubled)))


@pytest.mark.parametrize("count", [0, 2])
def test_twin_defined_other_than_once_fails(tmp_path, twin_netlist, count):
    with pytest.raises(BladeError, match=f"hold {count} definitions of DOM_OR4_STD"):
        noise.keeper_instance(noise.netlists(deck_with(tmp_path, *[twin_netlist] * count)))


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n.end\n")
    with pytest.raises(BladeError, match="includes cells.spice, which is missing"):
        noise.netlists(tmp_path)


def test_keeper_script_names_mkp_and_a_failed_search_leaves_none(tmp_path, twin_netlist, monkeypatch, capsys):
    deck_with(tmp_path, twin_netlist)
    monkeypatch.chdir(tmp_path)
    assert noise.main(["keeper", "DOM_OR4_STD", "twin.ng"]) == 0
    assert re.fullmatch(r"\*ng_script\nset twin_keeper = x\d+\n", (tmp_path / "twin.ng").read_text())
    assert noise.main(["keeper", "DOM_OR4", "twin.ng"]) == 1
    assert not (tmp_path / "twin.ng").exists()
    assert capsys.readouterr().out.startswith("error: the run's netlists hold 0 definitions of DOM_OR4")


# TABLES

def test_figures_from_the_tables(tmp_path):
    flips = {"dom_or4_mv": 0.4005, "dom_or4_std_mv": 0.3805, "dom_or4_matched_mv": 0.3965,
             "dom_or4_single_mv": 0.6005, "dom_or4_std_single_mv": 0.6205, "dom_or4_matched_single_mv": 0.6045}
    write_bench(tmp_path, flips, dom_or4_matched_kkeeper=0.1005)
    found = noise.figures(tmp_path, 1.2)
    for name, flip in flips.items():
        assert found[name] == pytest.approx(flip * 1e3, abs=0.05)
    assert found["or4_split_vs_std_pct"] == pytest.approx(20 / 380.5 * 100, abs=0.02)
    assert found["or4_single_split_vs_std_pct"] == pytest.approx(20 / 620.5 * 100, abs=0.02)
    # the matched twin's margin lies below the split's with four inputs and above it with one
    assert found["or4_split_vs_matched_pct"] == pytest.approx(4 / 396.5 * 100, abs=0.02)
    assert found["or4_single_split_vs_matched_pct"] == pytest.approx(4 / 604.5 * 100, abs=0.02)
    assert found["dom_or4_matched_kkeeper"] == pytest.approx(0.1005)
    assert found["matched_kkeeper_offset_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["dom_or4_std_mv", "dom_or4_matched_mv"])
def test_missing_table_fails_and_names_it(tmp_path, name):
    write_bench(tmp_path, dict.fromkeys(noise.TABLES, 0.4))
    (tmp_path / noise.TABLES[name]).unlink()
    with pytest.raises(BladeError, match=f"{name}: .*{noise.TABLES[name]} is missing"):
        noise.figures(tmp_path, 1.2)


@pytest.mark.parametrize("text, why", [
    ("", "0 sweep points"),
    (" 0.0 0.0\n", "1 sweep points"),
    (" 0.0 0.0\n 0.1 garbled\n", "not a row of numbers"),
    (" 0.0 0.0\n 0.1 0.2 0.3\n", "not an input and an output"),
    (" 0.0 0.0\n 0.1 nan\n", "not an input and an output"),
])
def test_garbled_table_fails(tmp_path, text, why):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BladeError, match=why):
        noise.read_table(path)


def test_post_script_needs_its_folder_and_supply(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_script_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main([]) == 1
    assert "is missing" in capsys.readouterr().err


def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, dict.fromkeys(noise.TABLES, 0.45))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main([]) == 0
    printed = spice.values(capsys.readouterr().out, *noise.TABLES, *noise.PAIRS, *noise.KKEEPERS, *noise.LENGTHS)
    assert printed["dom_or4_mv"] == pytest.approx(450, abs=0.05)
    assert printed["or4_split_vs_std_pct"] == pytest.approx(0, abs=1e-6)
    assert printed["or4_split_vs_matched_pct"] == pytest.approx(0, abs=1e-6)
    assert printed["dom_or4_std_kkeeper"] == pytest.approx(0.11)


def test_post_script_fails_on_a_garbled_keeper_table(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, dict.fromkeys(noise.TABLES, 0.45))
    (tmp_path / noise.KEEPER_TABLE).write_text("dom_or4_kkeeper = 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main([]) == 1
    assert "gives no dom_or4_std_kkeeper" in capsys.readouterr().err


# ON THE EXTRACTED CELLS

def bench_copy(folder, replace=None):
    """The deck with $ROOT set as signoff sets it, and one line replaced where a case asks."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    netlists = [measure.extracted_netlist(name, ROOT) for name in CELLS]
    measure.run_bench(bench_copy(folder / "deck"), netlists, TYP, folder / "dc")
    ramp = measure.run_bench(RAMP, netlists, TYP, folder / "ramp")
    return noise.figures(folder / "dc", TYP.vdd), spice.values(ramp, "dom_or4_ramp_v", "dom_or4_std_ramp_v"), folder


@pytest.mark.parametrize("cell", ["dom_or4", "dom_or4_std"])
def test_dc_margin_agrees_with_a_slow_ramp(typical, cell):
    # a 1 us ramp is slow beside the cell's own time constants, so Y crosses VDD/2 close to the DC margin
    margins, ramps, _ = typical
    assert margins[f"{cell}_mv"] == pytest.approx(ramps[f"{cell}_ramp_v"] * 1e3, rel=0.02)


def test_single_input_margin_lies_above_the_four_input_one(typical):
    margins, _, _ = typical
    for cell in ("dom_or4", "dom_or4_std", "dom_or4_matched"):
        assert margins[f"{cell}_single_mv"] > margins[f"{cell}_mv"] + 50


def test_keeper_ratio_matches_the_keeper_bench(typical):
    figures, _, _ = typical
    for name in CELLS:
        assert figures[f"{name.lower()}_kkeeper"] == pytest.approx(measure.kkeeper_extracted(name, ROOT), rel=1e-3)


def test_matched_twin_against_a_twin_drawn_at_its_length(typical, tmp_path):
    # The second source: the extracted twin with MKP's length written into its netlist, one plain DC sweep of its four
    # inputs, and the keeper bench on it. The as-built twin's margin lies 0.48 mV away at typ.
    figures, _, folder = typical
    extracted = measure.extracted_netlist("DOM_OR4_STD", ROOT)
    name = noise.keeper_instance(noise.netlists(folder / "dc"))
    text = extracted.read_text()
    line = keeper_line(text, name)
    assert "l=0.245u" in line.split()
    netlist = tmp_path / "DOM_OR4_STD.spice"
    netlist.write_text(text.replace(line, line.replace("l=0.245u", f"l={figures['mkp_matched_um']:.6f}u")))
    swept = measure.run_bench(MATCHED, netlist, TYP, tmp_path / "dc")
    margin = noise.margin(noise.read_table(tmp_path / "dc" / "noise_hand_four.txt"), TYP.vdd / 2) * 1e3
    assert spice.values(swept, "hand_coarse")["hand_coarse"] > 0
    assert margin == pytest.approx(figures["dom_or4_matched_mv"], abs=0.1)
    assert abs(margin - figures["dom_or4_std_mv"]) > 0.3
    ratio = spice.values(measure.run_bench(KKEEPER, netlist, TYP, tmp_path / "ratio", "DOM_OR4_STD"), "dom_or4_std")
    assert ratio["dom_or4_std"] == pytest.approx(figures["dom_or4_kkeeper"], rel=1e-3)


def test_deck_stops_where_the_alter_misses_mkp(tmp_path):
    # MPRE in place of MKP: with CLK high it carries no current, so the keeper current does not follow its length
    text = measure.extracted_netlist("DOM_OR4_STD", ROOT).read_text()
    precharge = next(fields[0].lower() for fields in map(str.split, text.splitlines())
                     if fields and fields[0].startswith("X") and fields[1:3] == ["x", "CLK"] and fields[5] == "sg13_lv_pmos")
    deck = bench_copy(tmp_path / "deck", ("source twin_keeper.ng", f"set twin_keeper = {precharge}"))
    netlists = [measure.extracted_netlist(name, ROOT) for name in CELLS]
    with pytest.raises(BladeError, match="exit code 1"):
        measure.run_bench(deck, netlists, TYP, tmp_path / "dc")
    assert f"error: MKP {precharge} of DOM_OR4_STD made 10% longer did not lower the keeper current" in \
        (tmp_path / "dc" / "noise_margin.log").read_text()
