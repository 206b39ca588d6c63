import dataclasses
import re
from pathlib import Path

from .errors import BladeError

TOKEN = re.compile(r'(?P<space>[ \t\r\f]+|\\[ \t]*\r?\n|/\*.*?\*/)|(?P<newline>\n)|(?P<word>"(?:[^"\\\n]|\\.)*"|[{}();:,]|[^\s{}();:,"\\]+)|(?P<other>.)', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    name: str
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)
    line: int = 0               # of the group's opening in its file

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]


@dataclasses.dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, row, column):
        if not (0 <= row < len(self.index_1) and 0 <= column < len(self.index_2)):
            raise BladeError(f"the table has no point ({row}, {column}); it is {len(self.index_1)} by {len(self.index_2)}")
        return self.values[row][column]


def tokens(text, where):
    found = []
    line = 1
    for match in TOKEN.finditer(text):
        if match["other"]:
            raise BladeError(f"{where}, line {line}: unreadable text {match['other']!r}")
        if match["word"]:
            found.append((match["word"], line))
        line += match[0].count("\n")
    return found


def parse(text, where="liberty"):
    """The group tree of a Liberty file. Unbalanced groups and statements without an end stop with BladeError."""
    words = tokens(text, where)
    root = Group("file", "")
    stack = [root]
    index = 0

    def fail(message, line):
        raise BladeError(f"{where}, line {line}: {message}")

    while index < len(words):
        word, line = words[index]
        if word == "}":
            if len(stack) == 1:
                fail("a '}' closes no group", line)
            stack.pop()
            index += 1
            continue
        if word in "{}();:," or word.startswith('"'):
            fail(f"'{word}' where a name was expected", line)
        following = words[index + 1][0] if index + 1 < len(words) else None

        # simple attribute
        if following == ":":
            end = index + 2
            while end < len(words) and words[end][0] != ";":
                if words[end][0] in "{}":
                    fail(f"attribute {word} has no ';'", line)
                end += 1
            if end >= len(words) or end == index + 2:
                fail(f"attribute {word} has no value", line)
            if word in stack[-1].attributes:
                fail(f"attribute {word} is given twice in {stack[-1].kind} ({stack[-1].name})", line)
            stack[-1].attributes[word] = " ".join(value.strip('"') for value, _ in words[index + 2:end])
            index = end + 1
            continue

        # group or complex attribute
        if following != "(":
            fail(f"'{word}' is followed by neither ':' nor '('", line)
        end = index + 2
        while end < len(words) and words[end][0] != ")":
            if words[end][0] in "{};":
                fail(f"'{word} (' is not closed", line)
            end += 1
        if end >= len(words):
            fail(f"'{word} (' is not closed", line)
        arguments = [value.strip('"') for value, _ in words[index + 2:end] if value != ","]
        after = words[end + 1][0] if end + 1 < len(words) else None
        if after == "{":
            group = Group(word, ",".join(arguments), line=line)
            stack[-1].groups.append(group)
            stack.append(group)
            index = end + 2
        elif after == ";":
            stack[-1].attributes[word] = arguments
            index = end + 2
        else:
            fail(f"'{word} (...)' is followed by neither '{{' nor ';'", line)

    if len(stack) > 1:
        fail(f"group {stack[-1].kind} ({stack[-1].name}) is not closed", words[-1][1] if words else 0)
    return root


def read(path):
    path = Path(path)
    if not path.exists():
        raise BladeError(f"{path} is missing")
    libraries = parse(path.read_text(), str(path)).find("library")
    if len(libraries) != 1:
        raise BladeError(f"{path} holds {len(libraries)} library groups, not one")
    first = {}
    for cell in libraries[0].find("cell"):
        if cell.name in first:
            raise BladeError(f"{path}, line {cell.line}: cell {cell.name} is defined again (first at line {first[cell.name]})")
        first[cell.name] = cell.line
    return libraries[0]


def numbers(values, where):
    text = ",".join(values) if isinstance(values, list) else values
    try:
        return tuple(float(value) for value in text.replace(",", " ").split())
    except ValueError:
        raise BladeError(f"{where} holds a value that is not a number: {text}") from None


def number(value, where):
    found = numbers(value, where)
    if len(found) != 1:
        raise BladeError(f"{where} holds {len(found)} numbers where one is expected: {value}")
    return found[0]


def table(library, cell, pin, related_pin, kind):
    """One timing table of a cell, such as cell_rise of pin X against pin A. A missing cell, pin, arc or table stops."""
    cells = library.find("cell", cell)
    if not cells:
        raise BladeError(f"the Liberty library {library.name} has no cell {cell}")
    pins = cells[0].find("pin", pin)
    if not pins:
        raise BladeError(f"cell {cell} has no pin {pin}")
    arcs = [timing for timing in pins[0].find("timing") if timing.attributes.get("related_pin") == related_pin]
    if len(arcs) != 1:
        raise BladeError(f"pin {pin} of {cell} has {len(arcs)} timing groups related to {related_pin}, not one")
    tables = arcs[0].find(kind)
    if len(tables) != 1:
        raise BladeError(f"the arc {related_pin} to {pin} of {cell} has {len(tables)} {kind} tables, not one")
    where = f"{kind} of {cell} {related_pin} to {pin}"
    found = tables[0].attributes
    for key in ("index_1", "index_2", "values"):
        if key not in found:
            raise BladeError(f"{where} has no {key}")
    index_1, index_2 = numbers(found["index_1"], where), numbers(found["index_2"], where)
    rows = [numbers(row, where) for row in found["values"]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise BladeError(f"{where} is not {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, tuple(rows))


def leakage(library, cell):
    """The leakage_power values of a cell by their when condition, in the library's unit."""
    cells = library.find("cell", cell)
    if not cells:
        raise BladeError(f"the Liberty library {library.name} has no cell {cell}")
    found, lines = {}, {}
    for group in cells[0].find("leakage_power"):
        where = f"the leakage_power group of {cell} at line {group.line}"
        if "when" not in group.attributes or "value" not in group.attributes:
            raise BladeError(f"{where} has no when or no value")
        when = group.attributes["when"]

        # "!A & B" and "!A&B" are one state
        state = re.sub(r"\s+", "", when)
        if state in lines:
            raise BladeError(f"{where} repeats the state {when} of line {lines[state]}")
        lines[state] = group.line
        found[when] = number(group.attributes["value"], where)
    if not found:
        raise BladeError(f"cell {cell} has no leakage_power by state")
    return found
