import math
import os
import sys
from pathlib import Path

from .errors import BladeError

# Y reaches this fraction of VDD at the noise margin
LEVEL = 0.5

# the tables that benches/noise_margin.sp writes, the input and Y of one cell's sweep each
TABLES = {
    "dom_or4_mv": "noise_or4_four.txt",
    "dom_or4_std_mv": "noise_std_four.txt",
    "dom_or4_single_mv": "noise_or4_single.txt",
    "dom_or4_std_single_mv": "noise_std_single.txt",
}
PAIRS = {
    "or4_split_vs_std_pct": ("dom_or4_mv", "dom_or4_std_mv"),
    "or4_single_split_vs_std_pct": ("dom_or4_single_mv", "dom_or4_std_single_mv"),
}


def read_table(path):
    """The (input, output) rows of a wrdata table of one vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BladeError(f"{path} is missing: the noise bench wrote no sweep") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BladeError(f"{path}:{number} is not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise BladeError(f"{path}:{number} is not an input and an output: {line.strip()!r}")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise BladeError(f"{path} holds {len(rows)} sweep points; a margin needs at least 2")
    return rows


def margin(curve, level):
    """The first input at which the output reaches level, interpolated between the two sweep points around it.
    curve: (input, output) in rising input. The output must start below level, and a curve that ends below it
    has no margin inside the sweep, which is an error rather than the end of the sweep."""
    inputs = [point[0] for point in curve]
    if len(curve) < 2 or any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise BladeError("the sweep needs at least two points in rising input")
    if curve[0][1] >= level:
        raise BladeError(f"the output starts at {curve[0][1]:.4g} V, not below {level:.4g} V: the cell was not precharged")
    for (before, low), (after, high) in zip(curve, curve[1:]):
        if high >= level:
            return before + (after - before) * (level - low) / (high - low)
    raise BladeError(f"the output stays below {level:.4g} V up to the sweep's end at {curve[-1][0]:.4g} V")


def split_vs_std_pct(split, standard):
    """The difference of the two margins over the standard twin's, in percent, as a magnitude."""
    for name, value in (("split", split), ("standard", standard)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BladeError(f"the {name} margin is {value!r}, not a number")
    if standard <= 0:
        raise BladeError(f"the standard twin's margin is {standard:g}, so no difference can be taken over it")
    return abs(split - standard) / standard * 100


def figures(folder, vdd):
    """Every figure of the noise bench from the tables in folder, in mV and percent."""
    level = LEVEL * vdd
    # the level is printed too, so that a run's log shows which supply the margins were read against
    found = {"level_mv": level * 1e3}
    for name, table in TABLES.items():
        try:
            found[name] = margin(read_table(Path(folder) / table), level) * 1e3
        except BladeError as error:
            raise BladeError(f"{name}: {error}") from None
    for name, (split, standard) in PAIRS.items():
        found[name] = split_vs_std_pct(found[split], found[standard])
    return found


def main():
    """The bench's post script: reads the run folder and VDD that signoff sets, and prints each figure."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_DIR and a numeric SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        found = figures(folder, vdd)
    except BladeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
