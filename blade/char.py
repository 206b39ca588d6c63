import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

from . import library, measure, spice
from .errors import BladeError

# CORNERS AND INDEX POINTS

SUPPLIES = {"1.2": ("typ", "slow"), "low": ("typ_low", "slow_low")}
PROCESS_WORDS = {"tt": "typ", "ss": "slow"}

KINDS = ("static", "domino")

# The delay and slew tables of each kind of cell take the points of the index study (doc/reports/liberty_index.md),
# the fewest that read its dense runs within 3.5% or 1.4 ps between them. Every index keeps the first and last points
# of the kit's own, so that blade and kit cells are timed over the same range, and the reduced supply's slews run on
# to 5 ns, because Y's own slew at 0.3 pF reaches 5.1 ns there (DOM_OR4's precharge at slow_low). An inverter's Y
# moves while a slow input edge still ramps, which bends its delay at light loads, so it needs the most points.
DELAY_INDEXES = {                                                     # slews in ns, 20% to 80%, and loads in pF
    ("1.2", "static"): ((0.0186, 0.038, 0.0771, 0.174, 0.3294, 0.4851, 0.9519, 1.8852, 2.5074),
                        (0.001, 0.0025, 0.006, 0.0085, 0.0155, 0.0195, 0.039, 0.0519, 0.108, 0.144, 0.3)),
    ("1.2", "domino"): ((0.0186, 0.0576, 0.174, 0.4851, 1.263, 2.5074),
                        (0.001, 0.004, 0.006, 0.0195, 0.0519, 0.3)),
    ("low", "static"): ((0.0186, 0.038, 0.0771, 0.0966, 0.174, 0.2517, 0.4851, 0.6408, 1.263, 2.5074, 3.7537, 5.0),
                        (0.001, 0.0025, 0.006, 0.0115, 0.0195, 0.0312, 0.0648, 0.0864, 0.144, 0.3)),
    ("low", "domino"): ((0.0186, 0.3294, 0.4851, 0.9519, 1.8852, 5.0),
                        (0.001, 0.004, 0.0195, 0.039, 0.3)),
}
# the kit's constraint index, and at the reduced supply four points over its own slews
CONSTRAINT_SLEWS = {"1.2": (0.0186, 0.51636, 1.263, 2.5074), "low": (0.0186, 0.6408, 2.5074, 5.0)}
# Side states are picked at one point in the middle of each supply's range, off the index.
PICK_POINTS = {"1.2": (0.3294, 0.0648), "low": (0.6408, 0.0648)}
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Each edge is a straight ramp from rail to rail, as signoff drives its own runs.
FULL_RAMP = 1 / (SLEW_HIGH - SLEW_LOW)

EDGE_START = 0.05               # ns, after the operating point that sets the state
LEVEL_BAND = 0.1                # a node is at a rail within this share of VDD
# Time for Y to settle after the input edge, in ns for each pF of load and at no load, scaled by corner.
SETTLE_NS = 0.3
SETTLE_NS_PER_PF = 12.0
OUTPUT_EDGE_NS = 0.02            # a rough slew of Y at no load, and for each pF
OUTPUT_EDGE_NS_PER_PF = 3.0
MOST_STEP_NS = 0.025             # largest time step of a constraint run
LONGER_RUNS = 2                 # a run whose Y has not settled is run again, three times as long
SETTLE_SCALE = {"typ": 1.0, "slow": 1.6, "typ_low": 2.5, "slow_low": 4.0}

# The Verilog models' specify figures: slew 96.6 ps and load 23.4 fF, and the fastest data and clock edges.
MODEL_POINT = (0.0966, 0.0234)
MODEL_CONSTRAINT_POINT = (0, 0)

# CONSTRAINT SEARCH
RESOLUTION_NS = 0.002           # bracket width at which a point is done
RESOLUTION_SHARE = 0.01         # or this share of the slower ramp, where that is wider
FIRST_STEP_NS = 0.02            # the first point of a table, from a separation of zero
CONSTRAINTS = ("setup_rising", "hold_rising", "setup_falling")
MOST_WIDENINGS = 8              # doublings of the step before a search has no bracket
MOST_RUNS = 20                  # runs of one point before it is taken as unsettled
SETUP_GLITCH = 0.1              # setup_rising: Y stays below this share of VDD
HOLD_PUSH_OUT = 1.1             # hold_rising: Y crosses half VDD within this factor of the undisturbed delay
# Inputs whose arcs agree this closely share their constraint tables, where one point searched again agrees too.
ALIKE_SHARE = 0.01
ALIKE_NS = 0.001
CHECK_POINT = (1, 1)
SHARED_SLACK = 2                # resolutions
FALLING_PEAK = 0.9              # setup_falling: Y reaches this share of VDD before precharge

# A hung ngspice is a failed run; a whole table of the slowest corner takes well under this.
SESSION_LIMIT_SECONDS = 1800

FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|no such command|Unable to open|singular matrix|"
                   r"could not find a valid modelname|^Undefined parameter|Too (few|many) parameters|"
                   r"^\s*Error on line|doAnalyses: TRAN:|fatal", re.I | re.M)
PRINTED = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
DONE = "@@blade-done"


@dataclasses.dataclass(frozen=True)
class Index:
    slews: tuple
    loads: tuple
    constraint: tuple
    pick: tuple = None


INDEXES = {(supply, kind): Index(*DELAY_INDEXES[supply, kind], CONSTRAINT_SLEWS[supply], PICK_POINTS[supply])
           for supply in SUPPLIES for kind in KINDS}


def index(corner, kind):
    """The index points of the tables of a kind of cell at a Liberty corner."""
    if kind not in KINDS:
        raise BladeError(f"a {kind} cell has no timing tables")
    for supply, names in SUPPLIES.items():
        if corner.name in names:
            return INDEXES[supply, kind]
    raise BladeError(f"corner {corner.name} has no Liberty, so it has no table index")


def library_name(corner):
    """blade_typ_1p20V_25C, in the kit's manner."""
    word = PROCESS_WORDS.get(corner.process)
    if not word:
        raise BladeError(f"corner {corner.name} has process {corner.process}, which has no Liberty word")
    return f"blade_{word}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p")


def corners(names, vdd):
    """The Liberty corners that --corner and --vdd name together, in a fixed order."""
    liberty = [name for group in SUPPLIES.values() for name in group]
    if vdd is not None and vdd not in SUPPLIES:
        raise BladeError(f"--vdd {vdd} is not a supply of the library; give 1.2 ({', '.join(SUPPLIES['1.2'])}) "
                         f"or low ({', '.join(SUPPLIES['low'])})")
    for name in names or []:
        if name not in liberty:
            raise BladeError(f"no Liberty corner is called {name}; the corners are {', '.join(liberty)}")
        if vdd is not None and name not in SUPPLIES[vdd]:
            raise BladeError(f"corner {name} is not at --vdd {vdd}, whose corners are {', '.join(SUPPLIES[vdd])}")
    chosen = set(names or []) or set(SUPPLIES[vdd or "1.2"])
    return [spice.CORNERS[name] for name in liberty if name in chosen]


# LOGIC

def holds(function, levels):
    """The value of a Liberty function (!, &, |, parentheses) for pin levels of 0 and 1."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or"}
    if missing := names - set(levels):
        raise BladeError(f"the function {function!r} names {', '.join(sorted(missing))}, which has no level")
    return bool(eval(text, {"__builtins__": {}}, {name: bool(levels[name]) for name in names}))


def vectors(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def sensitising(spec, pin):
    """The levels of the other data inputs for which pin alone decides the function."""
    others = [name for name in spec.inputs if name != pin]
    return [sides for sides in vectors(others)
            if not holds(spec.function, sides | {pin: 0}) and holds(spec.function, sides | {pin: 1})]


def fewest_high(spec):
    """The true vectors with no input high that the function does not need: CLK to Y is slowest among these."""
    true = [levels for levels in vectors(spec.inputs) if holds(spec.function, levels)]
    return [levels for levels in true
            if not any(holds(spec.function, levels | {pin: 0}) for pin, level in levels.items() if level)]


def when(levels, output=None):
    """A Liberty when condition, such as !A&B&CLK&!Y."""
    words = [("" if level else "!") + pin for pin, level in levels.items()]
    if output:
        words.append(("" if output[1] else "!") + output[0])
    return "&".join(words)


def slowest(candidates, delays):
    """The candidate of the greatest delay; the first of equal ones. Every candidate needs a finite delay."""
    if not candidates or len(candidates) != len(delays):
        raise BladeError(f"{len(candidates)} side states and {len(delays)} delays: nothing to pick from")
    for candidate, delay in zip(candidates, delays):
        if not isinstance(delay, (int, float)) or isinstance(delay, bool) or not math.isfinite(delay):
            raise BladeError(f"side state {candidate} has no delay ({delay!r})")
    return candidates[max(range(len(delays)), key=lambda at: (delays[at], -at))]


def worst_leakage(states):
    """The greatest leakage of a cell's states, and its when; the first of equal ones."""
    if not states:
        raise BladeError("the cell has no leakage state")
    for state in states:
        value = state.get("value")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise BladeError(f"leakage state {state.get('when')!r} has no figure of power ({value!r})")
    return max(states, key=lambda state: state["value"])


# NGSPICE SESSIONS

class Session:
    """One ngspice process in pipe mode that holds one cell and runs a whole table, its sources changed by alter."""

    def __init__(self, deck, folder, where):
        self.folder, self.where, self.runs = Path(folder), where, 0
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([spice.ngspice(), "-p", "deck.sp"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.watchdog = threading.Timer(SESSION_LIMIT_SECONDS, self.process.kill)
        self.watchdog.daemon = True
        self.watchdog.start()
        try:
            self.ask([])
        except BladeError:
            self.close()
            raise

    def ask(self, commands):
        """Send commands and return every figure printed as 'name = value' in reply. An ngspice error stops."""
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {DONE}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BladeError(f"{self.where}: ngspice ended early; see {self.folder / 'session.log'}") from None
        lines = []
        while (line := self.process.stdout.readline()) and line.strip() != DONE:
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if not line:
            ended = f"was stopped after {SESSION_LIMIT_SECONDS} s" if not self.watchdog.is_alive() else "ended"
            raise BladeError(f"{self.where}: ngspice {ended}; see {self.folder / 'session.log'}")
        if found := FATAL.search(text):
            raise BladeError(f"{self.where}: ngspice failed ({found[0].strip()}); see {self.folder / 'session.log'}")
        return {name.lower(): float(value) for name, value in PRINTED.findall(text)}

    def close(self):
        self.watchdog.cancel()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("set noaskquit\nquit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def ns(value):
    return f"{value:.6g}n"


def pwl(points):
    return "[ " + " ".join(f"{ns(t)} {v:.6g}" for t, v in points) + " ]"


def time_step(ramp, load):
    """The largest step of a run: a tenth of the input ramp, and finer where a light load makes Y's edge fast, since
    ngspice's measures interpolate between the points it keeps."""
    return min(ramp / 10, max(MOST_STEP_NS / 10, (OUTPUT_EDGE_NS + OUTPUT_EDGE_NS_PER_PF * load) / 8))


def settle(corner, load):
    return SETTLE_SCALE[corner.name] * (SETTLE_NS + SETTLE_NS_PER_PF * load)


# DECKS

@dataclasses.dataclass
class Cell:
    spec: library.CellSpec
    netlist: Path
    ports: list
    area: float

    @property
    def name(self):
        return self.spec.name

    @property
    def pins(self):
        return [*self.spec.inputs, *(["CLK"] if self.spec.kind == "domino" else [])]


def subckt_ports(path, name):
    found = re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(path).read_text())
    if not found:
        raise BladeError(f"{path} holds no subcircuit {name}")
    return found[1].split()


def lef_area(path, name):
    if not Path(path).is_file():
        raise BladeError(f"{path} is missing: {name} is not built (make builds every cell)")
    found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(path).read_text())
    if not found:
        raise BladeError(f"{path} gives no SIZE for {name}")
    return round(float(found[1]) * float(found[2]), 6)


def built_cell(name, root):
    spec = library.spec(name)
    area = lef_area(root / library.VIEWS / name / f"{name}.lef", name)
    if spec.kind in ("tap", "fill"):
        return Cell(spec, None, [], area)
    netlist = measure.extracted_netlist(name, root)
    ports = subckt_ports(netlist, name)
    if set(ports) != set(spec.ports):
        raise BladeError(f"{netlist} has ports {' '.join(ports)}, and {name} has {' '.join(spec.ports)}")
    return Cell(spec, netlist, ports, area)


def deck(cell, corner, levels, nodes=None):
    """The cell with a source on each input at its starting level, a load on Y, and node sets for its inner state."""
    lines = [f"* {cell.name} at {corner.name}", spice.header(corner), f".include {cell.netlist.resolve()}",
             "vdd vdd 0 {vdd}"]
    lines += [f"v_{pin.lower()} {pin.lower()} 0 pwl(0 {levels[pin] * corner.vdd:.6g} 1 {levels[pin] * corner.vdd:.6g})"
              for pin in cell.pins]
    wiring = {port: {"VDD": "vdd", "VSS": "0"}.get(port, port.lower()) for port in cell.ports}
    lines += [f"xdut {' '.join(wiring[port] for port in cell.ports)} {cell.name}", "cload y 0 1f"]
    if nodes:
        lines.append(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in nodes.items()))
    return "\n".join([*lines, ".end", ""])


def sources(cell, corner, edges, levels):
    """alter commands that hold every input at its level and move those in edges: {pin: [(start ns, ramp ns, to level)]}."""
    commands = []
    for pin in cell.pins:
        level = levels[pin]
        points = [(0, level * corner.vdd)]
        for start, ramp, to in sorted(edges.get(pin, [])):
            points += [(start, level * corner.vdd), (start + ramp, to * corner.vdd)]
            level = to
        points.append((max(t for t, _ in points) + 1, level * corner.vdd))
        commands.append(f"alter @v_{pin.lower()}[pwl] = {pwl(points)}")
    return commands


class Runner:
    """Runs of one table in one session, with the cell, corner and arc named in every message."""

    def __init__(self, cell, corner, where, levels, nodes, folder):
        self.cell, self.corner, self.where, self.vdd = cell, corner, where, corner.vdd
        self.session = Session(deck(cell, corner, levels, nodes), folder, where)

    @property
    def runs(self):
        return self.session.runs

    def run(self, edges, levels, load, stop, step, measures, point, complete=True):
        commands = [*sources(self.cell, self.corner, edges, levels), f"alter cload = {load * 1e-12:.6g}",
                    f"tran {ns(step)} {ns(stop)}", *(f"meas tran {name} {line}" for name, line in measures.items()),
                    *(f"print {name}" for name in measures), "destroy all"]
        self.session.runs += 1
        found = self.session.ask(commands)
        if complete and (missing := [name for name in measures if name not in found]):
            raise BladeError(f"{self.where} at {point}: ngspice measured no {', '.join(missing)}; "
                             f"see {self.session.folder / 'session.log'}")
        return found

    def close(self):
        self.session.close()


def level_checks(node, at, volts, vdd):
    """A measure of the node at a time, checked later against the rail that it must be near."""
    return {f"lvl_{node.replace('.', '_')}": f"find v({node}) at={ns(at)}"}, (node, volts, vdd)


def check_level(found, node, volts, vdd, where, moment):
    value = found[f"lvl_{node.replace('.', '_')}"]
    if abs(value - volts) > LEVEL_BAND * vdd:
        raise BladeError(f"{where}: {node} is at {value:.3f} V {moment}, not near {volts:.3f} V")


# ONE EDGE

def edge_measures(pin, rising_in, rising_out, vdd, start, stop):
    """Delay from the input's 50% to Y's 50%, Y's 20% and 80% points, and the supply's charge over the run."""
    into, out = ("rise", "rise") if rising_in else ("fall", "fall")
    out = "rise" if rising_out else "fall"
    return {
        "delay": f"trig v({pin.lower()}) val={vdd / 2:.6g} {into}=1 targ v(y) val={vdd / 2:.6g} {out}=1",
        "lower": f"when v(y)={SLEW_LOW * vdd:.6g} {out}=1",
        "upper": f"when v(y)={SLEW_HIGH * vdd:.6g} {out}=1",
        "charge": f"integ i(vdd) from={ns(start)} to={ns(stop)}",
        "standing": f"find i(vdd) at={ns(start - 0.001)}",
        "input_charge": f"integ i(v_{pin.lower()}) from={ns(start)} to={ns(stop)}",
    }


def edge_figures(found, rising_out, vdd, load, start, stop):
    """(delay, slew, internal energy, input charge) in ns, ns, pJ and pC."""
    slew = abs(found["upper"] - found["lower"]) * 1e9
    supplied = -vdd * found["charge"] + vdd * found["standing"] * (stop - start) * 1e-9
    load_energy = load * 1e-12 * vdd ** 2 if rising_out else 0.0
    return found["delay"] * 1e9, slew, (supplied - load_energy) * 1e12, abs(found["input_charge"]) * 1e12


class Edge:
    """Runs in which one input moves and Y answers, from a state that the inputs and node sets fix."""

    def __init__(self, runner, pin, rising, levels, start_state, end_y):
        self.runner, self.pin, self.rising, self.levels = runner, pin, rising, levels
        self.start_state, self.end_y = start_state, end_y

    def at(self, slew, load, point):
        runner, vdd, corner = self.runner, self.runner.vdd, self.runner.corner
        ramp = slew * FULL_RAMP
        for longer in range(LONGER_RUNS + 1):
            stop = EDGE_START + ramp + settle(corner, load) * 3 ** longer
            measures = edge_measures(self.pin, self.rising, self.end_y == 1, vdd, EDGE_START, stop)
            checks = []
            for node, level in self.start_state.items():
                extra, check = level_checks(node, EDGE_START - 0.001, level * vdd, vdd)
                measures |= extra
                checks.append(check)
            measures["final"] = f"find v(y) at={ns(stop - 0.001)}"
            found = runner.run({self.pin: [(EDGE_START, ramp, int(self.rising))]}, self.levels, load, stop,
                               time_step(ramp, load), measures, point, complete=False)
            for node, volts, _ in checks:
                if f"lvl_{node.replace('.', '_')}" in found:
                    check_level(found, node, volts, vdd, f"{runner.where} at {point}", "before the edge")
            settled = "final" in found and abs(found["final"] - self.end_y * vdd) <= LEVEL_BAND * vdd
            if settled and all(name in found for name in measures):
                return edge_figures(found, self.end_y == 1, vdd, load, EDGE_START, stop)
        missing = [name for name in measures if name not in found]
        raise BladeError(f"{runner.where} at {point}: Y had not settled at {self.end_y * vdd:.3f} V "
                         f"{stop:.3g} ns after the start" + (f" (no {', '.join(missing)})" if missing else "")
                         + f"; see {runner.session.folder / 'session.log'}")


def grid(function, where, axes):
    """A table of function(slew, load, point) over the corner's index, with each figure checked finite."""
    tables = None
    for row, slew in enumerate(axes.slews):
        for column, load in enumerate(axes.loads):
            figures = function(slew, load, f"slew {slew} ns, load {load} pF")
            if tables is None:
                tables = [[[None] * len(axes.loads) for _ in axes.slews] for _ in figures]
            for table, figure in zip(tables, figures):
                if not math.isfinite(figure):
                    raise BladeError(f"{where} at slew {slew} ns, load {load} pF: a figure is {figure}")
                table[row][column] = figure
    return tables


# DOMINO TABLES

def domino_start(cell, corner, clock, data):
    """Levels of every input, and the node sets of X and Y that the state needs."""
    levels = data | {"CLK": clock}
    evaluated = clock and holds(cell.spec.function, data)
    x, y = (0, 1) if evaluated else (1, 0)
    return levels, {"xdut.x": x, "y": y}


def data_arc(cell, corner, pin, folder, axes=None):
    """Y rising as pin rises with CLK high, the side inputs at their slowest sensitising levels, over the corner's
    index or the given axes."""
    where = f"{cell.name} at {corner.name}, {pin} to Y"
    candidates = sensitising(cell.spec, pin)
    levels, state = domino_start(cell, corner, 1, {name: 0 for name in cell.spec.inputs})
    runner = Runner(cell, corner, where, levels, {node: level * corner.vdd for node, level in state.items()}, folder)
    try:
        def edge(sides):
            data = {name: 0 for name in cell.spec.inputs} | sides | {pin: 0}
            return Edge(runner, pin, True, data | {"CLK": 1}, {"xdut.x": 1, "y": 0}, 1)

        sides = pick(candidates, edge, where, index(corner, "domino"))
        tables = grid(lambda slew, load, point: edge(sides).at(slew, load, point), where, axes or index(corner, "domino"))
        return {"related": pin, "timing_type": "combinational", "timing_sense": "positive_unate",
                "cell_rise": tables[0], "rise_transition": tables[1], "rise_power": tables[2],
                "sides": sides, "runs": runner.runs}
    finally:
        runner.close()


def pick(candidates, edge, where, axes):
    """The slowest candidate at the index's pick point; the only one needs no run."""
    if not candidates:
        raise BladeError(f"{where}: no levels of the other inputs let this input decide Y")
    if len(candidates) == 1:
        return candidates[0]
    delays = [edge(candidate).at(*axes.pick, f"side state {when(candidate)}")[0] for candidate in candidates]
    return slowest(candidates, delays)


def clock_arc(cell, corner, rising, folder, axes=None):
    """CLK rise to Y rise with the data already high (evaluate), or CLK fall to Y fall (precharge), over the corner's
    index or the given axes."""
    where = f"{cell.name} at {corner.name}, CLK {'rise' if rising else 'fall'} to Y"
    # Precharge is slowest with the most of X's pull-down joined to it, evaluation with the fewest inputs high.
    candidates = fewest_high(cell.spec)
    if not rising:
        every = {pin: 1 for pin in cell.spec.inputs}
        candidates = [every, *(levels for levels in candidates if levels != every)]
    levels, state = domino_start(cell, corner, int(not rising), candidates[0])
    runner = Runner(cell, corner, where, levels, {node: level * corner.vdd for node, level in state.items()}, folder)
    try:
        def edge(data):
            start = {"xdut.x": 1, "y": 0} if rising else {"xdut.x": 0, "y": 1}
            return Edge(runner, "CLK", rising, data | {"CLK": int(not rising)}, start, int(rising))

        data = pick(candidates, edge, where, index(corner, "domino"))
        tables = grid(lambda slew, load, point: edge(data).at(slew, load, point), where, axes or index(corner, "domino"))
        edge_word = "rise" if rising else "fall"
        return {"related": "CLK", "timing_type": "rising_edge" if rising else "falling_edge",
                f"cell_{edge_word}": tables[0], f"{edge_word}_transition": tables[1], f"{edge_word}_power": tables[2],
                "sides": data, "runs": runner.runs}
    finally:
        runner.close()


def quiet_power(cell, corner, pin, folder):
    """Energy and charge of an input edge that moves no output: a data input with CLK low, CLK with the data low."""
    where = f"{cell.name} at {corner.name}, {pin} with Y still"
    data = {name: 0 for name in cell.spec.inputs}
    levels = data | {"CLK": 0}
    runner = Runner(cell, corner, where, levels, {"xdut.x": corner.vdd, "y": 0.0}, folder)
    try:
        rise, fall, charges = [], [], []
        light = index(corner, "domino").loads[0]
        for slew in index(corner, "domino").slews:
            ramp = slew * FULL_RAMP
            middle = EDGE_START + ramp + settle(corner, light)
            stop = middle + ramp + settle(corner, light)
            measures = {
                "rise_charge": f"integ i(vdd) from={ns(EDGE_START)} to={ns(middle)}",
                "fall_charge": f"integ i(vdd) from={ns(middle)} to={ns(stop)}",
                "standing": f"find i(vdd) at={ns(EDGE_START - 0.001)}",
                "in_rise": f"integ i(v_{pin.lower()}) from={ns(EDGE_START)} to={ns(middle)}",
                "in_fall": f"integ i(v_{pin.lower()}) from={ns(middle)} to={ns(stop)}",
                "y_most": f"max v(y) from=0 to={ns(stop)}",
                "x_end": f"find v(xdut.x) at={ns(stop - 0.001)}",
            }
            point = f"slew {slew} ns"
            found = runner.run({pin: [(EDGE_START, ramp, 1), (middle, ramp, 0)]}, levels, light, stop,
                               min(ramp / 10, stop / 50), measures, point)
            # X may share its charge with an inner node for a while (DOM_AND2's N1 as A rises), but must end high
            if found["y_most"] > LEVEL_BAND * corner.vdd or found["x_end"] < (1 - LEVEL_BAND) * corner.vdd:
                raise BladeError(f"{where} at {point}: Y rose to {found['y_most']:.3f} V or X ended at "
                                 f"{found['x_end']:.3f} V, so the edge was not quiet")
            standing = corner.vdd * found["standing"] * 1e-9
            rise.append((-corner.vdd * found["rise_charge"] + standing * (middle - EDGE_START)) * 1e12)
            fall.append((-corner.vdd * found["fall_charge"] + standing * (stop - middle)) * 1e12)
            charges.append((abs(found["in_rise"]), abs(found["in_fall"])))
        # pin capacitance from the fastest edge, as charge over swing
        capacitance = [charge / corner.vdd * 1e12 for charge in charges[0]]
        condition = "!CLK" if pin != "CLK" else when(data)
        return {"pin": pin, "when": condition, "rise_power": rise, "fall_power": fall,
                "rise_capacitance": capacitance[0], "fall_capacitance": capacitance[1], "runs": runner.runs}
    finally:
        runner.close()


# CONSTRAINT SEARCH

def search(works, start, step, where, resolution=RESOLUTION_NS):
    """The least separation at which works(separation) is not negative, works rising with the separation.

    From start the step doubles until the two ends of a bracket are found, then the bracket is halved down to
    the resolution. The answer lies on the working side. Both stages are bounded by a count of runs.
    """
    runs = 0

    def value(separation):
        nonlocal runs
        runs += 1
        if runs > MOST_RUNS:
            raise BladeError(f"{where}: the search did not settle within {MOST_RUNS} runs")
        figure = works(separation)
        if not math.isfinite(figure):
            raise BladeError(f"{where}: the run at {separation * 1e3:.1f} ps gave {figure}")
        return figure

    # bracket
    first = value(start)
    direction = -1 if first >= 0 else 1
    low, high = (None, start) if first >= 0 else (start, None)
    for widening in range(MOST_WIDENINGS + 1):
        if low is not None and high is not None:
            break
        if widening == MOST_WIDENINGS:
            end = "works" if high is not None else "fails"
            raise BladeError(f"{where}: no bracket; the cell {end} at every separation from {start * 1e3:.1f} ps "
                             f"to {(start + direction * step * (2 ** widening - 1)) * 1e3:.1f} ps")
        separation = start + direction * step * (2 ** (widening + 1) - 1)
        if value(separation) >= 0:
            high = separation
        else:
            low = separation

    # Y either holds or flips once the keeper lets go, so the figure is close to a step and halving beats a secant.
    while high - low > resolution:
        middle = (low + high) / 2
        if value(middle) >= 0:
            high = middle
        else:
            low = middle
    return high, runs


def predict(table, row, column, previous, slews):
    """A start for the search at (row, column) from the answers already in the table, and whether it stands on two
    of them: the neighbour's answer moved along the line through it and the one before, as a secant would."""
    if previous is None:
        return 0.0, False
    last_row, last_column = previous
    known = table[last_row][last_column]
    if row == last_row and row > 0:
        # the row above holds this point, and the step from the last point along this row
        return table[row - 1][column] + known - table[row - 1][last_column], True
    if row == last_row:
        behind = last_column - (column - last_column)
        if 0 <= behind < len(slews) and table[row][behind] is not None:
            slope = (known - table[row][behind]) / (slews[last_column] - slews[behind])
            return known + slope * (slews[column] - slews[last_column]), True
        return known, False
    if row >= 2:
        slope = (known - table[row - 2][column]) / (slews[row - 1] - slews[row - 2])
        return known + slope * (slews[row] - slews[row - 1]), False
    return known, False


def snake(rows, columns):
    """Table points in an order in which each follows its neighbour."""
    return [(row, column) for row in range(rows)
            for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))]


def place(edges):
    """Shift edges given by their 50% times so that the first ramp starts at EDGE_START: {pin: (middle, ramp, to)}."""
    earliest = min(middle - ramp / 2 for middle, ramp, _ in edges.values())
    shift = EDGE_START - earliest
    return {pin: [(middle - ramp / 2 + shift, ramp, to)] for pin, (middle, ramp, to) in edges.items()}, shift


def alike(first, second):
    """Whether two data arcs agree in every entry of their delay and slew tables within ALIKE_SHARE or ALIKE_NS."""
    for key in ("cell_rise", "rise_transition"):
        if key not in first or key not in second:
            raise BladeError(f"an arc to compare has no {key}")
        shapes = [(len(table), *{len(row) for row in table}) for table in (first[key], second[key])]
        if shapes[0] != shapes[1] or len(shapes[0]) != 2:
            raise BladeError(f"the {key} tables to compare are {' and '.join(' by '.join(map(str, shape)) for shape in shapes)}")
        for a, b in zip(sum(first[key], []), sum(second[key], [])):
            if not (math.isfinite(a) and math.isfinite(b)):
                raise BladeError(f"a {key} table to compare holds {a} or {b}")
            if abs(a - b) > max(ALIKE_SHARE * max(abs(a), abs(b)), ALIKE_NS):
                return False
    return True


def constraint(cell, corner, pin, kind, folder, shared=None):
    """One 4 by 4 constraint table of a data pin against CLK, by a warm-started search at each point.

    shared is the table of an input whose arcs are alike. It serves for this one too where this input's answer at the
    check point lies within SHARED_SLACK of it, and otherwise the whole table is searched.
    """
    where = f"{cell.name} at {corner.name}, {kind} of {pin}"
    sides = sensitising(cell.spec, pin)
    if len(sides) != 1:
        raise BladeError(f"{where}: {len(sides)} side states let {pin} decide Y; the search needs exactly one")
    data = {name: 0 for name in cell.spec.inputs} | sides[0]
    vdd = corner.vdd
    if kind == "setup_falling":
        levels = data | {pin: 0, "CLK": 1}
        start_state = {"xdut.x": 1, "y": 0}
    else:
        levels = data | {pin: 1, "CLK": 0}
        start_state = {"xdut.x": 1, "y": 0}
    runner = Runner(cell, corner, where, levels, {node: level * vdd for node, level in start_state.items()}, folder)
    axes = index(corner, "domino")
    light = axes.loads[0]
    settle_light = settle(corner, light)
    references = {}

    def reference(related):
        """CLK to Y with the data held high, the delay that hold_rising allows to be pushed out."""
        if related not in references:
            edge = Edge(runner, "CLK", True, levels, start_state, 1)
            references[related] = edge.at(related, light, f"related slew {related} ns, data held")[0]
        return references[related]

    def trial(separation, constrained, related, point):
        data_ramp, clock_ramp = constrained * FULL_RAMP, related * FULL_RAMP
        if kind == "setup_rising":        # data falls, CLK rises after it
            edges, shift = place({pin: (0.0, data_ramp, 0), "CLK": (separation, clock_ramp, 1)})
        elif kind == "hold_rising":       # CLK rises, data falls after it
            edges, shift = place({"CLK": (0.0, clock_ramp, 1), pin: (separation, data_ramp, 0)})
        else:                             # data rises, CLK falls after it
            edges, shift = place({pin: (0.0, data_ramp, 1), "CLK": (separation, clock_ramp, 0)})
        clock_middle = (separation if kind != "hold_rising" else 0.0) + shift
        last = max(start + ramp for pulses in edges.values() for start, ramp, _ in pulses)
        measures = {}
        if kind == "hold_rising":
            limit = clock_middle + HOLD_PUSH_OUT * reference(related)
            stop = max(last, limit) + settle_light
            measures["crossed"] = f"when v(y)={vdd / 2:.6g} rise=1"
        else:
            stop = last + settle_light + (reference(related) if kind == "setup_rising" else 0)
        measures["peak"] = f"max v(y) from=0 to={ns(stop)}"
        measures["final"] = f"find v(y) at={ns(stop - 0.001)}"
        extra, check = level_checks("xdut.x", EDGE_START - 0.001, vdd, vdd)
        measures |= extra
        found = runner.run(edges, levels, light, stop, min(max(data_ramp, clock_ramp) / 20, MOST_STEP_NS), measures, point,
                           complete=False)
        if missing := [name for name in measures if name not in found and name != "crossed"]:
            raise BladeError(f"{where} at {point}: ngspice measured no {', '.join(missing)}; "
                             f"see {runner.session.folder / 'session.log'}")
        check_level(found, *check[:2], vdd, f"{where} at {point}", "before the edges")
        if kind == "setup_rising":
            return SETUP_GLITCH - found["peak"] / vdd
        if kind == "hold_rising":
            # Y must cross half VDD by the limit, and end high; a Y that never crosses fails by the whole limit
            crossed = found["crossed"] * 1e9 if "crossed" in found else stop
            return min((limit - crossed) / (limit - clock_middle), found["final"] / vdd - (1 - LEVEL_BAND))
        return found["peak"] / vdd - FALLING_PEAK

    edge = "rise_constraint" if kind == "setup_falling" else "fall_constraint"
    try:
        if shared:
            row, column = CHECK_POINT
            constrained, related = axes.constraint[row], axes.constraint[column]
            point = f"constrained slew {constrained} ns, related slew {related} ns"
            resolution = max(RESOLUTION_NS, RESOLUTION_SHARE * max(constrained, related) * FULL_RAMP)
            answer, _ = search(lambda separation: trial(separation, constrained, related, point), shared[1][row][column],
                               resolution, f"{where} at {point}", resolution)
            if abs(answer - shared[1][row][column]) <= SHARED_SLACK * resolution:
                return {"pin": pin, "related": "CLK", "timing_type": kind, edge: shared[1], "runs": runner.runs,
                        "shared_from": shared[0], "check": answer}
        table = [[None] * len(axes.constraint) for _ in axes.constraint]
        previous, counts, misses = None, [], []
        for row, column in snake(len(axes.constraint), len(axes.constraint)):
            constrained, related = axes.constraint[row], axes.constraint[column]
            point = f"constrained slew {constrained} ns, related slew {related} ns"
            start, _ = predict(table, row, column, previous, axes.constraint)
            # Slow edges need no finer answer than a share of their ramp, which signoff's own margins also allow.
            resolution = max(RESOLUTION_NS, RESOLUTION_SHARE * max(constrained, related) * FULL_RAMP)
            step = FIRST_STEP_NS if previous is None else max(resolution, abs(miss) / 2)
            answer, runs = search(lambda separation: trial(separation, constrained, related, point), start, step,
                                  f"{where} at {point}", resolution)
            table[row][column] = answer
            previous = (row, column)
            counts.append(runs)
            miss = answer - start
            misses.append(round(miss * 1e3, 1))
        return {"pin": pin, "related": "CLK", "timing_type": kind, edge: table, "runs": runner.runs,
                "search_runs": counts, "misses_ps": misses}
    finally:
        runner.close()


# STATIC TABLES

def static_arc(cell, corner, pin, folder, axes=None):
    """An inverting input: Y falls as the input rises and rises as it falls, both in one run at each point, over the
    corner's index or the given axes."""
    where = f"{cell.name} at {corner.name}, {pin} to Y"
    levels = {pin: 0}
    runner = Runner(cell, corner, where, levels, None, folder)
    vdd = corner.vdd
    try:
        def both(slew, load, point):
            ramp = slew * FULL_RAMP
            middle = EDGE_START + ramp + settle(corner, load)
            stop = middle + ramp + settle(corner, load)
            measures = {}
            for prefix, start, end, rising in (("f", EDGE_START, middle, True), ("r", middle, stop, False)):
                measures |= {f"{prefix}_{key}": line for key, line in edge_measures(pin, rising, not rising, vdd, start, end).items()}
            measures["mid"] = f"find v(y) at={ns(middle - 0.001)}"
            measures["end"] = f"find v(y) at={ns(stop - 0.001)}"
            found = runner.run({pin: [(EDGE_START, ramp, 1), (middle, ramp, 0)]}, levels, load, stop,
                               time_step(ramp, load), measures, point)
            if found["mid"] > LEVEL_BAND * vdd or found["end"] < (1 - LEVEL_BAND) * vdd:
                raise BladeError(f"{where} at {point}: Y had not settled before each edge's end "
                                 f"({found['mid']:.3f} V, {found['end']:.3f} V)")
            fall = edge_figures({key[2:]: value for key, value in found.items() if key.startswith("f_")},
                                False, vdd, load, EDGE_START, middle)
            rise = edge_figures({key[2:]: value for key, value in found.items() if key.startswith("r_")},
                                True, vdd, load, middle, stop)
            return (*fall, *rise)

        tables = grid(both, where, axes or index(corner, "static"))
        return {"related": pin, "timing_type": "combinational", "timing_sense": "negative_unate",
                "cell_fall": tables[0], "fall_transition": tables[1], "fall_power": tables[2],
                "cell_rise": tables[4], "rise_transition": tables[5], "rise_power": tables[6],
                "rise_capacitance": tables[3][0][0] / vdd, "fall_capacitance": tables[7][0][0] / vdd,
                "runs": runner.runs}
    finally:
        runner.close()


# LEAKAGE

def leakage_states(spec):
    """(when, input levels, X and Y levels) of each state: CLK low with every data vector, and CLK high with every
    vector, split by Y where the function is false, since Y then holds either level."""
    if spec.kind == "static":
        return [(when(levels), levels, {"y": int(holds(spec.function, levels))}) for levels in vectors(spec.inputs)]
    states = []
    for data in vectors(spec.inputs):
        states.append((when(data | {"CLK": 0}), data | {"CLK": 0}, {"xdut.x": 1, "y": 0}))
    for data in vectors(spec.inputs):
        if holds(spec.function, data):
            states.append((when(data | {"CLK": 1}), data | {"CLK": 1}, {"xdut.x": 0, "y": 1}))
        else:
            for y in (0, 1):
                states.append((when(data | {"CLK": 1}, ("Y", y)), data | {"CLK": 1}, {"xdut.x": 1 - y, "y": y}))
    return states


def state_kind(spec, levels, nodes):
    """precharge, eval-idle, evaluated or discharged for a domino state; static for a static cell's."""
    if spec.kind == "static":
        return "static"
    if not levels["CLK"]:
        return "precharge"
    if holds(spec.function, levels):
        return "evaluated"
    return "discharged" if nodes["y"] else "eval-idle"


def standing_power(cell, corner, folder):
    """Each state's static power from VDD and from all sources, and the X and Y levels it settled at, one instance a
    state in one operating point. A state that settles more than a tenth of VDD from its levels stops."""
    where = f"{cell.name} at {corner.name}, leakage"
    states = leakage_states(cell.spec)
    lines = [f"* {cell.name} leakage at {corner.name}", spice.header(corner), f".include {cell.netlist.resolve()}"]
    prints = []
    for number, (_, levels, nodes) in enumerate(states):
        prefix = f"s{number}"
        wiring = {port: {"VDD": f"{prefix}_vdd", "VSS": "0"}.get(port, f"{prefix}_{port.lower()}") for port in cell.ports}
        lines.append(f"v{prefix}_vdd {prefix}_vdd 0 {corner.vdd}")
        lines += [f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 {levels[pin] * corner.vdd:.6g}" for pin in cell.pins]
        lines.append(f"x{prefix} {' '.join(wiring[port] for port in cell.ports)} {cell.name}")
        sets = {(f"x{prefix}.x" if node == "xdut.x" else f"{prefix}_y"): level * corner.vdd for node, level in nodes.items()}
        lines.append(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in sets.items()))
        supply = f"- {corner.vdd} * i(v{prefix}_vdd)"
        inputs = [f"- {levels[pin] * corner.vdd:.6g} * i(v{prefix}_{pin.lower()})" for pin in cell.pins]
        prints += [f"let power{number} = {' '.join([supply, *inputs])}", f"print power{number}",
                   f"let supply{number} = {supply}", f"print supply{number}"]
        prints += [f"let level{number}_{k} = v({node})" for k, node in enumerate(sets)]
        prints += [f"print level{number}_{k}" for k in range(len(sets))]
    lines += [".control", "op", *prints, "quit", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), folder, "leakage")
    found = {name.lower(): float(value) for name, value in PRINTED.findall(text)}
    result = []
    for number, (condition, levels, nodes) in enumerate(states):
        settled = {}
        for k, (node, level) in enumerate(nodes.items()):
            volts = found.get(f"level{number}_{k}")
            if volts is None or abs(volts - level * corner.vdd) > LEVEL_BAND * corner.vdd:
                raise BladeError(f"{where}: state {condition} settled with {node} at {volts} V, not {level * corner.vdd:.3f} V")
            settled["x" if node == "xdut.x" else node] = volts
        power, supply = found.get(f"power{number}"), found.get(f"supply{number}")
        for figure in (power, supply):
            if figure is None or not math.isfinite(figure) or figure <= 0:
                raise BladeError(f"{where}: state {condition} has no positive static power ({figure})")
        result.append({"when": condition, "kind": state_kind(cell.spec, levels, nodes), "levels": levels,
                       "settled": settled, "vdd_pw": supply * 1e12, "all_pw": power * 1e12})
    return result


def leakage(cell, corner, folder):
    """Static power of each state from all sources, as Liberty gives it."""
    return [{"when": state["when"], "value": state["all_pw"]} for state in standing_power(cell, corner, folder)]


# THE WHOLE CORNER

@dataclasses.dataclass
class Job:
    cell: str
    name: str
    function: object
    arguments: tuple


def jobs(cell, corner, folder):
    """The first round: every table, but the constraints of a parallel network's data inputs after the first."""
    here = folder / cell.name
    if cell.spec.kind in ("tap", "fill"):
        return []
    if cell.spec.kind == "static":
        found = [Job(cell.name, f"{pin} arc", static_arc, (cell, corner, pin, here / f"arc_{pin}")) for pin in cell.pins]
    else:
        # Only the inputs of a parallel network can be alike, so a series network's are all searched at once.
        searched = cell.spec.inputs[:1] if cell.spec.pdn == "parallel" else cell.spec.inputs
        found = [Job(cell.name, f"{pin} arc", data_arc, (cell, corner, pin, here / f"arc_{pin}")) for pin in cell.spec.inputs]
        found += [Job(cell.name, f"CLK {edge}", clock_arc, (cell, corner, edge == "rise", here / f"clk_{edge}"))
                  for edge in ("rise", "fall")]
        found += [Job(cell.name, f"{kind} {pin}", constraint, (cell, corner, pin, kind, here / f"{kind}_{pin}"))
                  for pin in searched for kind in CONSTRAINTS]
        found += [Job(cell.name, f"{pin} quiet", quiet_power, (cell, corner, pin, here / f"quiet_{pin}")) for pin in cell.pins]
    found.append(Job(cell.name, "leakage", leakage, (cell, corner, here / "leakage")))
    return found


def later_jobs(cell, corner, folder, parts):
    """The second round: the constraints of the other data inputs, shared with the first where their arcs are alike."""
    if cell.spec.kind != "domino" or cell.spec.pdn != "parallel":
        return []
    first, here = cell.spec.inputs[0], folder / cell.name
    found = []
    for pin in cell.spec.inputs[1:]:
        same = alike(parts[f"{first} arc"], parts[f"{pin} arc"])
        for kind in CONSTRAINTS:
            reference = parts[f"{kind} {first}"]
            shared = (first, reference["rise_constraint" if kind == "setup_falling" else "fall_constraint"]) if same else None
            found.append(Job(cell.name, f"{kind} {pin}", constraint, (cell, corner, pin, kind, here / f"{kind}_{pin}", shared)))
    return found


def assemble(cell, parts, corner):
    """The results of one cell, as the Liberty writer takes them."""
    spec = cell.spec
    if spec.kind in ("tap", "fill"):
        return {"name": cell.name, "kind": "physical", "area": cell.area}
    axes = index(corner, spec.kind)
    states = parts["leakage"]
    found = {"name": cell.name, "kind": spec.kind, "area": cell.area, "function": spec.function,
             "index": {"slew": list(axes.slews), "load": list(axes.loads)},
             "inputs": {}, "output": {"name": "Y", "max_capacitance": axes.loads[-1]}, "arcs": [], "constraints": [],
             "input_power": {}, "leakage": states, "cell_leakage_power": worst_leakage(states)["value"]}
    strip = ("runs", "sides", "search_runs", "misses_ps", "shared_from", "check", "rise_capacitance", "fall_capacitance")
    if spec.kind == "static":
        for pin in spec.inputs:
            arc = parts[f"{pin} arc"]
            found["arcs"].append({key: value for key, value in arc.items() if key not in strip})
            found["inputs"][pin] = capacitances(arc)
        return found
    found["clock"] = "CLK"
    for pin in spec.inputs:
        found["arcs"].append({key: value for key, value in parts[f"{pin} arc"].items() if key not in strip})
    # OpenSTA 3.1 takes the edge that opens a latch's data arcs from the first clock arc on Y, so precharge goes first.
    for edge in ("fall", "rise"):
        found["arcs"].append({key: value for key, value in parts[f"CLK {edge}"].items() if key not in strip})
    for pin in spec.inputs:
        for kind in CONSTRAINTS:
            found["constraints"].append({key: value for key, value in parts[f"{kind} {pin}"].items() if key not in strip})
    for pin in cell.pins:
        quiet = parts[f"{pin} quiet"]
        found["inputs"][pin] = capacitances(quiet)
        found["input_power"][pin] = [{"when": quiet["when"], "rise_power": quiet["rise_power"],
                                      "fall_power": quiet["fall_power"]}]
    return found


def capacitances(part):
    rise, fall = part["rise_capacitance"], part["fall_capacitance"]
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def characterise(names, corner, folder, workers, show=print):
    """Every job of every cell at one corner on a pool of workers, and the results as the Liberty writer takes them."""
    root = library.root()
    cells = [built_cell(name, root) for name in names]
    started, parts, progress = time.time(), {}, {"done": 0, "runs": 0, "tables": 0}

    def pool_run(work):
        progress["tables"] += len(work)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {pool.submit(job.function, *job.arguments): job for job in work}
            try:
                for future in concurrent.futures.as_completed(futures):
                    job = futures[future]
                    result = future.result()
                    parts.setdefault(job.cell, {})[job.name] = result
                    count = result.get("runs", 1) if isinstance(result, dict) else 1
                    progress["done"] += 1
                    progress["runs"] += count
                    shared = f" (as {result['shared_from']})" if isinstance(result, dict) and "shared_from" in result else ""
                    show(f"{corner.name:8} {job.cell:12} {job.name + shared:28} {count:4} runs   tables "
                         f"{progress['done']}/{progress['tables']}, runs {progress['runs']}, {time.time() - started:.0f} s")
            except BaseException:
                for other in futures:
                    other.cancel()
                raise

    pool_run([job for cell in cells for job in jobs(cell, corner, folder)])
    pool_run([job for cell in cells for job in later_jobs(cell, corner, folder, parts.get(cell.name, {}))])
    runs = progress["runs"]
    constraint = index(corner, "domino").constraint
    cells_done = [assemble(cell, parts.get(cell.name, {}), corner) for cell in cells]
    return {"library": library_name(corner), "corner": dataclasses.asdict(corner), "cells": cells_done,
            "index": {"constrained": list(constraint), "related": list(constraint)},
            "runs": runs, "seconds": round(time.time() - started, 1), "workers": workers}


# LIBERTY FILES

LIBRARY_FOLDER = "build/lib"


def workspace(root, out):
    """The folder of the results and run folders, and that of the Verilog models. A run into build/lib keeps them
    in build/char and beside the views, where make update and signoff find them; a trial elsewhere keeps them
    inside its own folder, so that it never overwrites the library's."""
    if Path(out).resolve() == (root / LIBRARY_FOLDER).resolve():
        return root / "build" / "char", root / library.VIEWS
    return Path(out) / "char", Path(out)


def run(names, chosen, root, out, workers, show=print):
    """Characterise every corner, then write each corner's Liberty and the Verilog models. Nothing is written into out
    unless every corner is done."""
    folder, _ = workspace(root, out)
    timings = []

    def characterised():
        for corner in chosen:
            results = characterise(names, corner, folder / corner.name, workers, show)
            results["made_by"] = "blade char " + " ".join(f"--corner {corner.name}" for corner in chosen)
            path = folder / f"{corner.name}.json"
            path.write_text(json.dumps(results, indent=1))
            yield path, results
            timings.append((corner.name, results["seconds"], results["runs"]))
            show(f"corner {corner.name} done in {results['seconds']:.0f} s, {results['runs']} runs")

    write_views(characterised(), root, out, show)
    return timings


def rewrite(chosen, root, out, show=print):
    """The Liberty files and the Verilog models from the results that a full run stored, with no simulation. Every
    results file is read before anything is written."""
    folder, _ = workspace(root, out)
    stored = []
    for corner in chosen:
        path = folder / f"{corner.name}.json"
        stored.append((path, stored_results(path, corner, root)))
    first_path, first = stored[0]
    for path, results in stored[1:]:
        if cell_names(results) != cell_names(first):
            raise BladeError(f"{path.relative_to(root)} holds the cells {', '.join(cell_names(results))}, and "
                             f"{first_path.relative_to(root)} holds {', '.join(cell_names(first))}")
    write_views(stored, root, out, show)


def stored_results(path, corner, root):
    shown = path.relative_to(root)
    if not path.is_file():
        raise BladeError(f"{shown} is missing: blade char without --rewrite characterises corner {corner.name} first")
    try:
        results = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BladeError(f"{shown} can't be read ({type(error).__name__}: {error})") from None
    if not isinstance(results, dict):
        raise BladeError(f"{shown} holds no characterisation results")
    if results.get("corner") != dataclasses.asdict(corner):
        raise BladeError(f"{shown} holds results of corner {results.get('corner')!r}, not of {corner.name} "
                         f"({dataclasses.asdict(corner)})")
    if results.get("library") != library_name(corner):
        raise BladeError(f"{shown} names the library {results.get('library')!r}, not {library_name(corner)}")
    cell_names(results, shown)
    return results


def cell_names(results, where="results"):
    cells = results.get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, dict) and isinstance(cell.get("name"), str) for cell in cells):
        raise BladeError(f"{where}: the cells are missing or have no names")
    return [cell["name"] for cell in cells]


def write_views(stored, root, out, show=print):
    """Write each corner's Liberty into build/char as its results come, then copy them all into out and write the
    Verilog models of the logic cells from the typical one. stored gives (results file, results) for each corner."""
    from . import liberty_writer, verilog

    folder, models = workspace(root, out)
    made = []
    for path, results in stored:
        staged = folder / f"{results.get('library')}.lib"
        try:
            liberty_writer.write(results, staged)
        except BladeError as error:
            raise BladeError(f"{path.relative_to(root)}: {error}") from None
        made.append((results["corner"]["name"], staged, results))
    out.mkdir(parents=True, exist_ok=True)
    for _, staged, _ in made:
        shutil.copyfile(staged, out / staged.name)
        show(f"wrote {(out / staged.name).relative_to(root)}")
    typical = next(((staged, results) for corner, staged, results in made if corner == "typ"), None)
    if typical:
        staged, results = typical
        for cell in results["cells"]:
            if cell.get("kind") in ("static", "domino"):
                name = cell["name"]
                path = models / name / f"{name}.v"
                verilog.write_model((out / staged.name).relative_to(root), name, path, MODEL_POINT, MODEL_CONSTRAINT_POINT)
                show(f"wrote {path.relative_to(root)}")
