import argparse
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from blade import liberty
from blade.errors import BladeError

ROOT = Path(__file__).resolve().parents[2]
KIT_REF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SEED = 7919
WORDS = 1000
UNITS = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6, "1mW": 1e9, "1W": 1e12}

# NETLIST

NET = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?|1'b[01])"
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_][\w$]*)")
INSTANCE = re.compile(r"([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.([A-Za-z_]\w*)\s*\(\s*({NET})?\s*\)")


def read_netlist(path):
    """Ports and instances of a flat structural Verilog netlist, as OpenROAD writes it."""
    path = Path(path)
    if not path.is_file():
        raise BladeError(f"{path} is missing")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", path.read_text(), flags=re.S)
    body = re.fullmatch(r"\s*module\s+([A-Za-z_][\w$]*)\s*\(([^;]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not body:
        raise BladeError(f"{path} does not hold exactly one module")
    ports, instances = {}, []
    for statement in body[3].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = DECLARATION.fullmatch(statement)
        if declared:
            kind, high, low, name = declared.groups()
            if kind != "wire":
                bits = [name] if high is None else [f"{name}[{bit}]" for bit in range(int(low), int(high) + 1)]
                ports.update((bit, kind) for bit in bits)
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise BladeError(f"{path}: unreadable statement: {statement}")
        cell, name, connections = instance.groups()
        pins = dict((pin, net) for pin, net in CONNECTION.findall(connections))
        if CONNECTION.sub("", connections).replace(",", "").strip():
            raise BladeError(f"{path}: unreadable connections of {name}: {connections}")
        instances.append((name, cell, pins))
    if not instances:
        raise BladeError(f"{path} holds no instance")
    return ports, instances


# LIBERTY FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'&*|+^()]))")


def tokens(expression):
    found, position = [], 0
    expression = expression.strip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            raise BladeError(f"unreadable Liberty expression: {expression}")
        name, constant, operator = match.groups()
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("op", operator))
        position = match.end()
    return found


def compile_expression(expression):
    """A function of a dict of pin levels (0 or 1) for a Liberty boolean expression. Juxtaposition is AND, and
    the precedence runs from ! and ' through ^ and & down to |."""
    items = tokens(expression)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def either():
        terms = [exclusive()]
        while peek()[1] in ("|", "+"):
            take()
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else lambda levels: int(any(term(levels) for term in terms))

    def exclusive():
        terms = [product()]
        while peek()[1] == "^":
            take()
            terms.append(product())
        if len(terms) == 1:
            return terms[0]
        return lambda levels: sum(term(levels) for term in terms) % 2

    def product():
        terms = [factor()]
        while peek()[1] in ("&", "*", "!", "(") or peek()[0] in ("name", "constant"):
            if peek()[1] in ("&", "*"):
                take()
            terms.append(factor())
        return terms[0] if len(terms) == 1 else lambda levels: int(all(term(levels) for term in terms))

    def factor():
        kind, value = peek()
        if value == "!":
            take()
            inner = factor()
            result = lambda levels: 1 - inner(levels)
        elif value == "(":
            take()
            result = either()
            if peek()[1] != ")":
                raise BladeError(f"unbalanced Liberty expression: {expression}")
            take()
        elif kind == "name":
            take()
            result = lambda levels: level(levels, value, expression)
        elif kind == "constant":
            take()
            result = lambda levels: value
        else:
            raise BladeError(f"unreadable Liberty expression: {expression}")
        while peek()[1] == "'":
            take()
            result = (lambda inner: lambda levels: 1 - inner(levels))(result)
        return result

    result = either()
    if position != len(items):
        raise BladeError(f"unreadable Liberty expression: {expression}")
    return result


def level(levels, name, expression):
    if name not in levels:
        raise BladeError(f"{expression} names {name}, which has no level")
    return levels[name]


# CELLS

class Cell:
    """The output functions and leakage states of one Liberty cell."""

    def __init__(self, library, name):
        cell = liberty.find_cell(library, name)
        self.name = name
        self.inputs, self.outputs = [], {}
        for pin in cell.get_groups("pin"):
            pin_name = liberty.name(pin)
            direction = liberty.text(pin.get("direction", ""))
            if direction == "input":
                self.inputs.append(pin_name)
            elif direction == "output":
                if "function" not in pin:
                    raise BladeError(f"output {pin_name} of {name} has no function")
                self.outputs[pin_name] = compile_expression(liberty.text(pin["function"]))
            else:
                raise BladeError(f"pin {pin_name} of {name} is neither an input nor an output")

        # A latch or flip-flop is known only while its clear or preset is asserted.
        self.states = []
        for kind in ("latch", "ff"):
            for group in cell.get_groups(kind):
                names = [liberty.text(argument) for argument in group.args]
                clear = compile_expression(liberty.text(group["clear"])) if "clear" in group else None
                preset = compile_expression(liberty.text(group["preset"])) if "preset" in group else None
                self.states.append((names, clear, preset))
        self.leakage = [(when, compile_expression(when), value)
                        for when, value in liberty.leakage(library, name).items()]

    def evaluate(self, inputs):
        """The output levels and the leakage of the one state that the input levels give."""
        levels = dict(inputs)
        for names, clear, preset in self.states:
            cleared = clear(levels) if clear else 0
            preset_on = preset(levels) if preset else 0
            if cleared == preset_on:
                raise BladeError(f"{self.name} holds its state {names[0]} at {show(levels)}, so its output is not "
                                 "given by its inputs")
            levels[names[0]], levels[names[1]] = (0, 1) if cleared else (1, 0)
        outputs = {pin: function(levels) for pin, function in self.outputs.items()}
        levels.update(outputs)
        matched = [(when, value) for when, state, value in self.leakage if state(levels)]
        if len(matched) != 1:
            found = "no leakage_power state" if not matched else f"{len(matched)} leakage_power states"
            raise BladeError(f"{found} of {self.name} at {show(levels)}")
        return outputs, matched[0][1], matched[0][0]


def show(levels):
    return " ".join(f"{pin}={value}" for pin, value in sorted(levels.items()))


def power_unit(library, path):
    unit = liberty.text(library.get("leakage_power_unit", ""))
    if unit not in UNITS:
        raise BladeError(f"{path} gives leakage_power_unit {unit!r}, not one of {', '.join(UNITS)}")
    return UNITS[unit]


# BLOCK

class Block:
    """A routed netlist whose cells are read from one Liberty file."""

    def __init__(self, netlist, liberty_path):
        self.ports, self.instances = read_netlist(netlist)
        library = liberty.read(liberty_path)
        self.scale = power_unit(library, liberty_path)
        self.cells = {cell: Cell(library, cell) for cell in sorted({cell for _, cell, _ in self.instances})}
        self.cache = {}
        for name, cell, pins in self.instances:
            expected = set(self.cells[cell].inputs) | set(self.cells[cell].outputs)
            if set(pins) != expected:
                raise BladeError(f"{name} ({cell}) connects {', '.join(sorted(pins))}, not {', '.join(sorted(expected))}")

        # evaluation order, each instance after the drivers of its inputs
        driven = {"1'b0", "1'b1"} | {port for port, kind in self.ports.items() if kind == "input"}
        pending, self.order = list(self.instances), []
        while pending:
            ready = [item for item in pending if all(item[2][pin] in driven for pin in self.cells[item[1]].inputs)]
            if not ready:
                raise BladeError(f"the inputs of {', '.join(name for name, _, _ in pending)} are not driven")
            for item in ready:
                driven.update(item[2][pin] for pin in self.cells[item[1]].outputs)
                pending.remove(item)
                self.order.append(item)

        # nets as list positions, and each instance as its cell, input positions and output positions
        inputs = [port for port, kind in self.ports.items() if kind == "input"]
        positions = {net: index for index, net in enumerate(["1'b0", "1'b1", *inputs])}
        self.inputs = inputs
        self.steps = []
        for name, cell, pins in self.order:
            sources = tuple(positions[pins[pin]] for pin in self.cells[cell].inputs)
            targets = []
            for pin in self.cells[cell].outputs:
                targets.append(positions.setdefault(pins[pin], len(positions)))
            self.steps.append((name, cell, sources, tuple(targets)))
        self.size = len(positions)

    def leakage(self, levels):
        """The block's leakage in pW and the state of each instance, for the levels of its input ports."""
        missing = [port for port in self.inputs if port not in levels]
        if missing:
            raise BladeError(f"input {missing[0]} has no level")
        nets = [0, 1, *(levels[port] for port in self.inputs)] + [0] * (self.size - 2 - len(self.inputs))
        total, states = 0.0, {}
        cache = self.cache
        for name, cell, sources, targets in self.steps:
            key = (cell, tuple(nets[source] for source in sources))
            found = cache.get(key)
            if found is None:
                found = cache[key] = self.evaluate(cell, key[1])
            outputs, value, when = found
            for target, output in zip(targets, outputs):
                nets[target] = output
            total += value
            states[name] = when
        return total, states

    def evaluate(self, cell, levels):
        outputs, value, when = self.cells[cell].evaluate(zip(self.cells[cell].inputs, levels))
        return tuple(outputs[pin] for pin in self.cells[cell].outputs), value * self.scale, when


def width(block):
    """The number of D bits of a block, D[0] up without a gap."""
    bits = sorted(int(port[2:-1]) for port, kind in block.ports.items() if kind == "input" and port.startswith("D["))
    if not bits or bits != list(range(len(bits))):
        raise BladeError(f"the block's D inputs are not D[0] to D[n]: {bits}")
    return len(bits)


def word_levels(data, enable, bits, clock=None):
    levels = {f"D[{bit}]": (data >> bit) & 1 for bit in range(bits)}
    levels["EN"] = enable
    if clock is not None:
        levels["CLK"] = clock
    return levels


def random_words(count, seed, bits):
    generator = random.Random(seed)
    return [(generator.getrandbits(bits), generator.getrandbits(1)) for _ in range(count)]


def survey(block, words, clock=None):
    """Mean leakage over the words, and the worst of every word of D and EN with its leakage. The first word of
    the greatest leakage in the order of D, then EN, is the worst."""
    bits = width(block)
    mean = sum(block.leakage(word_levels(data, enable, bits, clock))[0] for data, enable in words) / len(words)
    worst = None
    for data in range(1 << bits):
        for enable in (0, 1):
            value = block.leakage(word_levels(data, enable, bits, clock))[0]
            if worst is None or value > worst[0]:
                worst = (value, data, enable)
    return mean, worst


# AREA

def lef_sizes(paths):
    sizes, classes = {}, {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BladeError(f"{path} is missing")
        text = path.read_text()
        for kind, name, body in re.findall(r"^\s*(MACRO|SITE)\s+(\S+)[ \t]*\n(.*?)^\s*END\s+\2\b", text, re.S | re.M):
            size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
            if not size:
                raise BladeError(f"{path}: {kind} {name} has no SIZE")
            sizes[name] = (float(size[1]), float(size[2]))
            found = re.search(r"\bCLASS\s+([^;]+);", body)
            classes[name] = " ".join(found[1].split()) if found else ""
    return sizes, classes


def area(def_path, lef_paths, logic):
    """Core, logic-cell and tap area of a placed DEF in um2, the core from its rows."""
    def_path = Path(def_path)
    if not def_path.is_file():
        raise BladeError(f"{def_path} is missing")
    text = def_path.read_text()
    sizes, classes = lef_sizes(lef_paths)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    rows = re.findall(r"^ROW \S+ (\S+) -?\d+ -?\d+ \S+ DO (\d+) BY (\d+) STEP", text, re.M)
    components = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.S | re.M)
    if not units or not rows or not components:
        raise BladeError(f"{def_path} has no units, rows or components")
    core = 0.0
    for site, columns, lines in rows:
        if site not in sizes:
            raise BladeError(f"{def_path}: site {site} is in no LEF")
        core += int(columns) * int(lines) * sizes[site][0] * sizes[site][1]
    placed = re.findall(r"^\s*- (\S+) (\S+) .*?;", components[2], re.M | re.S)
    if len(placed) != int(components[1]):
        raise BladeError(f"{def_path} lists {len(placed)} components where it gives {components[1]}")
    cells = taps = 0.0
    for name, macro in placed:
        if macro not in sizes:
            raise BladeError(f"{def_path}: {macro} of {name} is in no LEF")
        width, height = sizes[macro]
        if name in logic:
            cells += width * height
        elif classes[macro] == "CORE WELLTAP":
            taps += width * height
        elif classes[macro] != "CORE SPACER":
            raise BladeError(f"{def_path}: {name} ({macro}) is neither in the netlist nor a tap or filler")
    if set(logic) - {name for name, _ in placed}:
        raise BladeError(f"{def_path} places none of {', '.join(sorted(set(logic) - {name for name, _ in placed}))}")
    return core, cells, taps


# DELAY

def delays(netlist, liberty_path, top):
    """The delays that block/kit/delay.tcl prints, in ns, by their names."""
    environment = dict(os.environ, DELAY_NETLIST=str(netlist), DELAY_LIBERTY=str(liberty_path), DELAY_TOP=top)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "kit" / "delay.tcl")],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BladeError(f"OpenSTA did not run: {error}") from None
    if done.returncode != 0:
        raise BladeError(f"OpenSTA failed on {netlist}:\n{done.stdout}{done.stderr}")
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"delay: (.+): (-?[\d.]+) ns", line.strip())
        if match:
            found[match[1]] = float(match[2])
        elif line.strip():
            raise BladeError(f"unparsed OpenSTA line: {line}")
    if not found:
        raise BladeError(f"OpenSTA printed no delay for {netlist}")
    return found


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="zero_detect16 beside the same function in the kit's cells")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    if arguments.words < 1:
        parser.error("--words must be at least 1")

    blade_lefs = [KIT_REF / "lef" / "sg13g2_tech.lef", ROOT / "lef" / "blade_site.lef",
                  *sorted((ROOT / "build" / "views").glob("*/*.lef"))]
    kit_lefs = [KIT_REF / "lef" / "sg13g2_tech.lef", KIT_REF / "lef" / "sg13g2_stdcell.lef"]
    blocks = {
        "zero_detect16": dict(folder=ROOT / "build" / "block", lefs=blade_lefs, clock=0,
                              typ=ROOT / "build" / "lib" / "blade_typ_1p20V_25C.lib",
                              slow=ROOT / "build" / "lib" / "blade_slow_1p08V_125C.lib"),
        "zero_detect16_kit": dict(folder=ROOT / "build" / "block_kit", lefs=kit_lefs, clock=None,
                                  typ=KIT_REF / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
                                  slow=KIT_REF / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
    }
    rows = {}
    try:
        for top, settings in blocks.items():
            netlist = settings["folder"] / f"{top}_routed.v"
            logic = {name for name, _, _ in read_netlist(netlist)[1]}
            core, cells, taps = area(settings["folder"] / f"{top}.def", settings["lefs"], logic)
            timing = delays(netlist, settings["typ"], top)
            clock = timing.get("CLK rise to NZ rise")
            column = [f"{core:.2f}", f"{cells:.2f}", f"{taps:.2f}", f"{timing['D[0] rise to NZ rise']:.4f}",
                      "no clock" if clock is None else f"{clock:.4f}"]
            for corner in ("typ", "slow"):
                block = Block(netlist, settings[corner])
                words = random_words(arguments.words, arguments.seed, width(block))
                mean, (worst, data, enable) = survey(block, words, settings["clock"])
                column += [f"{mean:.1f}", f"{worst:.1f}", f"D={data:04x} EN={enable}"]
            rows[top] = column
    except BladeError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1

    figures = ["Core area (um2)", "Logic cells (um2)", "Taps (um2)", "D[0] rise to NZ rise, typ (ns)",
               "CLK rise to NZ rise, typ (ns)"]
    for corner in ("typ", "slow"):
        figures += [f"Leakage, mean of {arguments.words} words, {corner} (pW)", f"Leakage, worst word, {corner} (pW)",
                    f"Worst word, {corner}"]
    print(f"compare: words from seed {arguments.seed}, worst over every word of D and EN, "
          "zero_detect16 with CLK low")
    print("| Figure | " + " | ".join(rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    for index, figure in enumerate(figures):
        print(f"| {figure} | " + " | ".join(column[index] for column in rows.values()) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
