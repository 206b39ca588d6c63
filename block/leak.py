import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from blade import char, library, liberty, measure, spice
from blade.errors import BladeError

# the two figures of a word must agree within this share of the simulated one
AGREEMENT = 0.10
DEFAULT_WORDS = ("D=0x0000,EN=0", "D=0x8421,EN=1", "D=0xFFFF,EN=1")
DEFAULT_CORNERS = ("typ", "slow")
UNITS = {"fW": 1e-15, "pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
CONSTANTS = {"1'b0": 0, "1'b1": 1}
SUPPLY_LEVELS = {"VSS": 0, "VDD": 1}


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict                  # pin to net


@dataclasses.dataclass
class Block:
    name: str
    ports: dict                 # port to (direction, width or None)
    instances: list


# ROUTED NETLIST

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?|1'b[01])"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^()]*)\)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*({NET})?\s*\)")


def bare(name):
    return name[1:] if name.startswith("\\") else name


def read_netlist(path):
    """The ports and cell instances of a flat structural Verilog module, as OpenROAD writes it."""
    path = Path(path)
    if not path.is_file():
        raise BladeError(f"the routed netlist {path} is missing; run make block")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    if "endmodule" not in text:
        raise BladeError(f"{path} holds no endmodule")
    body, _, rest = text.rpartition("endmodule")
    if rest.strip():
        raise BladeError(f"{path} holds text after its endmodule: {rest.strip()[:60]}")

    block, widths = None, {}
    statements = [" ".join(part.split()) for part in body.split(";")]
    if statements[-1]:
        raise BladeError(f"{path}: the statement '{statements[-1][:60]}' has no ';'")
    for statement in statements[:-1]:
        if not statement:
            continue
        if found := MODULE.match(statement):
            if block:
                raise BladeError(f"{path} holds more than one module")
            block = Block(bare(found[1]), {}, [])
            continue
        if block is None:
            raise BladeError(f"{path}: '{statement[:60]}' comes before the module")
        if found := DECLARATION.match(statement):
            width = abs(int(found[2]) - int(found[3])) + 1 if found[2] else None
            for name in (bare(word.strip()) for word in found[4].split(",")):
                if found[1] != "wire":
                    block.ports[name] = (found[1], width)
                widths[name] = width
            continue
        if (found := INSTANCE.match(statement)) and found[1] not in ("assign", "module"):
            pins = {}
            connections = found[3].strip()
            for connection in CONNECTION.finditer(connections):
                pin = bare(connection[1])
                if pin in pins:
                    raise BladeError(f"{path}: instance {bare(found[2])} connects pin {pin} twice")
                if connection[2] is None:
                    raise BladeError(f"{path}: pin {pin} of instance {bare(found[2])} is left open")
                pins[pin] = re.sub(r"\s+", "", bare(connection[2]))
            if CONNECTION.sub("", connections).replace(",", "").strip():
                raise BladeError(f"{path}: instance {bare(found[2])} has connections that do not read as .PIN(NET)")
            block.instances.append(Instance(bare(found[2]), bare(found[1]), pins))
            continue
        raise BladeError(f"{path}: unreadable statement '{statement[:60]}'")
    if block is None:
        raise BladeError(f"{path} holds no module")
    if not block.instances:
        raise BladeError(f"{path} holds no cell instance")

    # every net must be declared, and a bit must lie inside its bus
    for instance in block.instances:
        for pin, net in instance.pins.items():
            if net in CONSTANTS:
                continue
            found = re.fullmatch(r"(.+)\[(\d+)\]", net)
            name = found[1] if found else net
            if name not in widths:
                raise BladeError(f"{path}: net {net} on {instance.name}/{pin} is not declared")
            if (widths[name] is None) != (found is None) or (found and int(found[2]) >= widths[name]):
                raise BladeError(f"{path}: net {net} on {instance.name}/{pin} does not fit the declaration of {name}")
    return block


def read_def_cells(path):
    """(component, cell) of every component of a DEF file."""
    path = Path(path)
    if not path.is_file():
        raise BladeError(f"the routed DEF {path} is missing; run make block")
    text = path.read_text()
    found = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not found:
        raise BladeError(f"{path} has no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", found[2], re.M)
    if len(components) != int(found[1]):
        raise BladeError(f"{path} declares {found[1]} components and lists {len(components)}")
    return [(bare(name).replace("\\", ""), cell) for name, cell in components]


def passive_cells(block, components):
    """The TAP and FILL components of the DEF, after a check that its logic cells are the netlist's instances."""
    logic = sorted((name, cell) for name, cell in components if library.spec(cell).kind not in ("tap", "fill"))
    routed = sorted((instance.name, instance.cell) for instance in block.instances)
    if logic != routed:
        raise BladeError(f"the DEF's logic cells {logic} are not the routed netlist's instances {routed}")
    return [(name, cell) for name, cell in components if library.spec(cell).kind in ("tap", "fill")]


# STANDBY LEVELS

def parse_word(text, block):
    """Port levels from a word such as D=0x8421,EN=1, with CLK held low."""
    levels = {"CLK": 0}
    given = set()
    for part in text.split(","):
        name, equals, value = part.strip().partition("=")
        if not equals or not name or not value:
            raise BladeError(f"word {text!r}: '{part}' does not read as PORT=VALUE")
        if name in given or name == "CLK":
            raise BladeError(f"word {text!r} gives {name} " + ("twice" if name in given else "but CLK is held low"))
        given.add(name)
        direction, width = block.ports.get(name, (None, None))
        if direction != "input":
            raise BladeError(f"word {text!r}: {name} is not an input port of {block.name}")
        try:
            number = int(value, 0)
        except ValueError:
            raise BladeError(f"word {text!r}: {value} is not a number") from None
        bits = width or 1
        if not 0 <= number < 2 ** bits:
            raise BladeError(f"word {text!r}: {value} does not fit the {bits} bits of {name}")
        if width is None:
            levels[name] = number
        else:
            levels.update({f"{name}[{bit}]": (number >> bit) & 1 for bit in range(width)})
    missing = [name for name, (direction, _) in block.ports.items()
               if direction == "input" and name not in given and name != "CLK"]
    if missing:
        raise BladeError(f"word {text!r} gives no level for {', '.join(missing)}")
    return levels


def net_levels(block, ports):
    """The level of every net in standby: port levels, every domino output precharged low, static outputs from
    their functions. A domino cell whose CLK is not low is not in standby and stops."""
    levels = dict(ports) | CONSTANTS | {name: level for name, level in SUPPLY_LEVELS.items() if name in block.ports}
    waiting = list(block.instances)
    while waiting:
        left = []
        for instance in waiting:
            spec = library.spec(instance.cell)
            inputs = [pin for pin, direction in spec.directions.items() if direction == "INPUT"]
            if missing := [pin for pin in inputs if pin not in instance.pins]:
                raise BladeError(f"{instance.name} ({instance.cell}) has no net on {', '.join(missing)}")
            if any(instance.pins[pin] not in levels for pin in inputs):
                left.append(instance)
                continue
            pins = {pin: levels[instance.pins[pin]] for pin in inputs}
            if spec.kind == "domino":
                if pins["CLK"] != 0:
                    raise BladeError(f"{instance.name} ({instance.cell}) has CLK on net {instance.pins['CLK']} at 1, "
                                     "so it is not precharged in standby")
                output = 0
            elif spec.kind == "static":
                output = int(char.holds(spec.function, pins))
            else:
                continue
            net = instance.pins.get("Y")
            if net is None:
                raise BladeError(f"{instance.name} ({instance.cell}) has no net on Y")
            if net in levels:
                raise BladeError(f"net {net} is driven by {instance.name} and by a port, a constant or another cell")
            levels[net] = output
        if len(left) == len(waiting):
            raise BladeError("these instances have an input that nothing drives, or sit in a loop: "
                             + ", ".join(instance.name for instance in left))
        waiting = left
    return levels


def pin_levels(instance, levels):
    return {pin: levels[net] for pin, net in instance.pins.items()}


# LIBERTY SUM

def state_literals(when, cell):
    """{pin: level} of a when condition that is a conjunction of pins and their complements."""
    literals = {}
    for word in re.sub(r"\s+", "", when).split("&"):
        found = re.fullmatch(r"(!?)([A-Za-z_]\w*)", word)
        if not found or found[2] in literals:
            raise BladeError(f"the when condition {when!r} of {cell} does not read as a conjunction of pins")
        literals[found[2]] = 0 if found[1] else 1
    return literals


def power_unit(library_group, path):
    found = library_group.get_attributes("leakage_power_unit")
    if len(found) != 1:
        raise BladeError(f"{path} gives leakage_power_unit {len(found)} times, not once")
    unit = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*", liberty.text(found[0]))
    if not unit or unit[2] not in UNITS:
        raise BladeError(f"{path} has a leakage_power_unit that does not read: {liberty.text(found[0])}")
    return float(unit[1]) * UNITS[unit[2]]


def cell_state(library_group, instance, levels):
    """(when, leakage in the library's unit) of the one state that matches an instance's pin levels."""
    states = liberty.leakage(library_group, instance.cell)
    matches = []
    for when, value in states.items():
        literals = state_literals(when, instance.cell)
        if unknown := set(literals) - set(levels):
            raise BladeError(f"the state {when} of {instance.cell} names {', '.join(sorted(unknown))}, which "
                             f"{instance.name} does not connect")
        if all(levels[pin] == level for pin, level in literals.items()):
            matches.append((when, value))
    shown = " ".join(f"{pin}={level}" for pin, level in levels.items())
    if not matches:
        raise BladeError(f"{instance.name} ({instance.cell}) has no Liberty state for its levels {shown}")
    if len(matches) > 1:
        raise BladeError(f"{instance.name} ({instance.cell}) matches {len(matches)} Liberty states for {shown}: "
                         + ", ".join(when for when, _ in matches))
    return matches[0]


def liberty_sum(block, passive, ports, library_group, path):
    """Rows of (instance, cell, when, watts) for one word, and their total."""
    scale = power_unit(library_group, path)
    levels = net_levels(block, ports)
    rows = []
    for instance in block.instances:
        when, value = cell_state(library_group, instance, pin_levels(instance, levels))
        rows.append((instance.name, instance.cell, when, value * scale))

    # TAP and FILL hold no devices and carry no leakage_power, so they count zero
    counts = {}
    for _, cell in passive:
        counts[cell] = counts.get(cell, 0) + 1
    for cell in sorted(counts):
        if liberty.find_cell(library_group, cell).get_groups("leakage_power"):
            raise BladeError(f"{cell} has leakage_power groups in {path}, where none are expected")
        rows.append((f"{counts[cell]} placed", cell, "none", 0.0))
    return rows, sum(row[3] for row in rows)


# SIMULATION

def node(prefix, net, names):
    """A SPICE node for a net of one block copy, refused where two nets would share it."""
    found = f"{prefix}_{re.sub(r'[^A-Za-z0-9_]', '_', net)}".lower()
    if names.setdefault(found, net) != net:
        raise BladeError(f"nets {names[found]} and {net} give the same SPICE node {found}")
    return found


def deck(block, words, corner, netlists, ports_of):
    """One copy of the block for each word. Every instance has its own VDD source, and every pin on a port, a supply
    or a constant has its own source at that level, so that the power of each instance is read apart. Inner nets
    join the copies' instances as the routed netlist does."""
    vdd = corner.vdd
    lines = [f"* {block.name} standby leakage at {corner.name}", spice.header(corner)]
    lines += [f".include {path.resolve()}" for path in netlists.values()]
    sets, prints, reads = [], [], []
    for number, (word, ports) in enumerate(words):
        prefix, names = f"w{number}", {}
        levels = net_levels(block, ports)
        external = set(ports) | set(CONSTANTS) | (set(SUPPLY_LEVELS) & set(block.ports))
        for index, instance in enumerate(block.instances):
            spec = library.spec(instance.cell)
            if spec.kind in ("tap", "fill"):
                continue
            tag = f"{prefix}i{index}"
            power = [f"{vdd} * i(v{tag}_vdd)"]
            lines.append(f"v{tag}_vdd {tag}_vdd 0 {vdd}")
            wiring = {"VDD": f"{tag}_vdd", "VSS": "0"}
            for pin, net in instance.pins.items():
                if net in external:
                    volts = levels[net] * vdd
                    lines.append(f"v{tag}_{pin.lower()} {tag}_{pin.lower()} 0 {volts:.6g}")
                    wiring[pin] = f"{tag}_{pin.lower()}"
                    if volts:
                        power.append(f"{volts:.6g} * i(v{tag}_{pin.lower()})")
                else:
                    wiring[pin] = node(prefix, net, names)
            if missing := [port for port in ports_of[instance.cell] if port not in wiring]:
                raise BladeError(f"{instance.name} ({instance.cell}) has no net on {', '.join(missing)}")
            lines.append(f"x{tag} {' '.join(wiring[port] for port in ports_of[instance.cell])} {instance.cell}")
            prints.append(f"let power_{tag} = -({' + '.join(power)})")
            reads.append((word, instance, f"power_{tag}", None, None))

            # expected levels of the inner node and the output
            checks = [("y", wiring["Y"], levels[instance.pins["Y"]])]
            if spec.kind == "domino":
                checks.insert(0, ("x", f"x{tag}.x", 1))
            for label, spice_node, level in checks:
                sets.append(f"v({spice_node})={level * vdd:.6g}")
                prints.append(f"let level_{tag}_{label} = v({spice_node})")
                reads.append((word, instance, f"level_{tag}_{label}", label.upper(), level))
    lines.append(".nodeset " + " ".join(sets))
    lines += [".control", "op", *prints, *(f"print {name}" for _, _, name, _, _ in reads), "quit", ".endc", ".end", ""]
    return "\n".join(lines), reads


def settled(reads, found, corner):
    """Power of each instance for each word; any X or Y more than LEVEL_BAND of VDD from its level stops."""
    powers = {}
    for word, instance, name, label, level in reads:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            raise BladeError(f"{corner.name}, {word}: ngspice printed no {name} for {instance.name}")
        if label is None:
            powers[(word, instance.name)] = value
        elif abs(value - level * corner.vdd) > char.LEVEL_BAND * corner.vdd:
            raise BladeError(f"{corner.name}, {word}: {instance.name} ({instance.cell}) with "
                             + " ".join(f"{pin}={net}" for pin, net in instance.pins.items())
                             + f" settled with {label} at {value:.3f} V, not {level * corner.vdd:.3f} V")
    return powers


def simulate(block, words, corner, root, folder):
    cells = sorted({instance.cell for instance in block.instances})
    netlists = {cell: measure.extracted_netlist(cell, root) for cell in cells}
    ports_of = {cell: char.subckt_ports(path, cell) for cell, path in netlists.items()}
    text, reads = deck(block, words, corner, netlists, ports_of)
    output = spice.run(text, folder, "leak")
    return settled(reads, {name.lower(): float(value) for name, value in char.PRINTED.findall(output)}, corner)


# COMPARISON

def agrees(from_liberty, simulated):
    """True where the Liberty sum lies within AGREEMENT of the simulated power. Neither may be zero or negative."""
    for label, value in (("Liberty sum", from_liberty), ("simulated power", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BladeError(f"the {label} is not a positive figure ({value!r})")
    return abs(from_liberty - simulated) <= AGREEMENT * simulated


def picowatts(watts):
    return f"{watts * 1e12:.1f}"


def report(corner, word, rows, total, powers):
    """Print one word's table and return its disagreements. Every simulated instance is compared on its own as
    well as in the total, because one state of one cell is too small a share of the block for the total to show it."""
    failed = []
    print(f"{corner}, {word}, CLK=0")
    print(f"  {'instance':<12} {'cell':<12} {'state':<20} {'Liberty pW':>11} {'simulated pW':>13}")
    for instance, cell, when, watts in rows:
        own = powers.get((word, instance))
        verdict = ""
        if own is not None and not agrees(watts, own):
            verdict = "  DISAGREE"
            failed.append(f"{corner} {word} {instance}: Liberty {picowatts(watts)} pW, simulated {picowatts(own)} pW")
        print(f"  {instance:<12} {cell:<12} {when:<20} {picowatts(watts):>11} "
              f"{picowatts(own) if own is not None else '-':>13}{verdict}")
    simulated = sum(powers[(word, instance)] for instance, _, when, _ in rows if when != "none")
    verdict = "agree" if agrees(total, simulated) else "DISAGREE"
    print(f"  total: Liberty {picowatts(total)} pW, simulated {picowatts(simulated)} pW, "
          f"Liberty {100 * (total / simulated - 1):+.1f}% of simulated: {verdict}")
    if verdict != "agree":
        failed.append(f"{corner} {word} total: Liberty {picowatts(total)} pW, simulated {picowatts(simulated)} pW")
    return failed


def run(args):
    root = library.root()
    block = read_netlist(root / args.netlist)
    passive = passive_cells(block, read_def_cells(root / args.def_file))
    words = [(text, parse_word(text, block)) for text in args.word or DEFAULT_WORDS]
    liberties = {}
    for item in args.liberty or []:
        name, equals, path = item.partition("=")
        if not equals or name not in spice.CORNERS or not path:
            raise BladeError(f"--liberty {item} does not read as CORNER=PATH")
        liberties[name] = root / path
    failed = []
    for name in args.corner or DEFAULT_CORNERS:
        if name not in spice.CORNERS:
            raise BladeError(f"no corner is called {name}")
        corner = spice.CORNERS[name]
        path = liberties.get(name, root / "build" / "lib" / f"{char.library_name(corner)}.lib")
        library_group = liberty.read(path)
        sums = {word: liberty_sum(block, passive, ports, library_group, path) for word, ports in words}
        powers = simulate(block, words, corner, root, root / args.out / name)

        for word, _ in words:
            failed += report(name, word, *sums[word], powers)
    if failed:
        print(f"block-leak: FAIL, not within {AGREEMENT:.0%}: " + "; ".join(failed))
        return 1
    print("block-leak: PASS")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="block/leak.py", description="standby leakage of the routed zero_detect16")
    top.add_argument("--netlist", default="build/block/zero_detect16_routed.v")
    top.add_argument("--def", dest="def_file", default="build/block/zero_detect16.def")
    top.add_argument("--corner", action="append", help="typ or slow (default both)")
    top.add_argument("--word", action="append", help="input levels with CLK low, such as D=0x8421,EN=1")
    top.add_argument("--liberty", action="append", help="CORNER=PATH in place of build/lib's file of that corner")
    top.add_argument("--out", default="build/block/leak", help="run folder, one subfolder a corner")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return run(args)
    except BladeError as error:
        print(f"block-leak: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
