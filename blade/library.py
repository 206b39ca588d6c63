import dataclasses
import os
from pathlib import Path

from .errors import BladeError


@dataclasses.dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str                   # static, domino, tap or fill
    ports: tuple                # the schematic's order, which the LEF follows
    directions: dict
    inputs: tuple = ()
    function: str = ""
    pdn: str = ""               # parallel or series, for domino cells
    keeper: str = ""            # split or standard, for domino cells
    lef_class: str = "CORE"
    has_sizes: bool = True
    sizes_from: str = ""        # the cell whose size file this one reads, where not its own


def _domino(name, inputs, pdn, function, keeper="split", sizes_from=""):
    ports = (*inputs, "CLK", "Y", "VDD", "VSS")
    directions = {port: "INPUT" for port in (*inputs, "CLK")} | {"Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return CellSpec(name, "domino", ports, directions, tuple(inputs), function, pdn, keeper, sizes_from=sizes_from)


SUPPLIES = {"VDD": "INOUT", "VSS": "INOUT"}

CELLS = {
    spec.name: spec
    for spec in [
        CellSpec("INV_X1", "static", ("A", "Y", "VDD", "VSS"), {"A": "INPUT", "Y": "OUTPUT"} | SUPPLIES, ("A",), "!A"),
        CellSpec("TAP", "tap", ("VDD", "VSS"), SUPPLIES, lef_class="CORE WELLTAP", has_sizes=False),
        CellSpec("FILL1", "fill", ("VDD", "VSS"), SUPPLIES, lef_class="CORE SPACER", has_sizes=False),
        CellSpec("FILL2", "fill", ("VDD", "VSS"), SUPPLIES, lef_class="CORE SPACER", has_sizes=False),
        CellSpec("FILL4", "fill", ("VDD", "VSS"), SUPPLIES, lef_class="CORE SPACER", has_sizes=False),
        _domino("DOM_AND2", ("A", "B"), "series", "A & B"),
        _domino("DOM_OR4", ("A", "B", "C", "D"), "parallel", "A | B | C | D"),
        # the reference twin: DOM_OR4 with one keeper PMOS of the same measured Kkeeper
        _domino("DOM_OR4_STD", ("A", "B", "C", "D"), "parallel", "A | B | C | D", "standard", "DOM_OR4"),
    ]
}

# the views that signoff/blade.toml reads
VIEWS = "build/views"

# cells of the library that are not drawn yet
PLANNED = ("INV_X4", "BUF_X4", "TIEHILO", "DOM_BUF", "DOM_AND4", "DOM_OR8")


def size_cell(spec):
    """The cell whose size file spec reads."""
    return spec.sizes_from or spec.name


def spec(name):
    if name in CELLS:
        return CELLS[name]
    if name in PLANNED:
        raise BladeError(f"{name} is a cell of the library that is not drawn yet")
    raise BladeError(f"unknown cell {name!r}; the cells are {', '.join(CELLS)}")


def root():
    """The project folder: BLADE_ROOT, or the nearest folder above the working one that holds layout/ and cells/."""
    if given := os.environ.get("BLADE_ROOT"):
        return Path(given).resolve()
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "layout" / "build.rb").exists() and (folder / "cells").is_dir():
            return folder
    raise BladeError(f"{here} is not inside a blade project (no layout/build.rb and cells/ above it)")
