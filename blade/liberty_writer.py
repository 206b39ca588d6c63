import dataclasses
import math
import re
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .errors import BladeError

# Tables by the edge of Y that they time, for each kind of arc
RISE = ("cell_rise", "rise_transition", "rise_power")
FALL = ("cell_fall", "fall_transition", "fall_power")
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DOMINO_CONSTRAINTS = {"setup_rising": "fall_constraint", "hold_rising": "fall_constraint",
                      "setup_falling": "rise_constraint"}

THRESHOLDS = [("input_threshold_pct_fall", 50), ("input_threshold_pct_rise", 50),
              ("output_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
              ("slew_derate_from_library", 1),
              ("slew_lower_threshold_pct_fall", 20), ("slew_lower_threshold_pct_rise", 20),
              ("slew_upper_threshold_pct_fall", 80), ("slew_upper_threshold_pct_rise", 80)]


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise BladeError(f"{where}: {key} is missing")
    return mapping[key]


def number(value, where):
    """A finite number written to 6 significant figures."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BladeError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise BladeError(f"{where}: {value} is not finite")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise BladeError(f"{where} does not have {length} values")
    return ", ".join(number(value, where) for value in values)


def axis(index, key, owner="results"):
    """One index of the results, as written numbers. It must rise from point to point."""
    values = need(index, key, f"{owner} index")
    where = f"{owner}: index {key}"
    if not isinstance(values, list) or not values:
        raise BladeError(f"{where} is empty")
    written = [number(value, where) for value in values]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BladeError(f"{where} does not rise from point to point: {', '.join(written)}")
    return written


def simple(group, name, value):
    group.attributes.append(Attribute(name, value))


def quoted(group, name, value):
    group.attributes.append(Attribute(name, EscapedString(value)))


def compound(group, name, *values):
    group.attributes.append(Attribute(name, list(values)))


def table(kind, template, rows, first, second, where):
    """A 2-D table with its own index, as the kit writes them."""
    if not isinstance(rows, list) or len(rows) != len(first) or \
            any(not isinstance(values, list) or len(values) != len(second) for values in rows):
        raise BladeError(f"{where} is not {len(first)} by {len(second)}")
    group = Group(kind, [template])
    compound(group, "index_1", EscapedString(", ".join(first)))
    compound(group, "index_2", EscapedString(", ".join(second)))
    compound(group, "values", *[EscapedString(row(values, len(second), where)) for values in rows])
    return group


@dataclasses.dataclass(frozen=True)
class Axes:
    """The delay index of a cell's tables, and the names of the templates that carry it."""
    slew: tuple
    load: tuple

    @property
    def delay_template(self):
        return f"TIMING_DELAY_{len(self.slew)}x{len(self.load)}ds1"

    @property
    def power_template(self):
        return f"POWER_{len(self.slew)}x{len(self.load)}ds1"

    @property
    def passive_template(self):
        return f"passive_POWER_{len(self.slew)}x1ds1"


class Library:
    """One corner's results, checked and turned into liberty-parser groups."""

    def __init__(self, results):
        self.results = results
        index = need(results, "index", "results")
        self.constrained = axis(index, "constrained")
        self.related = axis(index, "related")
        self.constraint_template = f"CONSTRAINT_{len(self.constrained)}x{len(self.related)}"
        # each kind of cell has its own delay index, and each index its own templates
        self.axes, names = {}, {}
        for cell in need(results, "cells", "results"):
            if isinstance(cell, dict) and cell.get("kind") in ("static", "domino"):
                name = need(cell, "name", "results cell")
                found = need(cell, "index", name)
                axes = Axes(tuple(axis(found, "slew", name)), tuple(axis(found, "load", name)))
                for template in (axes.delay_template, axes.passive_template):
                    if names.setdefault(template, axes) != axes:
                        raise BladeError(f"{name}: two delay indexes of one size would share the template {template}")
                self.axes[name] = axes
        if not self.axes:
            raise BladeError("results: no cell has timing tables")

    # LIBRARY

    def group(self):
        results = self.results
        name = need(results, "library", "results")
        corner = need(results, "corner", "results")
        vdd = number(need(corner, "vdd", "results corner"), "results corner vdd")
        temperature = number(need(corner, "temp", "results corner"), "results corner temp")
        library = Group("library", [name])
        simple(library, "delay_model", "table_lookup")
        compound(library, "capacitive_load_unit", 1, "pf")
        quoted(library, "current_unit", "1uA")
        quoted(library, "leakage_power_unit", "1pW")
        quoted(library, "pulling_resistance_unit", "1kohm")
        quoted(library, "time_unit", "1ns")
        quoted(library, "voltage_unit", "1V")
        simple(library, "default_cell_leakage_power", "0")
        simple(library, "default_fanout_load", "1")
        simple(library, "default_leakage_power_density", "0")
        simple(library, "default_max_transition", max((axes.slew[-1] for axes in self.axes.values()), key=float))
        simple(library, "default_output_pin_cap", "0")
        for key, value in THRESHOLDS:
            simple(library, key, str(value))
        simple(library, "nom_process", "1")
        simple(library, "nom_temperature", temperature)
        simple(library, "nom_voltage", vdd)
        compound(library, "voltage_map", "VDD", vdd)
        compound(library, "voltage_map", "VSS", "0")
        simple(library, "default_operating_conditions", name)
        conditions = Group("operating_conditions", [name])
        simple(conditions, "process", "1")
        simple(conditions, "temperature", temperature)
        simple(conditions, "voltage", vdd)
        library.groups.append(conditions)
        library.groups += self.templates()

        cells = need(results, "cells", "results")
        names = [need(cell, "name", "results cell") for cell in cells]
        for position, cell_name in enumerate(names):
            if cell_name in names[:position]:
                raise BladeError(f"{cell_name}: the cell is given twice")
        for cell in cells:
            library.groups.append(self.cell(cell))
        return library

    def templates(self):
        found = []
        entries = [("lu_table_template", self.constraint_template, self.constrained, self.related,
                    ("constrained_pin_transition", "related_pin_transition"))]
        for axes in dict.fromkeys(self.axes.values()):
            entries += [("power_lut_template", axes.power_template, axes.slew, axes.load,
                         ("input_transition_time", "total_output_net_capacitance")),
                        ("lu_table_template", axes.delay_template, axes.slew, axes.load,
                         ("input_net_transition", "total_output_net_capacitance"))]
        for kind, template, first, second, variables in entries:
            group = Group(kind, [template])
            simple(group, "variable_1", variables[0])
            simple(group, "variable_2", variables[1])
            compound(group, "index_1", EscapedString(", ".join(first)))
            compound(group, "index_2", EscapedString(", ".join(second)))
            found.append(group)
        for axes in dict.fromkeys(self.axes.values()):
            group = Group("power_lut_template", [axes.passive_template])
            simple(group, "variable_1", "input_transition_time")
            compound(group, "index_1", EscapedString(", ".join(axes.slew)))
            found.append(group)
        return found

    # CELLS

    def cell(self, cell):
        name = cell["name"]
        kind = need(cell, "kind", name)
        group = Group("cell", [name])
        simple(group, "area", number(need(cell, "area", name), f"{name}: area"))
        if kind == "physical":
            simple(group, "dont_touch", "true")
            simple(group, "dont_use", "true")
            group.groups += power_pins()
            return group
        if kind not in ("static", "domino"):
            raise BladeError(f"{name}: kind {kind!r} is neither physical, static nor domino")

        states = self.leakage(cell)
        simple(group, "cell_leakage_power", number(need(cell, "cell_leakage_power", name), f"{name}: cell_leakage_power"))
        group.groups += power_pins()
        group.groups += states

        inputs = need(cell, "inputs", name)
        if not isinstance(inputs, dict) or not inputs:
            raise BladeError(f"{name}: inputs are missing")
        output = need(cell, "output", name)
        output_name = need(output, "name", f"{name} output")
        function = need(cell, "function", name)
        clock = None
        if kind == "domino":
            clock = cell.get("clock")
            if not clock or clock not in inputs:
                raise BladeError(f"{name}: a domino cell without a clock among its inputs")
        pins = {pin: self.input_pin(name, pin, values, pin == clock) for pin, values in inputs.items()}
        group.groups += pins.values()
        self.constraints(cell, pins, clock)
        self.input_power(cell, pins, kind == "domino")

        pin = Group("pin", [output_name])
        quoted(pin, "direction", "output")
        related_rails(pin)
        pin_max = number(need(output, "max_capacitance", f"{name} output"), f"{name}: max_capacitance of {output_name}")
        if kind == "domino":
            latch = Group("latch", [EscapedString("IQ"), EscapedString("IQN")])
            quoted(latch, "enable", clock)
            quoted(latch, "data_in", f"({function}) | IQ")
            quoted(latch, "clear", f"!{clock}")
            group.groups.append(latch)
            quoted(pin, "function", "IQ")
        else:
            quoted(pin, "function", function)
        simple(pin, "max_capacitance", pin_max)
        pin.groups += self.arcs(cell, inputs, clock)
        group.groups.append(pin)
        return group

    def leakage(self, cell):
        name = cell["name"]
        states = need(cell, "leakage", name)
        if not isinstance(states, list) or not states:
            raise BladeError(f"{name}: leakage states are missing")
        groups, values, seen = [], [], set()
        for state in states:
            when = need(state, "when", f"{name} leakage")
            value = need(state, "value", f"{name} leakage {when}")
            group = Group("leakage_power", [])
            simple(group, "value", number(value, f"{name}: leakage {when}"))
            quoted(group, "when", when)
            key = re.sub(r"\s+", "", when)
            if key in seen:
                raise BladeError(f"{name}: leakage state {when} is given twice")
            seen.add(key)
            groups.append(group)
            values.append(value)
        worst = need(cell, "cell_leakage_power", name)
        number(worst, f"{name}: cell_leakage_power")
        if worst != max(values):
            raise BladeError(f"{name}: cell_leakage_power {worst} is not the worst leakage state ({max(values)})")
        return groups

    def input_pin(self, name, pin, values, clock):
        group = Group("pin", [pin])
        if clock:
            simple(group, "clock", "true")
        quoted(group, "direction", "input")
        related_rails(group)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            simple(group, key, number(need(values, key, f"{name} input {pin}"), f"{name}: {key} of {pin}"))
        return group

    def input_power(self, cell, pins, required):
        name = cell["name"]
        found = cell.get("input_power") or {}
        if not isinstance(found, dict):
            raise BladeError(f"{name}: input_power is not a table by pin")
        for pin in found:
            if pin not in pins:
                raise BladeError(f"{name}: input_power of {pin}, which is no input")
        for pin, group in pins.items():
            entries = found.get(pin)
            if not entries:
                if required:
                    raise BladeError(f"{name}: input_power of {pin} is missing")
                continue
            for entry in entries:
                when = need(entry, "when", f"{name} input_power of {pin}")
                power = Group("internal_power", [])
                quoted(power, "when", when)
                for kind in ("rise_power", "fall_power"):
                    where = f"{name}: {kind} of {pin} when {when}"
                    values = need(entry, kind, f"{name} input_power of {pin} when {when}")
                    axes = self.axes[name]
                    passive = Group(kind, [axes.passive_template])
                    compound(passive, "index_1", EscapedString(", ".join(axes.slew)))
                    compound(passive, "values", EscapedString(row(values, len(axes.slew), where)))
                    power.groups.append(passive)
                group.groups.append(power)

    def constraints(self, cell, pins, clock):
        name = cell["name"]
        found = cell.get("constraints") or []
        given = set()
        for constraint in found:
            pin = need(constraint, "pin", f"{name} constraint")
            timing_type = need(constraint, "timing_type", f"{name} constraint of {pin}")
            related = need(constraint, "related", f"{name} {timing_type} of {pin}")
            where = f"{name}: {timing_type} of {pin}"
            if pin not in pins or related not in pins:
                raise BladeError(f"{where} relates pins that the cell does not have")
            edges = [key for key in ("rise_constraint", "fall_constraint") if key in constraint]
            if not edges:
                raise BladeError(f"{where} has neither rise_constraint nor fall_constraint")
            if clock is not None:
                expected = DOMINO_CONSTRAINTS.get(timing_type)
                if expected is None or related != clock:
                    raise BladeError(f"{where} related to {related} is no constraint of the domino form")
                if edges != [expected]:
                    raise BladeError(f"{where} has {' and '.join(edges)} where the domino form has {expected}")
            if (pin, timing_type) in given:
                raise BladeError(f"{where} is given twice")
            given.add((pin, timing_type))
            timing = Group("timing", [])
            quoted(timing, "related_pin", related)
            simple(timing, "timing_type", timing_type)
            for edge in edges:
                timing.groups.append(table(edge, self.constraint_template, constraint[edge], self.constrained,
                                           self.related, f"{where} {edge}"))
            pins[pin].groups.append(timing)
        if clock is not None:
            for pin in pins:
                for timing_type in DOMINO_CONSTRAINTS:
                    if pin != clock and (pin, timing_type) not in given:
                        raise BladeError(f"{name}: {timing_type} of {pin} is missing")

    def arcs(self, cell, inputs, clock):
        name = cell["name"]
        arcs = need(cell, "arcs", name)
        axes = self.axes[name]
        timings, powers, seen = [], {}, set()
        for arc in arcs:
            related = need(arc, "related", f"{name} arc")
            timing_type = need(arc, "timing_type", f"{name} arc from {related}")
            where = f"{name}: arc {timing_type} from {related}"
            if related not in inputs:
                raise BladeError(f"{where}: {related} is no input")
            if (related, timing_type) in seen:
                raise BladeError(f"{where} is given twice")
            seen.add((related, timing_type))
            if clock is None:
                expected = (*TIMING, "rise_power", "fall_power")
            elif related != clock and timing_type == "combinational":
                expected = RISE
            elif related == clock and timing_type == "rising_edge":
                expected = RISE
            elif related == clock and timing_type == "falling_edge":
                expected = FALL
            else:
                raise BladeError(f"{where} is no arc of the domino form")
            extra = [key for key in (*TIMING, "rise_power", "fall_power") if key in arc and key not in expected]
            if extra:
                raise BladeError(f"{where} has {', '.join(extra)}, which the arc does not time")
            timing = Group("timing", [])
            quoted(timing, "related_pin", related)
            sense = arc.get("timing_sense")
            if timing_type == "combinational":
                allowed = ["positive_unate"] if clock else ["positive_unate", "negative_unate", "non_unate"]
                if need(arc, "timing_sense", where) not in allowed:
                    raise BladeError(f"{where} has timing_sense {sense}, not {' or '.join(allowed)}")
            if sense is not None:
                simple(timing, "timing_sense", sense)
            simple(timing, "timing_type", timing_type)
            for kind in TIMING:
                if kind in expected:
                    timing.groups.append(table(kind, axes.delay_template, need(arc, kind, where), axes.slew,
                                               axes.load, f"{where} {kind}"))
            timings.append(timing)
            for kind in ("rise_power", "fall_power"):
                if kind in expected:
                    power = powers.setdefault(related, Group("internal_power", []))
                    if not power.attributes:
                        quoted(power, "related_pin", related)
                    power.groups.append(table(kind, axes.power_template, need(arc, kind, where), axes.slew,
                                              axes.load, f"{where} {kind}"))
        if clock is None:
            needed = [(pin, "combinational") for pin in inputs]
        else:
            needed = [(pin, "combinational") for pin in inputs if pin != clock]
            needed += [(clock, "rising_edge"), (clock, "falling_edge")]
        for related, timing_type in needed:
            if (related, timing_type) not in seen:
                raise BladeError(f"{name}: arc {timing_type} from {related} is missing")

        # OpenSTA 3.1 enables a latch's data arcs on the edge of the first clock arc on Y, so the precharge arc is
        # written ahead of the evaluate arc, whatever order the results give, or no evaluate arrival passes a level.
        timings.sort(key=lambda timing: timing["timing_type"] == "rising_edge")
        return timings + list(powers.values())


def power_pins():
    found = []
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        group = Group("pg_pin", [name])
        simple(group, "pg_type", kind)
        quoted(group, "voltage_name", name)
        found.append(group)
    return found


def related_rails(pin):
    quoted(pin, "related_power_pin", "VDD")
    quoted(pin, "related_ground_pin", "VSS")


def write(results, path):
    """Write one corner's characterisation results as a Liberty file. Nothing is written if any part is refused."""
    made_by = need(results, "made_by", "results")
    text = f"/* Generated by {made_by} */\n{Library(results).group()}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
