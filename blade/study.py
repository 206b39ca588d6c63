import argparse
import copy
import csv
import dataclasses
import io
import itertools
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from . import library, netlist, sizes, sizing, speed, spice
from .errors import BladeError

# BENCH CONDITIONS
# The kit's trip points: delays from 50% to 50%, slews from 20% to 80%.
SLEW_SECONDS = 18.6e-12
RAMP_SECONDS = SLEW_SECONDS / 0.6
FANOUT = 4
X_WIRING_FARADS = 1.5e-15   # schematic stand-ins for the wiring that extraction adds
Y_WIRING_FARADS = 1.0e-15
GM_STEP_VOLTS = 0.005
KKEEPER = 0.1
CORNERS = ("typ", "slow")

KIT_LOAD = "sg13g2_inv_1"

STATE_LEVEL = 0.1   # a settled node lies within 10% of VDD of its rail
EXTRACT_LIMIT_SECONDS = 120

# The schematic runs slower than the extracted cell (1.27 against 1.21 times the kit gate for the first DOM_OR4), so every
# front point within this factor of a delay goal is built, extracted and measured before the choice is made.
SCHEMATIC_SLACK = 1.1
PROJECT_FOLDERS = ("layout", "cells", "benches", "lef", "signoff")


@dataclasses.dataclass(frozen=True)
class Subject:
    """A domino cell, the kit's nearest gate and the grid of the sweep. Every data input of both is timed, and the
    delay goals set the cell's slowest input against the kit gate's slowest."""
    cell: str
    kit_gate: str
    prefix: str             # of the kit gate's figures in benches/kit_compare.sp
    sites: int              # width goal of the drawn cell
    pdn_um: tuple
    minvp_w_um: tuple
    minvp_l_um: tuple
    minvn_w_um: tuple
    mpre_l_um: tuple

    @property
    def figure(self):
        return self.cell.lower()

    @property
    def inputs(self):
        return library.spec(self.cell).inputs


SUBJECTS = {
    "DOM_OR4": Subject("DOM_OR4", "sg13g2_or4_1", "or4", 9, pdn_um=(0.8, 0.9, 1.0, 1.05, 1.5, 2.0),
                       minvp_w_um=(0.93, 1.2, 1.35, 1.5, 1.8, 2.4, 3.0), minvp_l_um=(0.13, 0.15, 0.18), minvn_w_um=(0.5, 1.0),
                       mpre_l_um=(0.13, 0.18)),
    # MPRE's length moved neither delay nor leakage of DOM_OR4, so the series cell's sweep leaves it out.
    # A first sweep of 210 points put every front point at MINVP 0.13 um long and MINVN 0.5 um, with the extracted front
    # between MINVP 0.93 and 1.2 um, so this one leaves out the 0.18 um length and the 1.0 um MINVN and steps finer there.
    # MINVN stops at 0.3 um, because the layout macro fits no contact on a narrower strip (0.15 um stopped the build).
    "DOM_AND2": Subject("DOM_AND2", "sg13g2_and2_1", "and2", 8, pdn_um=(0.8, 1.0, 1.2, 1.3, 1.4, 1.55),
                        minvp_w_um=(0.6, 0.75, 0.85, 0.93, 1.05, 1.2, 1.35, 1.5, 1.8), minvp_l_um=(0.13, 0.15),
                        minvn_w_um=(0.3, 0.5), mpre_l_um=(0.13,)),
}


def subject_of(name):
    if name not in SUBJECTS:
        raise BladeError(f"the output-stage study has no set-up for {name}; it has {', '.join(SUBJECTS)}")
    return SUBJECTS[name]


@dataclasses.dataclass(frozen=True)
class Point:
    pdn: float
    minvp_w: float
    minvp_l: float
    minvn_w: float
    mpre_l: float

    @property
    def name(self):
        return f"pdn{self.pdn:g}_p{self.minvp_w:g}x{self.minvp_l:g}_n{self.minvn_w:g}_pre{self.mpre_l:g}"


def sweep(subject):
    return [Point(*values) for values in itertools.product(subject.pdn_um, subject.minvp_w_um, subject.minvp_l_um, subject.minvn_w_um,
                                                           subject.mpre_l_um)]


def point_sizes(base, point):
    trial = copy.deepcopy(base)
    devices = trial["devices"]
    devices["PDN"]["w"] = devices["MFOOT"]["w"] = point.pdn
    devices["MINVP"] = {"w": point.minvp_w, "l": point.minvp_l}
    devices["MINVN"]["w"] = point.minvn_w
    devices["MPRE"]["l"] = point.mpre_l
    return trial


# KIT CELLS

def kit_subckt(text, name):
    """One cell of the kit's CDL as ngspice reads it: the kit's transistors are subcircuits."""
    found = re.search(rf"(?ms)^\.SUBCKT {name} (.*?)^\.ENDS", text)
    if not found:
        raise BladeError(f"the kit's CDL has no cell {name}")
    lines = []
    for line in found[0].splitlines():
        if line.startswith("*"):
            continue
        if line[:1] in "Mm":
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_loads():
    from .measure import kit_cdl

    path = kit_cdl()
    if not path.exists():
        raise BladeError(f"the kit's cell CDL is not at {path}")
    return kit_subckt(path.read_text(), KIT_LOAD)


def kit_gate(subject, root=None):
    """The kit's gate as signoff extracts it (make does), which is what the goals are judged on."""
    from .measure import extracted_netlist

    path = extracted_netlist(subject.kit_gate, root)
    text = path.read_text()
    ports = " ".join(["X", *library.spec(subject.cell).inputs, "VDD", "VSS"])
    if not re.search(rf"(?m)^\.subckt {subject.kit_gate} {ports}\s*$", text):
        raise BladeError(f"{path} holds no subcircuit {subject.kit_gate} with the ports {ports}")
    return text


# DECKS

def ramp(start, low, high):
    """A straight edge from low to high that starts at start seconds."""
    return f"{start:.4g} {low} {start + RAMP_SECONDS:.4g} {high}"


def loads(net, tag):
    return [f"xload_{tag}{index} load_{tag}{index} {net} vdd 0 {KIT_LOAD}" for index in range(FANOUT)] + \
           [f"cwire_{tag} {net} 0 {Y_WIRING_FARADS}"]


def held(spec, pin):
    """The level of a data input that is not switching: the one that lets the other input decide the function."""
    return "vdd" if spec.pdn == "series" else "0"


def timing_deck(spec, subject, cell_sizes, keeper, corner):
    """For every data input P: CLK rise to Y rise and CLK fall to Y fall with P high (xclk_p), P's rise to Y rise with
    CLK high (xdata_p), and P's rise to X of the kit gate (xk_p), each with the other inputs held. A held input is at
    its level from the start, through the precharge before the edge."""
    vdd = corner.vdd
    circuit = netlist.spice(spec, netlist.devices(spec, cell_sizes, keeper))
    lines = [
        f"* {spec.name} output stage, timing at {corner.name}", spice.header(corner), circuit, kit_gate(subject), kit_loads(),
        f"vdd vdd 0 {vdd}",
        f"vclk_c clk_c 0 pwl(0 0 {ramp(0.5e-9, 0, vdd)} {ramp(2e-9, vdd, 0)})",
        f"vclk_d clk_d 0 pwl(0 0 {ramp(0.2e-9, 0, vdd)})",
        f"vdata data 0 pwl(0 0 {ramp(1e-9, 0, vdd)})",
    ]
    measures = []
    for timed in spec.inputs:
        tag = timed.lower()
        evaluate = ["vdd" if pin == timed else held(spec, pin) for pin in spec.inputs]
        data = ["data" if pin == timed else held(spec, pin) for pin in spec.inputs]
        lines += [
            "",
            f"* {timed}: evaluate from CLK with {timed} high, then precharge",
            f"xclk_{tag} {' '.join(evaluate)} clk_c y_c{tag} vdd 0 {spec.name}",
            f"cx_c{tag} xclk_{tag}.x 0 {X_WIRING_FARADS}",
            *loads(f"y_c{tag}", f"c{tag}"),
            f"* {timed}: evaluate from {timed} with CLK high",
            f"xdata_{tag} {' '.join(data)} clk_d y_d{tag} vdd 0 {spec.name}",
            f"cx_d{tag} xdata_{tag}.x 0 {X_WIRING_FARADS}",
            *loads(f"y_d{tag}", f"d{tag}"),
            f"* {timed}: the kit's gate",
            f"xk_{tag} x_k{tag} {' '.join(data)} vdd 0 {subject.kit_gate}",
            *loads(f"x_k{tag}", f"k{tag}")]
        measures += [
            f".meas tran clk_to_y_{tag} trig v(clk_c) val={vdd / 2} rise=1 targ v(y_c{tag}) val={vdd / 2} rise=1",
            f".meas tran precharge_{tag} trig v(clk_c) val={vdd / 2} fall=1 targ v(y_c{tag}) val={vdd / 2} fall=1",
            f".meas tran {tag}_to_y trig v(data) val={vdd / 2} rise=1 targ v(y_d{tag}) val={vdd / 2} rise=1",
            f".meas tran kit_{tag}_to_x trig v(data) val={vdd / 2} rise=1 targ v(x_k{tag}) val={vdd / 2} rise=1"]
    lines += ["", ".tran 1p 3.5n", *measures, ".end", ""]
    return "\n".join(lines)


def vectors(count):
    return list(itertools.product((0, 1), repeat=count))


@dataclasses.dataclass(frozen=True)
class State:
    tag: str
    kind: str           # precharge, eval_idle, evaluated, discharged or kit
    clk: int
    data: tuple
    x: int = None       # the level that X must settle at, for domino states
    y: int = None


def function(spec, vector):
    return all(vector) if spec.pdn == "series" else any(vector)


def states(spec):
    """Every standby state. With CLK high and the function false, X is high in eval-idle and low once discharged."""
    every = list(enumerate(vectors(len(spec.inputs))))
    found = [State(f"p{index}", "precharge", 0, vector, 1, 0) for index, vector in every]
    found += [State(f"i{index}", "eval_idle", 1, vector, 1, 0) for index, vector in every if not function(spec, vector)]
    found += [State(f"e{index}", "evaluated", 1, vector, 0, 1) for index, vector in every if function(spec, vector)]
    found += [State(f"d{index}", "discharged", 1, vector, 0, 1) for index, vector in every if not function(spec, vector)]
    found += [State(f"k{index}", "kit", 0, vector, None, int(function(spec, vector))) for index, vector in every]
    return found


def keeper_cells(keeper, twin):
    return "\n".join([
        ".subckt keeper_split x y vdd vss",
        *(f"X{one.name} {one.drain.lower()} {one.gate.lower()} {one.source.lower()} {one.body.lower()} {one.model} "
          f"w={netlist.um(one.w)} l={netlist.um(one.l)}" for one in netlist.keeper_devices(None, keeper)),
        ".ends",
        ".subckt keeper_twin x y vdd vss",
        *(f"X{one.name} {one.drain.lower()} {one.gate.lower()} {one.source.lower()} {one.body.lower()} {one.model} "
          f"w={netlist.um(one.w)} l={netlist.um(one.l)}" for one in netlist.keeper_devices(None, twin)),
        ".ends", ""])


def keeper_biases(vdd):
    """(name, gate volts) of the keeper probes: Y at VDD/2 and at 0, each with a step either side for gm."""
    found = []
    for where, centre in (("half", vdd / 2), ("zero", 0.0)):
        for side, step in (("lo", -GM_STEP_VOLTS), ("mid", 0.0), ("hi", GM_STEP_VOLTS)):
            found.append((f"{where}_{side}", centre + step))
    return found


def leakage_deck(spec, subject, cell_sizes, keeper, twin, corner):
    """Every standby state of the cell and every input state of the kit's gate, each on its own supplies, and the
    keeper probes, in one operating point."""
    vdd = corner.vdd
    circuit = netlist.spice(spec, netlist.devices(spec, cell_sizes, keeper))
    lines = [f"* {spec.name} output stage, leakage and keeper at {corner.name}", spice.header(corner), circuit, kit_gate(subject),
             keeper_cells(keeper, twin)]
    prints = []
    for state in states(spec):
        tag = state.tag
        pins = [f"hi_{tag}" if level else "0" for level in state.data]
        lines += [f"vdd_{tag} vdd_{tag} 0 {vdd}", f"vhi_{tag} hi_{tag} 0 {vdd}"]
        if state.kind == "kit":
            lines.append(f"x{tag} y_{tag} {' '.join(pins)} vdd_{tag} 0 {subject.kit_gate}")
            power = f"{vdd} * (-i(vdd_{tag}) - i(vhi_{tag}))"
            prints += [f"let leak_{tag} = {power}", f"let y_{tag} = v(y_{tag})"]
        else:
            lines += [f"vclk_{tag} clk_{tag} 0 {vdd if state.clk else 0}",
                      f"x{tag} {' '.join(pins)} clk_{tag} y_{tag} vdd_{tag} 0 {spec.name}",
                      f".nodeset v(x{tag}.x)={vdd * state.x} v(y_{tag})={vdd * state.y}"]
            power = f"{vdd} * (-i(vdd_{tag}) - i(vhi_{tag}) - i(vclk_{tag}))"
            prints += [f"let leak_{tag} = {power}", f"let x_{tag} = v(x{tag}.x)", f"let y_{tag} = v(y_{tag})"]
    for kind in ("split", "twin"):
        for name, volts in keeper_biases(vdd):
            tag = f"{kind}_{name}"
            lines += [f"vkx_{tag} kx_{tag} 0 {vdd / 2}", f"vky_{tag} ky_{tag} 0 {volts}", f"vkp_{tag} kvdd_{tag} 0 {vdd}",
                      f"xk_{tag} kx_{tag} ky_{tag} kvdd_{tag} 0 keeper_{kind}"]
            prints.append(f"let keeper_{tag} = i(vkx_{tag})")
    names = [line.split()[1] for line in prints]
    lines += [".control", "op", *prints, *(f"print {name}" for name in names), ".endc", ".end", ""]
    return "\n".join(lines)


# READING

def leakage_figures(spec, text, corner):
    """The leakage of each state in pW and the keeper figures, from a leakage deck's output.

    Every instance must have settled in the state meant; a figure of a wrong state is never reported.
    """
    vdd = corner.vdd
    wanted = []
    every = states(spec)
    for state in every:
        wanted += [f"leak_{state.tag}", f"y_{state.tag}"] + ([f"x_{state.tag}"] if state.kind != "kit" else [])
    keeper_names = [f"keeper_{kind}_{name}" for kind in ("split", "twin") for name, _ in keeper_biases(vdd)]
    found = spice.values(text, *wanted, *keeper_names)

    def level(value, high):
        return value > (1 - STATE_LEVEL) * vdd if high else value < STATE_LEVEL * vdd

    groups = {}
    for state in every:
        tag = state.tag
        if not level(found[f"y_{tag}"], state.y) or (state.x is not None and not level(found[f"x_{tag}"], state.x)):
            raise BladeError(f"{spec.name} at {corner.name}: the {state.kind} instance {tag} did not settle in its state "
                             f"(X {found.get(f'x_{tag}', float('nan')):.3f} V, Y {found[f'y_{tag}']:.3f} V)")
        power = found[f"leak_{tag}"] * 1e12
        if power <= 0:
            raise BladeError(f"{spec.name} at {corner.name}: the {state.kind} instance {tag} draws no power ({power:.3g} pW)")
        groups.setdefault(state.kind, []).append(power)

    figures = {"precharge_pw": max(groups["precharge"]), "precharge_mean_pw": mean(groups["precharge"]),
               "eval_idle_pw": max(groups["eval_idle"]), "evaluated_pw": max(groups["evaluated"]),
               "discharged_pw": max(groups["discharged"]), "kit_mean_pw": mean(groups["kit"]), "kit_worst_pw": max(groups["kit"])}
    for kind in ("split", "twin"):
        for where in ("half", "zero"):
            low, middle, high = (found[f"keeper_{kind}_{where}_{side}"] for side in ("lo", "mid", "hi"))
            figures[f"{kind}_{where}_ua"] = middle * 1e6
            figures[f"{kind}_{where}_gm_us"] = (low - high) / (2 * GM_STEP_VOLTS) * 1e6
    return figures


def timing_figures(spec, subject, text, corner):
    """The delays in ps: every input's of the cell and of the kit gate, and the slowest of each with the input that set it."""
    pins = [pin.lower() for pin in spec.inputs]
    names = [f"{kind}_{pin}" for pin in pins for kind in ("clk_to_y", "precharge")] + \
            [f"{pin}_to_y" for pin in pins] + [f"kit_{pin}_to_x" for pin in pins]
    found = spice.values(text, *names)
    figures = {name: found[name] * 1e12 for name in names}
    if wrong := [name for name, value in figures.items() if not 0 < value < 3000]:
        raise BladeError(f"{spec.name} at {corner.name}: delays out of range: {', '.join(wrong)}")
    data_pin, data = speed.slowest({pin.upper(): figures[f"{pin}_to_y"] for pin in pins})
    kit_pin, kit = speed.slowest({pin.upper(): figures[f"kit_{pin}_to_x"] for pin in pins})
    _, clock = speed.slowest({pin.upper(): figures[f"clk_to_y_{pin}"] for pin in pins})
    _, precharge = speed.slowest({pin.upper(): figures[f"precharge_{pin}"] for pin in pins})
    return {"to_y_ps": data, "slowest_input": data_pin, "clk_to_y_ps": clock, "precharge_ps": precharge,
            "kit_to_x_ps": kit, "kit_slowest_input": kit_pin,
            **{f"{pin}_to_y_ps": figures[f"{pin}_to_y"] for pin in pins},
            **{f"kit_{pin}_to_x_ps": figures[f"kit_{pin}_to_x"] for pin in pins}}


def mean(values):
    return sum(values) / len(values)


# ONE POINT

def measure(spec, subject, base, point, folder):
    """Size the keeper at one point, then measure it at every corner of the study. Returns one table row."""
    trial = point_sizes(base, point)
    result = sizing.size_keeper(spec, trial, KKEEPER, folder / "sizing")
    keeper = {name: result[name] for name in ("MKP1", "MKP2")}
    twin = {"MKP": result["standard"]["MKP"]}
    row = {**dataclasses.asdict(point), "form": result["form"], "mkp1_w": keeper["MKP1"]["w"],
           "mkp2_w": keeper["MKP2"]["w"], "mkp2_l": keeper["MKP2"]["l"], "twin_l": twin["MKP"]["l"],
           "kkeeper": result["kkeeper"], "twin_kkeeper": result["standard"]["kkeeper"]}
    for name in CORNERS:
        corner = spice.CORNERS[name]
        leakage = leakage_figures(spec, spice.run(leakage_deck(spec, subject, trial, keeper, twin, corner), folder / name, "leakage"),
                                  corner)
        timing = timing_figures(spec, subject, spice.run(timing_deck(spec, subject, trial, keeper, corner), folder / name, "timing"), corner)
        row |= {f"{key}_{name}": value for key, value in (timing | leakage).items()}
        row[f"delay_ratio_{name}"] = timing["to_y_ps"] / timing["kit_to_x_ps"]
        row[f"clk_ratio_{name}"] = timing["clk_to_y_ps"] / timing["kit_to_x_ps"]
        row[f"leak_ratio_{name}"] = leakage["precharge_pw"] / leakage["kit_mean_pw"]
    return row


def in_pool(points, work, workers, progress, log):
    """work(point) for every point through a pool of workers, with a progress line each. One failure stops the lot."""
    done, lock = [0], threading.Lock()

    def one(point):
        row = work(point)
        with lock:
            done[0] += 1
            print(f"[{done[0]}/{len(points)}] {point.name}: {progress(row)}", file=log, flush=True)
        return row

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, points))


def run(subject, points, folder, workers=2, log=sys.stderr):
    """Every point on the schematic, one ngspice thread a worker."""
    spec = library.spec(subject.cell)
    base = sizes.read(library.root() / "cells" / subject.cell / "sizes.yaml", spec)
    return in_pool(points, lambda point: measure(spec, subject, base, point, Path(folder) / point.name), workers,
                   lambda row: f"slowest input to Y {row['delay_ratio_typ']:.3f}, precharge leakage {row['leak_ratio_typ']:.3f} and "
                               f"{row['leak_ratio_slow']:.3f} of {subject.kit_gate}", log)


# PICKING

@dataclasses.dataclass(frozen=True)
class Goals:
    delay_ratio: float = 1.0        # the slowest input to Y over the kit gate's slowest input to X, at typ
    clk_ratio: float = 1.1          # CLK to Y over the same
    kkeeper: tuple = (0.09, 0.11)
    form: str = "general"
    sites: int = None               # width of the drawn cell, judged on extracted rows only


EXTRACTED_GOALS = Goals(sites=9)

# Limit of the rows standby_leak_CELL on the standby ratio at typ and slow. It is not a goal of the pick, which takes the
# least standby leakage among the points that meet the goals, but the report says which points meet it as well.
STANDBY_LIMIT = 1.0


def extracted_goals(subject):
    return dataclasses.replace(EXTRACTED_GOALS, sites=subject.sites)


def standby(row):
    """The worse of the precharge leakage ratios at typ and slow: the figure that the choice minimises."""
    return max(row["leak_ratio_typ"], row["leak_ratio_slow"])


def checked_row(row, goals=Goals()):
    needed = ("delay_ratio_typ", "clk_ratio_typ", "leak_ratio_typ", "leak_ratio_slow", "kkeeper", "form")
    if goals.sites is not None:
        needed = ("sites", *needed)
    missing = [key for key in needed if key not in row]
    if missing:
        raise BladeError(f"a study row lacks {', '.join(missing)}")
    for key in needed[:-1]:
        value = row[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BladeError(f"a study row has {key} = {value!r}, not a positive number")
    return row


def meets(row, goals):
    return (row["form"] == goals.form and row["delay_ratio_typ"] <= goals.delay_ratio and row["clk_ratio_typ"] <= goals.clk_ratio
            and goals.kkeeper[0] <= row["kkeeper"] <= goals.kkeeper[1] and (goals.sites is None or row["sites"] <= goals.sites))


def pick(rows, goals=Goals()):
    """The row with the least standby leakage among those that meet every goal; ties go to the faster, then the earlier."""
    rows = [checked_row(row, goals) for row in rows]
    if not rows:
        raise BladeError("the study has no rows to pick from")
    fit = [index for index, row in enumerate(rows) if meets(row, goals)]
    if not fit:
        raise BladeError(f"no point of the study meets the goals {goals}")
    best = min(fit, key=lambda index: (standby(rows[index]), rows[index]["delay_ratio_typ"], index))
    return rows[best]


def front(rows, form="general"):
    """Indices of the rows of one keeper form that no other row of that form beats in both delay ratio and standby leakage."""
    rows = [checked_row(row) for row in rows]
    chosen = [index for index, row in enumerate(rows) if row["form"] == form]
    found = []
    for index in chosen:
        delay, leak = rows[index]["delay_ratio_typ"], standby(rows[index])
        beaten = any(rows[other]["delay_ratio_typ"] <= delay and standby(rows[other]) <= leak
                     and (rows[other]["delay_ratio_typ"] < delay or standby(rows[other]) < leak) for other in chosen)
        if not beaten:
            found.append(index)
    return sorted(found, key=lambda index: rows[index]["delay_ratio_typ"])


def candidates(rows, goals=Goals()):
    """The front points near enough the delay goals on the schematic to be worth building."""
    return [rows[index] for index in front(rows, goals.form)
            if rows[index]["delay_ratio_typ"] <= goals.delay_ratio * SCHEMATIC_SLACK
            and rows[index]["clk_ratio_typ"] <= goals.clk_ratio * SCHEMATIC_SLACK]


# EXTRACTED CANDIDATES

def point_of(row):
    return Point(*(float(row[field.name]) for field in dataclasses.fields(Point)))


def size_text(cell, cell_sizes):
    devices = "".join(f"  {name}: {{w: {entry['w']:g}, l: {entry['l']:g}}}\n" for name, entry in cell_sizes["devices"].items())
    return f"cell: {cell}\ndevices:\n{devices}"


def lef_sites(text):
    found = re.search(r"(?m)^  SIZE (\S+) BY (\S+) ;", text)
    if not found:
        raise BladeError("the LEF holds no SIZE line")
    return round(float(found[1]) / 0.48, 6)


def confirm(subject, point, root, folder):
    """Build one point in a scratch copy of the project, extract it with signoff and run the comparison bench at typ and slow."""
    from . import build, measure

    figure, kit, cell = subject.figure, subject.prefix, subject.cell
    spec = library.spec(cell)
    copy_root = Path(folder) / "project"
    for name in PROJECT_FOLDERS:
        shutil.rmtree(copy_root / name, ignore_errors=True)
        shutil.copytree(root / name, copy_root / name)
    base = sizes.read(root / "cells" / cell / "sizes.yaml", spec)
    (copy_root / "cells" / cell / "sizes.yaml").write_text(size_text(cell, point_sizes(base, point)))
    # the comparison bench runs every domino cell of the library, so each is built in the copy
    build.build([name for name in measure.KIT_COMPARE_CELLS if name in library.CELLS], KKEEPER, "build/views", root=copy_root)
    done = subprocess.run(["signoff", "extract", "signoff/blade.toml", *measure.KIT_COMPARE_CELLS], cwd=copy_root,
                          capture_output=True, text=True, timeout=EXTRACT_LIMIT_SECONDS)
    if done.returncode != 0:
        raise BladeError(f"signoff extract failed on {point.name}: {(done.stdout + done.stderr).strip()[-300:]}")

    views = copy_root / "build" / "views" / cell
    keeper = yaml.safe_load((views / "keeper.yaml").read_text())["keeper"]
    row = {**dataclasses.asdict(point), "form": keeper["form"], "sites": lef_sites((views / f"{cell}.lef").read_text()),
           "kkeeper": measure.kkeeper_extracted(cell, copy_root)}
    for corner in CORNERS:
        figures = measure.kit_compare(copy_root, corner, folder=Path(folder) / corner)
        pins = [pin.lower() for pin in subject.inputs]
        data_pin, _ = speed.slowest({pin.upper(): figures[f"{figure}_{pin}_to_y_ps"] for pin in pins})
        kit_pin, _ = speed.slowest({pin.upper(): figures[f"{kit}_{pin}_to_x_ps"] for pin in pins})
        row |= {f"to_y_ps_{corner}": figures[f"{figure}_data_to_y_ps"], f"slowest_input_{corner}": data_pin,
                f"clk_to_y_ps_{corner}": figures[f"{figure}_clk_to_y_ps"], f"precharge_ps_{corner}": figures[f"{figure}_precharge_ps"],
                f"kit_to_x_ps_{corner}": figures[f"{kit}_to_x_ps"], f"kit_slowest_input_{corner}": kit_pin,
                **{f"{pin}_to_y_ps_{corner}": figures[f"{figure}_{pin}_to_y_ps"] for pin in pins},
                **{f"kit_{pin}_to_x_ps_{corner}": figures[f"{kit}_{pin}_to_x_ps"] for pin in pins},
                f"delay_ratio_{corner}": figures[f"{figure}_delay_ratio"], f"clk_ratio_{corner}": figures[f"{figure}_clk_delay_ratio"],
                f"leak_ratio_{corner}": figures[f"{figure}_precharge_leak_ratio"], f"precharge_pw_{corner}": figures[f"{figure}_precharge_leak_pw"],
                f"eval_idle_pw_{corner}": figures[f"{figure}_eval_idle_leak_pw"], f"evaluated_pw_{corner}": figures[f"{figure}_evaluated_leak_pw"],
                f"discharged_pw_{corner}": figures[f"{figure}_discharged_leak_pw"], f"kit_mean_pw_{corner}": figures[f"{kit}_leak_mean_pw"]}
    return row


def run_extracted(subject, rows, folder, workers=2, log=sys.stderr):
    root = library.root()
    return in_pool([point_of(row) for row in rows], lambda point: confirm(subject, point, root, Path(folder) / point.name), workers,
                   lambda row: f"extracted, {row['sites']:g} sites, slowest input to Y {row['delay_ratio_typ']:.3f}, CLK to Y "
                               f"{row['clk_ratio_typ']:.3f}, precharge leakage {row['leak_ratio_typ']:.3f} and {row['leak_ratio_slow']:.3f}", log)


# REPORT

COLUMNS = ["pdn", "minvp_w", "minvp_l", "minvn_w", "mpre_l", "form", "mkp1_w", "mkp2_w", "mkp2_l", "twin_l", "kkeeper", "twin_kkeeper"]


def table_columns(rows):
    present = [key for key in COLUMNS if any(key in row for row in rows)]
    return present + sorted({key for row in rows for key in row} - set(COLUMNS))


def csv_text(rows, command):
    out = io.StringIO()
    out.write(f"# Generated by {command}\n")
    writer = csv.DictWriter(out, fieldnames=table_columns(rows), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    return out.getvalue()


def with_kit_delay(row):
    """A row with kit_to_x_ps at each corner, the slowest of its kit_PIN_to_x_ps, which tables of one timed input lack."""
    for corner in CORNERS:
        timed = {key: value for key, value in row.items() if re.fullmatch(rf"kit_[a-z]_to_x_ps_{corner}", key)}
        if f"kit_to_x_ps_{corner}" not in row and timed:
            _, row[f"kit_to_x_ps_{corner}"] = speed.slowest(timed)
    return row


def timed_every_input(rows, path):
    """Rows of a table that holds the slowest input of each corner. Tables made when one input was timed do not."""
    needed = [f"{key}_{corner}" for key in ("to_y_ps", "slowest_input", "kit_slowest_input") for corner in CORNERS]
    if missing := sorted({key for row in rows for key in needed if row.get(key) in (None, "")}):
        raise BladeError(f"{path} lacks {', '.join(missing)}: it was made before every input was timed, so run the study again")
    return rows


def read_csv(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        parsed = {}
        for key, value in row.items():
            try:
                parsed[key] = float(value)
            except (TypeError, ValueError):
                parsed[key] = value
        rows.append(with_kit_delay(parsed))
    return rows


def describe(row):
    return (f"PDN {row['pdn']:g}, MINVP {row['minvp_w']:g}/{row['minvp_l']:g}, MINVN {row['minvn_w']:g}, "
            f"MPRE L {row['mpre_l']:g}")


def markdown_row(cells):
    return "| " + " | ".join(cells) + " |"


def figures_of(subject):
    count = 2 ** len(subject.inputs)
    return (*((f"{pin} to Y rise", f"{pin.lower()}_to_y_ps", "ps") for pin in subject.inputs),
            ("CLK to Y rise, slowest", "clk_to_y_ps", "ps"), ("CLK fall to Y fall, slowest", "precharge_ps", "ps"),
            *((f"{subject.kit_gate}, {pin} to X rise", f"kit_{pin.lower()}_to_x_ps", "ps") for pin in subject.inputs),
            ("Precharge leakage, worst vector", "precharge_pw", "pW"), ("Eval-idle leakage, worst vector", "eval_idle_pw", "pW"),
            ("Evaluated leakage, worst vector", "evaluated_pw", "pW"), ("Discharged leakage, worst vector", "discharged_pw", "pW"),
            (f"{subject.kit_gate} leakage, mean of {count}", "kit_mean_pw", "pW"))


def report_names(subject):
    stem = f"output_stage_{subject.cell}"
    return f"{stem}.md", f"{stem}.csv", f"{stem}_extracted.csv"


def report(subject, rows, extracted, chosen, command):
    marks = front(rows)
    spec = library.spec(subject.cell)
    count = 2 ** len(spec.inputs)
    if spec.pdn == "series":
        timing = ("Each data input rises in turn with CLK high and the other inputs high, held so from the start and through "
                  "the precharge before, as a real cycle leaves them. CLK rises with every input high.")
    else:
        timing = "Each data input rises in turn with CLK high and the other inputs low. CLK rises with one input high at a time."
    _, table, extracted_table = report_names(subject)
    lines = [f"<!-- Generated by {command}; the whole tables are {table} and {extracted_table} beside it. -->", "",
             f"# Output-stage study of {subject.cell}", "",
             f"The sweep runs the schematic of {subject.cell}, with the keeper sized by blade's sizer at Kkeeper {KKEEPER} at every "
             f"point, beside {subject.kit_gate} as `signoff extract` writes it. Both drive {FANOUT} {KIT_LOAD} from the kit's CDL and "
             f"{Y_WIRING_FARADS * 1e15:g} fF of wiring, X carries {X_WIRING_FARADS * 1e15:g} fF more, and every input edge has an "
             f"{SLEW_SECONDS * 1e12:g} ps slew (20% to 80%). {timing} The kit gate's inputs are timed in the same way. The delay "
             f"ratio sets the cell's slowest input to Y against the kit gate's slowest input to X, and the CLK ratio the slowest "
             f"CLK to Y against the same, both at typ. Leakage is the power drawn from VDD, CLK and the data inputs, and its ratios are over the kit gate's mean over "
             f"its {count} input states at the same corner. Standby is the worse of the precharge ratios at typ and slow, each taken "
             f"at the worst of the {count} data vectors with CLK low.", "",
             f"Every point of the general-form front within {SCHEMATIC_SLACK:g} times the delay goals is then built, extracted by "
             "`signoff extract` and run through benches/kit_compare.sp, and the choice is made on those figures.", "",
             "## Front of delay against standby leakage, schematic, general form", "",
             markdown_row(["Point", "Slowest input to Y (ps)", "Delay ratio", "CLK ratio", "Standby ratio", "Precharge typ (pW)", "Precharge slow (pW)"]),
             markdown_row(["---"] * 7)]
    for index in marks:
        row = rows[index]
        lines.append(markdown_row([describe(row), f"{row['to_y_ps_typ']:.1f} ({row['slowest_input_typ']})", f"{row['delay_ratio_typ']:.3f}",
                                   f"{row['clk_ratio_typ']:.3f}", f"{standby(row):.3f}", f"{row['precharge_pw_typ']:.1f}",
                                   f"{row['precharge_pw_slow']:.1f}"]))

    lines += ["", "## Candidates on extracted netlists", "",
              markdown_row(["Point", "Sites", "Kkeeper", "Delay ratio", "CLK ratio", "Leakage ratio typ", "Leakage ratio slow", "Chosen"]),
              markdown_row(["---"] * 8)]
    for row in extracted:
        lines.append(markdown_row([describe(row), f"{row['sites']:g}", f"{row['kkeeper']:.4f}", f"{row['delay_ratio_typ']:.3f}",
                                   f"{row['clk_ratio_typ']:.3f}", f"{row['leak_ratio_typ']:.3f}", f"{row['leak_ratio_slow']:.3f}",
                                   "yes" if row is chosen else ""]))

    goals = extracted_goals(subject)
    fit = [row for row in extracted if meets(row, goals)]
    lean = [row for row in extracted if standby(row) <= STANDBY_LIMIT]
    both = [row for row in fit if standby(row) <= STANDBY_LIMIT]
    lines += ["", f"{len(fit)} of the {len(extracted)} extracted points meet the delay, Kkeeper and width goals, {len(lean)} have a "
              f"standby ratio of at most {STANDBY_LIMIT:g} at typ and slow, and {len(both)} do both."]
    if not both:
        if lean:
            quickest = min(lean, key=lambda row: row["delay_ratio_typ"])
            closest = (f"the best delay ratio among those within the standby limit is {quickest['delay_ratio_typ']:.3f} "
                       f"({describe(quickest)})")
        else:
            leanest = min(extracted, key=standby)
            closest = (f"the least of all extracted points is {standby(leanest):.3f}, with a delay ratio of "
                       f"{leanest['delay_ratio_typ']:.3f} ({describe(leanest)})")
        lines += ["", f"The least standby among the points that meet the goals is {standby(chosen):.3f}, and {closest}."]

    lines += ["", "## Chosen point", "", f"{describe(chosen)}, extracted, {chosen['sites']:g} sites, Kkeeper {chosen['kkeeper']:.4f}. "
              f"The slowest input is {chosen['slowest_input_typ']} of {subject.cell} and {chosen['kit_slowest_input_typ']} of "
              f"{subject.kit_gate} at typ, and {chosen['slowest_input_slow']} and {chosen['kit_slowest_input_slow']} at slow.", "",
              markdown_row(["Figure", "typ", "slow"]), markdown_row(["---"] * 3)]
    for label, key, unit in figures_of(subject):
        lines.append(markdown_row([f"{label} ({unit})", f"{chosen[key + '_typ']:.1f}", f"{chosen[key + '_slow']:.1f}"]))

    lines += ["", "## Keeper at the switching point", "",
              "Current out of the keeper into X and its transconductance to Y, with X at VDD/2, for the split keeper and its "
              "standard twin of the same Kkeeper, at typ. One row for each PDN width (the keeper depends on nothing else).", "",
              markdown_row(["PDN (um)", "Form", "Split at Y = VDD/2 (uA, uS)", "Twin at Y = VDD/2 (uA, uS)", "gm ratio at VDD/2",
                            "Split at Y = 0 (uA, uS)", "Twin at Y = 0 (uA, uS)", "gm ratio at 0"]),
              markdown_row(["---"] * 8)]
    seen = set()
    for row in rows:
        if row["pdn"] in seen:
            continue
        seen.add(row["pdn"])
        lines.append(markdown_row([
            f"{row['pdn']:g}", row["form"],
            f"{row['split_half_ua_typ']:.2f}, {row['split_half_gm_us_typ']:.1f}", f"{row['twin_half_ua_typ']:.2f}, {row['twin_half_gm_us_typ']:.1f}",
            f"{row['split_half_gm_us_typ'] / row['twin_half_gm_us_typ']:.2f}",
            f"{row['split_zero_ua_typ']:.2f}, {row['split_zero_gm_us_typ']:.1f}", f"{row['twin_zero_ua_typ']:.2f}, {row['twin_zero_gm_us_typ']:.1f}",
            f"{row['split_zero_gm_us_typ'] / row['twin_zero_gm_us_typ']:.2f}"]))
    lines += ["", f"{len(rows)} points on the schematic, {len(marks)} on the general-form front, {len(extracted)} built and extracted.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blade.study")
    parser.add_argument("study", choices=["output_stage"])
    parser.add_argument("cell", choices=list(SUBJECTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", default="doc/reports", help="folder of the committed report (default doc/reports)")
    parser.add_argument("--from-table", help="the schematic table of an earlier run, in place of the sweep")
    parser.add_argument("--extracted-table", help="the extracted table of an earlier run, in place of building the candidates")
    args = parser.parse_args(argv)
    command = f"python -m blade.study output_stage {args.cell}"
    subject = SUBJECTS[args.cell]
    folder = library.root() / "build" / "study" / "output_stage" / subject.cell
    try:
        if args.from_table:
            rows = timed_every_input(read_csv(args.from_table), args.from_table)
        else:
            folder.mkdir(parents=True, exist_ok=True)
            rows = run(subject, sweep(subject), folder / "schematic", args.workers)
            (folder / "schematic.csv").write_text(csv_text(rows, command))
        if args.extracted_table:
            extracted = timed_every_input(read_csv(args.extracted_table), args.extracted_table)
        else:
            extracted = run_extracted(subject, candidates(rows), folder / "extracted", args.workers)
            (folder / "extracted.csv").write_text(csv_text(extracted, command))
        chosen = pick(extracted, extracted_goals(subject))
        report_folder = library.root() / args.report
        report_folder.mkdir(parents=True, exist_ok=True)
        name, table, extracted_table = report_names(subject)
        (report_folder / table).write_text(csv_text(rows, command))
        (report_folder / extracted_table).write_text(csv_text(extracted, command))
        (report_folder / name).write_text(report(subject, rows, extracted, chosen, command))
    except BladeError as error:
        print(f"blade.study: {error}", file=sys.stderr)
        return 1
    print(f"chosen: {describe(chosen)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
