import json
from pathlib import Path

from . import char, library, spice
from .errors import BladeError

STATES = ("precharge", "eval-idle", "evaluated", "discharged")


def chosen_states(names):
    """The state kinds that --state names; all, or none given, is every one."""
    if not names or "all" in names:
        return list(STATES)
    for name in names:
        if name not in STATES:
            raise BladeError(f"no state is called {name}; the states are {', '.join(STATES)} and all")
    return [name for name in STATES if name in names]


def chosen_corner(name):
    if name not in spice.CORNERS:
        raise BladeError(f"no corner is called {name}; the corners are {', '.join(spice.CORNERS)}")
    return spice.CORNERS[name]


def chosen_cells(names):
    """Every logic cell of the library, or those named, each of which must be a logic cell."""
    if not names:
        return [name for name, spec in library.CELLS.items() if spec.kind in ("static", "domino")]
    for name in names:
        if library.spec(name).kind not in ("static", "domino"):
            raise BladeError(f"{name} has no transistors and so no leakage state")
    return list(dict.fromkeys(names))


def worst(states):
    """The state of the greatest leakage from all sources; the first of equal ones."""
    return char.worst_leakage([{"when": state["when"], "value": state["all_pw"], "state": state} for state in states])["state"]


def measure(names, corners, kinds, root, show=print):
    """Each cell's states of the chosen kinds at each corner, with the worst of them. A static cell has no domino
    state, so all of its states are shown whatever the kinds."""
    rows = []
    for corner in corners:
        for name in names:
            cell = char.built_cell(name, root)
            states = char.standing_power(cell, corner, root / "build" / "leak" / corner.name / name)
            kept = [state for state in states if state["kind"] == "static" or state["kind"] in kinds]
            rows.append({"cell": name, "corner": corner.name, "states": kept, "worst": worst(kept)["when"]})
    return rows


def table(rows):
    lines = [f"{'cell':12} {'corner':9} {'state':10} {'when':22} {'X (V)':>7} {'Y (V)':>7} {'VDD (pW)':>10} {'all (pW)':>10}"]
    for row in rows:
        for state in row["states"]:
            x = f"{state['settled']['x']:.3f}" if "x" in state["settled"] else "-"
            mark = "  worst" if state["when"] == row["worst"] else ""
            lines.append(f"{row['cell']:12} {row['corner']:9} {state['kind']:10} {state['when']:22} {x:>7} "
                         f"{state['settled']['y']:7.3f} {state['vdd_pw']:10.2f} {state['all_pw']:10.2f}{mark}")
    return "\n".join(lines)


def command(args):
    kinds = chosen_states(args.state)
    corners = [chosen_corner(name) for name in dict.fromkeys(args.corner or ["typ"])]
    names = chosen_cells(args.cells)
    root = library.root()
    rows = measure(names, corners, kinds, root)
    print(table(rows))
    if args.json:
        path = Path(args.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(rows, indent=1))
        print(f"wrote {args.json}")
