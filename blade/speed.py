import math
import os
import sys
from pathlib import Path

from . import spice
from .errors import BladeError

# CELLS OF THE COMPARISON BENCH
# Prefix of the domino cell's figures, prefix of its kit gate's, and the data inputs that each has an instance for.
PAIRS = (("dom_or4", "or4", "abcd"), ("dom_and2", "and2", "ab"))


def slowest(delays):
    """The (name, value) of the greatest of a mapping of delays. Ties go to the first. A delay that is missing, not a
    number or not above zero stops, because a failed measure must never hide behind a slower one."""
    if not delays:
        raise BladeError("there are no delays to pick the slowest from")
    for name, value in delays.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise BladeError(f"the delay {name} is {value!r}, not a positive number")
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]


def groups():
    """(figure, [its inputs' figures]) for every figure that is the slowest of a group."""
    found = []
    for cell, kit, inputs in PAIRS:
        found += [(f"{cell}_data_to_y_ps", [f"{cell}_{pin}_to_y_ps" for pin in inputs]),
                  (f"{cell}_clk_to_y_ps", [f"{cell}_clk_to_y_{pin}_ps" for pin in inputs]),
                  (f"{cell}_precharge_ps", [f"{cell}_precharge_{pin}_ps" for pin in inputs]),
                  (f"{kit}_to_x_ps", [f"{kit}_{pin}_to_x_ps" for pin in inputs])]
    return found


INPUT_FIGURES = tuple(name for _, names in groups() for name in names)
FIGURES = (*(figure for figure, _ in groups()),
           *(name for cell, _, _ in PAIRS for name in (f"{cell}_delay_ratio", f"{cell}_clk_delay_ratio")))


def figures(text):
    """The slowest of every group and the speed ratios, from what benches/kit_compare.sp printed."""
    printed = spice.values(text, *INPUT_FIGURES)
    found = {}
    for figure, names in groups():
        _, found[figure] = slowest({name: printed[name] for name in names})
    for cell, kit, _ in PAIRS:
        found[f"{cell}_delay_ratio"] = found[f"{cell}_data_to_y_ps"] / found[f"{kit}_to_x_ps"]
        found[f"{cell}_clk_delay_ratio"] = found[f"{cell}_clk_to_y_ps"] / found[f"{kit}_to_x_ps"]
    return found


def main():
    """The bench's post script: reads the deck's log in the run folder that signoff sets, and prints each figure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        found = figures(log.read_text())
    except FileNotFoundError:
        print(f"error: {log} is missing: the deck wrote no log", file=sys.stderr)
        return 1
    except BladeError as error:
        print(f"error: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
