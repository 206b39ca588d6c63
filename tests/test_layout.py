import re
import subprocess

import pytest
import yaml

from blade import build
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


# CASES

# The sweep draws the cases just inside these limits, at a pull-down network of 1.785 um and MKP1 of 1.29 um.
TALLEST = r"a pull-down network 1790 nm wide leaves no room for the PMOS wiring \(the widest that fits is 1785 nm\)"

ROW_STOPS = [
    ("dom_or4_tallest_network", ("PDN", "MFOOT"), 1.79, f"DOM_OR4: {TALLEST}"),
    ("dom_or4_special_wide", ("MKP1",), 1.295, "DOM_OR4: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
    ("dom_and2_corner_high", ("PDN", "MFOOT"), 1.79, f"DOM_AND2: {TALLEST}"),
    ("dom_and2_special_wide", ("MKP1",), 1.295, "DOM_AND2: MKP1 is 1295 nm wide and the PMOS band holds 1290 nm"),
]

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


# ONE KLAYOUT RUN

# One KLayout run draws every case, because KLayout takes about 3.5 s to start and a cell a fraction of a second. It
# loads layout/build.rb once for each case, as blade's draw runs it for one cell, and writes the error that a case
# stops with where blade's draw would stop the run.
DRAW_EVERY_CASE = """
File.open($results, 'w') do |results|
  File.readlines($cases, chomp: true).each do |line|
    $cell, $sizes, $keeper, $out = line.split("\\t")
    begin
      load File.join($root, 'layout', 'build.rb')
      results.puts 'drawn'
    rescue StandardError => error
      results.puts error.message.gsub(/\\s+/, ' ')
    end
  end
end
"""


def draw_cases(cases, folder):
    """Draw cases {key: (cell, size file, out)} in one KLayout run. Returns {key: None where drawn, else the error}."""
    listing, results, script = folder / "cases.txt", folder / "results.txt", folder / "draw_every_case.rb"
    listing.write_text("".join(f"{cell}\t{sizes}\t{sizes}\t{out}\n" for cell, sizes, out in cases.values()))
    script.write_text(DRAW_EVERY_CASE)
    done = subprocess.run([build.klayout(), "-b", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"cases={listing}",
                           "-rd", f"results={results}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=build.KLAYOUT_LIMIT_SECONDS)
    lines = results.read_text().splitlines() if results.is_file() else []
    assert done.returncode == 0 and len(lines) == len(cases), done.stdout + done.stderr
    return {key: None if line == "drawn" else line for key, line in zip(cases, lines)}


@pytest.fixture(scope="module")
def stops(tmp_path_factory):
    """The error that each case below stops with."""
    folder = tmp_path_factory.mktemp("stops")
    sized = {("row", case): past_the_row(case, devices, width) for case, devices, width, _ in ROW_STOPS}
    sized |= {("form", cell): other_form(cell, case, keeper) for cell, case, keeper, _ in KEEPER_FORMS}
    cases = {}
    for index, (key, (cell, sizes)) in enumerate(sized.items()):
        path = folder / f"case{index}.yaml"
        path.write_text(yaml.safe_dump(sizes))
        cases[key] = (cell, path, folder / f"case{index}.partial.gds")
    return draw_cases(cases, folder)


# LIMITS OF THE ROW

@pytest.mark.parametrize("case, devices, width, message", ROW_STOPS)
def test_sizes_just_past_the_row_stop(stops, case, devices, width, message):
    error = stops["row", case]
    assert error and re.search(message, error), error


# KEEPER FORM

@pytest.mark.parametrize("cell, case, keeper, message", KEEPER_FORMS)
def test_keeper_of_the_other_form_stops(stops, cell, case, keeper, message):
    error = stops["form", cell]
    assert error and re.search(message, error), error
