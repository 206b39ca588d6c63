import pytest

from blade import measure, noise, spice
from blade.errors import BladeError
from conftest import ROOT

DECK = ROOT / "benches" / "noise_margin.sp"
RAMP = ROOT / "tests" / "cases" / "noise_ramp.sp"
TYP = spice.CORNERS["typ"]
CELLS = ("DOM_OR4", "DOM_OR4_STD")


def write(folder, name, rows):
    path = folder / name
    path.write_text("".join(f" {sweep:.10e}  {output:.10e} \n" for sweep, output in rows))
    return path


def step(at, top=1.2, points=121):
    """Y of a precharged cell that flips to VDD between two sweep points, as a DC sweep sees it."""
    inputs = [top * index / (points - 1) for index in range(points)]
    return [(value, 0.02 * value if value < at else top) for value in inputs]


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


def test_curve_that_starts_high_fails():
    with pytest.raises(BladeError, match="not precharged"):
        noise.margin([(0.0, 1.2), (0.6, 1.2), (1.2, 1.2)], 0.6)


@pytest.mark.parametrize("curve", [[(0.0, 0.0)], [(0.0, 0.0), (0.2, 0.9), (0.1, 1.2)], [(0.0, 0.0), (0.0, 1.2)]])
def test_sweep_without_rising_points_fails(curve):
    with pytest.raises(BladeError, match="rising input"):
        noise.margin(curve, 0.6)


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


# TABLES

def test_figures_from_the_four_tables(tmp_path):
    flips = {"dom_or4_mv": 0.4005, "dom_or4_std_mv": 0.3805, "dom_or4_single_mv": 0.6005, "dom_or4_std_single_mv": 0.6205}
    for name, table in noise.TABLES.items():
        write(tmp_path, table, step(flips[name], points=1201))
    found = noise.figures(tmp_path, 1.2)
    for name, flip in flips.items():
        assert found[name] == pytest.approx(flip * 1e3, abs=1.0)
    assert found["or4_split_vs_std_pct"] == pytest.approx(20 / 380.5 * 100, abs=0.3)
    assert found["or4_single_split_vs_std_pct"] == pytest.approx(20 / 620.5 * 100, abs=0.3)


def test_missing_table_fails_and_names_it(tmp_path):
    for name, table in noise.TABLES.items():
        if name != "dom_or4_std_mv":
            write(tmp_path, table, step(0.4))
    with pytest.raises(BladeError, match="dom_or4_std_mv: .*noise_std_four.txt is missing"):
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
    assert noise.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_script_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main() == 1
    assert "is missing" in capsys.readouterr().err


def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    for table in noise.TABLES.values():
        write(tmp_path, table, step(0.45))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main() == 0
    printed = spice.values(capsys.readouterr().out, *noise.TABLES, *noise.PAIRS)
    assert printed["dom_or4_mv"] == pytest.approx(450, abs=10)
    assert printed["or4_split_vs_std_pct"] == pytest.approx(0, abs=1e-6)


# ON THE EXTRACTED CELLS

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    netlists = [measure.extracted_netlist(name, ROOT) for name in CELLS]
    text = measure.run_bench(DECK, netlists, TYP, folder / "dc")
    ramp = measure.run_bench(RAMP, netlists, TYP, folder / "ramp")
    return (noise.figures(folder / "dc", TYP.vdd), spice.values(text, "dom_or4_kkeeper", "dom_or4_std_kkeeper"),
            spice.values(ramp, "dom_or4_ramp_v", "dom_or4_std_ramp_v"))


@pytest.mark.parametrize("cell", ["dom_or4", "dom_or4_std"])
def test_dc_margin_agrees_with_a_slow_ramp(typical, cell):
    # a 1 us ramp is slow beside the cell's own time constants, so Y crosses VDD/2 close to the DC margin
    margins, _, ramps = typical
    assert margins[f"{cell}_mv"] == pytest.approx(ramps[f"{cell}_ramp_v"] * 1e3, rel=0.02)


def test_single_input_margin_lies_above_the_four_input_one(typical):
    margins, _, _ = typical
    for cell in ("dom_or4", "dom_or4_std"):
        assert margins[f"{cell}_single_mv"] > margins[f"{cell}_mv"] + 50


def test_keeper_ratio_matches_the_keeper_bench(typical):
    _, ratios, _ = typical
    for name in CELLS:
        assert ratios[f"{name.lower()}_kkeeper"] == pytest.approx(measure.kkeeper_extracted(name, ROOT), rel=1e-3)
