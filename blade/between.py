import dataclasses
import math

from . import char, liberty
from .errors import BladeError

# A timer reads a table between its points, and there it must meet signoff's allowance for the points themselves.
SHARE = 0.05
FLOOR_NS = 0.002


@dataclasses.dataclass(frozen=True)
class Arc:
    name: str
    related: str
    timing_type: str
    kinds: tuple          # its delay and slew tables
    measure: object       # measure(folder, axes) gives the arc's tables over the axes


@dataclasses.dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    kind: str
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def excess(self):
        return excess(self.table, self.simulated)


def centres(points):
    """The middle of each interval of an index."""
    points = tuple(points)
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise BladeError(f"the index {points} does not rise through two points or more")
    return tuple((earlier + later) / 2 for earlier, later in zip(points, points[1:]))


def within(points, reach):
    """The centres of the intervals that end at or below reach; all of them where reach is None."""
    return tuple(middle for middle, end in zip(centres(points), tuple(points)[1:]) if reach is None or end <= reach)


def excess(table, simulated):
    """The distance of a table figure from the simulated one, over the allowance (5% or 2 ps, the wider). Above 1
    misses."""
    for value in (table, simulated):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BladeError(f"a figure of {value!r} cannot be compared")
    return abs(table - simulated) / max(SHARE * abs(simulated), FLOOR_NS)


def worst(points):
    """The point furthest from its simulation, in allowances; the first of equal ones."""
    if not points:
        raise BladeError("no point was compared")
    return max(points, key=lambda point: point.excess)


def arcs(cell, corner):
    """Every delay arc of a logic cell, with the tables that the Liberty writer gives it."""
    if cell.spec.kind == "static":
        return [Arc(f"{pin} to Y", pin, "combinational", ("cell_fall", "fall_transition", "cell_rise", "rise_transition"),
                    lambda folder, axes, pin=pin: char.static_arc(cell, corner, pin, folder, axes))
                for pin in cell.spec.inputs]
    if cell.spec.kind != "domino":
        return []
    found = [Arc(f"{pin} to Y", pin, "combinational", ("cell_rise", "rise_transition"),
                 lambda folder, axes, pin=pin: char.data_arc(cell, corner, pin, folder, axes))
             for pin in cell.spec.inputs]
    found += [Arc(f"CLK {edge} to Y", "CLK", timing_type, (f"cell_{edge}", f"{edge}_transition"),
                  lambda folder, axes, edge=edge: char.clock_arc(cell, corner, edge == "rise", folder, axes))
              for edge, timing_type in (("rise", "rising_edge"), ("fall", "falling_edge"))]
    return found


def tables(library, cell, arc):
    return {kind: liberty.table(library, cell, "Y", arc.related, kind, arc.timing_type) for kind in arc.kinds}


def compare(library, cell, corner, arc, folder, slew_reach=None, load_reach=None):
    """The arc's Liberty tables against a run at the middle of each index cell up to the reaches."""
    shipped = tables(library, cell.name, arc)
    first = shipped[arc.kinds[0]]
    if any((table.index_1, table.index_2) != (first.index_1, first.index_2) for table in shipped.values()):
        raise BladeError(f"the tables of {cell.name} {arc.name} do not share one index")
    slews, loads = within(first.index_1, slew_reach), within(first.index_2, load_reach)
    if not slews or not loads:
        raise BladeError(f"{cell.name} {arc.name}: no index cell lies within slew {slew_reach} ns and load {load_reach} pF")
    result = arc.measure(folder, char.Index(slews, loads, ()))
    simulated = {kind: result[kind] for kind in shipped}
    return [Point(cell.name, arc.name, kind, slew, load, shipped[kind].interpolated(slew, load), simulated[kind][row][column])
            for kind in shipped for row, slew in enumerate(slews) for column, load in enumerate(loads)]
