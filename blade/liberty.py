import bisect
import dataclasses
import re
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString

from .errors import BladeError

# Strings and comments are blanked, down to their line ends, before the structure checks, so that a ':' or a brace
# in them is not taken for a statement's own.
QUOTED = re.compile(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/|//[^\n]*|\\\r?\n|(?P<open>")', re.S)
START = r"(?:\A|[;{}])\s*([A-Za-z_][\w.]*)\s*"
OPENING = re.compile(r"([A-Za-z_][\w.]*)\s*\([^(){};]*\)\s*\{")
NO_SEMICOLON = re.compile(START + r":[^;{}:]*(?=[{}:]|\Z)")
NO_END = re.compile(START + r"\([^()]*\)\s*(?=[^\s;{]|\Z)")


@dataclasses.dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, row, column):
        if not (0 <= row < len(self.index_1) and 0 <= column < len(self.index_2)):
            raise BladeError(f"the table has no point ({row}, {column}); it is {len(self.index_1)} by {len(self.index_2)}")
        return self.values[row][column]

    def interpolated(self, first, second):
        """The table's figure between its points, linear along each index as a timer reads it. A point outside the
        index stops, since a timer would extrapolate there."""
        def bracket(index, value, name):
            if len(index) < 2 or not index[0] <= value <= index[-1]:
                raise BladeError(f"{name} {value} lies outside the table's index {index[0]} to {index[-1]}")
            low = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
            return low, (value - index[low]) / (index[low + 1] - index[low])

        row, down = bracket(self.index_1, first, "index_1")
        column, across = bracket(self.index_2, second, "index_2")
        top = self.at(row, column) + (self.at(row, column + 1) - self.at(row, column)) * across
        bottom = self.at(row + 1, column) + (self.at(row + 1, column + 1) - self.at(row + 1, column)) * across
        return top + (bottom - top) * down


def blank(match):
    if match["open"]:
        raise ValueError(match.start())
    return " " + "\n" * match[0].count("\n")


def structure(text, where):
    """The kind and line of every group opening, in file order.

    liberty-parser takes the ';' after an attribute as optional and reads a string on past its line end, so two
    checks stay here: every attribute or group head is followed by ';' or '{', and every string closes on its line.
    liberty-parser refuses unbalanced braces as well, but without the line of the open group, so they are counted
    here first."""
    try:
        body = QUOTED.sub(blank, text)
    except ValueError as error:
        raise BladeError(f"{where}, line {text.count(chr(10), 0, error.args[0]) + 1}: "
                         "unreadable text: a string is not closed on its line") from None
    ends = [match.start() for match in re.finditer("\n", body)]

    def line(position):
        return bisect.bisect_left(ends, position) + 1

    def fail(message, position):
        raise BladeError(f"{where}, line {line(position)}: {message}")

    # braces
    opened = []
    for match in re.finditer(r"[{}]", body):
        if match[0] == "{":
            opened.append(match.start())
        elif not opened:
            fail("a '}' closes no group", match.start())
        else:
            opened.pop()
    if opened:
        fail("the group opened here is not closed", opened[-1])

    # statement ends
    for match in NO_SEMICOLON.finditer(body):
        fail(f"attribute {match[1]} has no ';'", match.start(1))
    for match in NO_END.finditer(body):
        fail(f"'{match[1]} (...)' is followed by neither '{{' nor ';'", match.start(1))
    return [(match[1], line(match.start())) for match in OPENING.finditer(body)]


def syntax(error):
    inner = error.e
    if isinstance(inner, UnexpectedToken):
        actual = "".join(inner.actual) if isinstance(inner.actual, list) else inner.actual
        expected = "'" + "".join(inner.expected) + "'" if isinstance(inner.expected, list) else inner.expected
        if actual is None:
            return f"the file ends where {expected} was expected"
        return f"'{actual}' where {expected} was expected"
    if isinstance(inner, UnexpectedEndOfFile):
        return "the file ends inside a statement"
    return f"unreadable text ({type(inner).__name__}: {inner})"


def groups(group):
    yield group
    for child in group.groups:
        yield from groups(child)


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def name(group):
    return ",".join(text(argument) for argument in group.args)


def read(path):
    """The library group of a Liberty file, each group carrying the line of its opening as `line`."""
    path = Path(path)
    if not path.exists():
        raise BladeError(f"{path} is missing")
    source = path.read_text()
    openings = structure(source, str(path))
    try:
        library = parse_liberty(source)
    except ExceptionWithLineNum as error:
        raise BladeError(f"{path}, line {error.line_num + 1}: {syntax(error)}") from None
    except LibertyParserError:
        raise BladeError(f"{path} holds more than one top group") from None
    if library.group_name != "library":
        raise BladeError(f"{path} holds a {library.group_name} group where a library group is expected")

    # lines of the groups, which liberty-parser does not keep
    found = list(groups(library))
    if [group.group_name for group in found] != [kind for kind, _ in openings]:
        raise BladeError(f"{path}: the groups that liberty-parser read are not the ones opened in the file")
    for group, (_, line) in zip(found, openings):
        group.line = line

    # liberty-parser keeps every copy of a cell or a simple attribute
    first = {}
    for cell in library.get_groups("cell"):
        if name(cell) in first:
            raise BladeError(f"{path}, line {cell.line}: cell {name(cell)} is defined again (first at line {first[name(cell)]})")
        first[name(cell)] = cell.line
    for group in found:
        seen = set()
        for attribute in group.attributes:
            if isinstance(attribute.value, list):
                continue
            if attribute.name in seen:
                raise BladeError(f"{path}: the {group.group_name} ({name(group)}) group at line {group.line} gives "
                                 f"attribute {attribute.name} twice")
            seen.add(attribute.name)
    return library


def numbers(values, where):
    found = []
    for value in values if isinstance(values, list) else [values]:
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            found.append(float(value))
            continue
        try:
            found += [float(word) for word in text(value).replace(",", " ").split()]
        except ValueError:
            raise BladeError(f"{where} holds a value that is not a number: {text(value)}") from None
    return tuple(found)


def number(value, where):
    found = numbers(value, where)
    if len(found) != 1:
        raise BladeError(f"{where} holds {len(found)} numbers where one is expected: {text(value)}")
    return found[0]


def only(group, key, where):
    found = group.get_attributes(key)
    if not found:
        raise BladeError(f"{where} has no {key}")
    if len(found) > 1:
        raise BladeError(f"{where} gives {key} {len(found)} times")
    return found[0]


def find_cell(library, cell):
    cells = library.get_groups("cell", cell)
    if not cells:
        raise BladeError(f"the Liberty library {name(library)} has no cell {cell}")
    return cells[0]


def table(library, cell, pin, related_pin, kind, timing_type=None):
    """One timing table of a cell, such as cell_rise of pin X against pin A, or fall_constraint of pin A against
    CLK with timing_type setup_rising. A missing cell, pin, arc or table stops."""
    pins = find_cell(library, cell).get_groups("pin", pin)
    if not pins:
        raise BladeError(f"cell {cell} has no pin {pin}")
    arcs = [timing for timing in pins[0].get_groups("timing")
            if text(timing.get("related_pin", "")) == related_pin
            and (timing_type is None or text(timing.get("timing_type", "combinational")) == timing_type)]
    arc = f"{timing_type} arc" if timing_type else "arc"
    if len(arcs) != 1:
        found = f"{timing_type} timing groups" if timing_type else "timing groups"
        raise BladeError(f"pin {pin} of {cell} has {len(arcs)} {found} related to {related_pin}, not one")
    tables = arcs[0].get_groups(kind)
    if len(tables) != 1:
        raise BladeError(f"the {arc} {related_pin} to {pin} of {cell} has {len(tables)} {kind} tables, not one")
    return values(tables[0], f"{kind} of {cell} {related_pin} to {pin}")


def values(group, where):
    """The Table of a table group that carries its own index_1, index_2 and values."""
    index_1 = numbers(only(group, "index_1", where), where)
    index_2 = numbers(only(group, "index_2", where), where)
    rows = [numbers(row, where) for row in only(group, "values", where)]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise BladeError(f"{where} is not {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, tuple(rows))


def leakage(library, cell):
    """The leakage_power values of a cell by their when condition, in the library's unit."""
    found, lines = {}, {}
    for group in find_cell(library, cell).get_groups("leakage_power"):
        where = f"the leakage_power group of {cell} at line {group.line}"
        if "when" not in group or "value" not in group:
            raise BladeError(f"{where} has no when or no value")
        when = text(group["when"])

        # "!A & B" and "!A&B" are one state
        state = re.sub(r"\s+", "", when)
        if state in lines:
            raise BladeError(f"{where} repeats the state {when} of line {lines[state]}")
        lines[state] = group.line
        found[when] = number(group["value"], where)
    if not found:
        raise BladeError(f"cell {cell} has no leakage_power by state")
    return found
