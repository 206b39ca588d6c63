import concurrent.futures
import json
import time
from pathlib import Path

from . import between, char, library, liberty, spice
from .errors import BladeError

# DENSE GRIDS
# The kit's points and the middles between them, with quarter points where the delay bends at light loads and fast
# edges. Every candidate index point is one of these.
DENSE_SLEWS = (0.0186, 0.038, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263,
               1.8852, 2.5074)
LOW_DENSE_SLEWS = (*DENSE_SLEWS, 3.7537, 5.0)
DENSE_LOADS = (0.001, 0.0025, 0.004, 0.006, 0.0085, 0.0115, 0.0155, 0.0195, 0.0234, 0.0312, 0.039, 0.0519, 0.0648,
               0.0864, 0.108, 0.144, 0.18, 0.24, 0.3)
DENSE = {"1.2": char.Index(DENSE_SLEWS, DENSE_LOADS, ()), "low": char.Index(LOW_DENSE_SLEWS, DENSE_LOADS, ())}

# The chosen index must read the dense grid within this many allowances (3.5% or 1.4 ps), so that the points that lie
# between the dense ones, and a rebuild's small changes, still fall inside the allowance. 0.6 gave 8 x 6 and 7 x 5
# domino tables, about two minutes more for the whole cell list, whose characterisation is at its budget with 0.7.
TARGET = 0.7


# RUNS

def logic_cells(root):
    return [char.built_cell(name, root) for name, spec in library.CELLS.items() if spec.kind in char.KINDS]


def simulate(supply, folder, workers, show=print):
    """Every delay arc of every logic cell over the supply's dense grid, at both of its corners."""
    root, axes = library.root(), DENSE[supply]
    cells = logic_cells(root)
    work = [(corner, cell, arc) for corner in (spice.CORNERS[name] for name in char.SUPPLIES[supply])
            for cell in cells for arc in between.arcs(cell, corner)]
    results, started = {}, time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(arc.measure, Path(folder) / corner.name / cell.name / arc.name.replace(" ", "_"), axes):
                   (corner, cell, arc) for corner, cell, arc in work}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            corner, cell, arc = futures[future]
            result = future.result()
            results.setdefault(corner.name, {}).setdefault(cell.name, {})[arc.name] = {
                kind: result[kind] for kind in arc.kinds}
            show(f"{corner.name:8} {cell.name:12} {arc.name:14} {result['runs']:4} runs   arcs {done}/{len(work)}, "
                 f"{time.time() - started:.0f} s")
    return {"supply": supply, "slews": list(axes.slews), "loads": list(axes.loads), "results": results,
            "seconds": round(time.time() - started, 1), "workers": workers}


def stored(path):
    """Dense results written by an earlier run, checked for their shape."""
    try:
        data = json.loads(Path(path).read_text())
        slews, loads, results, _ = data["slews"], data["loads"], data["results"], data["commit"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BladeError(f"{path} holds no dense results ({error})") from None
    for name, table in tables_of(data):
        if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
            raise BladeError(f"{path}: {name} is not {len(slews)} by {len(loads)}")
    if not results:
        raise BladeError(f"{path} holds no arcs")
    return data


def of_kind(data, kind):
    """The dense results of the cells of one kind."""
    results = {corner: {cell: arcs for cell, arcs in cells.items() if library.spec(cell).kind == kind}
               for corner, cells in data["results"].items()}
    if not any(results.values()):
        raise BladeError(f"the dense results hold no {kind} cell")
    return data | {"results": results}


def tables_of(data):
    """(corner cell arc kind, table) of every table of a run, in a fixed order."""
    return [(f"{corner} {cell} {arc} {kind}", table)
            for corner, cells in sorted(data["results"].items()) for cell, arcs in sorted(cells.items())
            for arc, kinds in sorted(arcs.items()) for kind, table in sorted(kinds.items())]


# CHOICE OF POINTS

def worst_excess(data, slews, loads, target=TARGET):
    """The greatest excess over every dense point of every table when only the chosen positions are kept, where it
    lies, and the sum of the excesses above the target."""
    dense_slews, dense_loads = data["slews"], data["loads"]
    worst, where, over = 0.0, None, 0.0
    for name, values in tables_of(data):
        kept = liberty.Table(tuple(dense_slews[row] for row in slews), tuple(dense_loads[column] for column in loads),
                             tuple(tuple(values[row][column] for column in loads) for row in slews))
        for row, slew in enumerate(dense_slews):
            for column, load in enumerate(dense_loads):
                value = between.excess(kept.interpolated(slew, load), values[row][column])
                over += max(0.0, value - target)
                if value > worst:
                    worst, where = value, (name, slew, load)
    return worst, where, over


def choose(data, target=TARGET):
    """Positions in the dense slews and loads: the two ends of each, then one point at a time where it lowers the
    worst excess most, until the target is met. Points that the target can then spare are dropped again."""
    ends = lambda axis: [0, len(data[axis]) - 1]
    slews, loads, steps = ends("slews"), ends("loads"), []
    worst, where, over = worst_excess(data, slews, loads, target)
    steps.append(("start", None, worst, where))
    while worst > target:
        trials = [(axis, position) for axis, chosen in (("slews", slews), ("loads", loads))
                  for position in range(len(data[axis])) if position not in chosen]
        if not trials:
            raise BladeError(f"every dense point is taken and the worst excess is still {worst:.2f}")
        best = None
        for axis, position in trials:
            trial_slews = sorted(slews + [position]) if axis == "slews" else slews
            trial_loads = sorted(loads + [position]) if axis == "loads" else loads
            found = worst_excess(data, trial_slews, trial_loads, target)
            if best is None or (found[0], found[2]) < (best[2][0], best[2][2]):
                best = (axis, position, found)
        axis, position, (worst, where, over) = best
        (slews if axis == "slews" else loads).append(position)
        slews.sort()
        loads.sort()
        steps.append(("add", (axis, data[axis][position]), worst, where))
    while True:
        spare = []
        for axis, chosen in (("slews", slews), ("loads", loads)):
            for position in chosen[1:-1]:
                trial = [other for other in chosen if other != position]
                found = worst_excess(data, trial if axis == "slews" else slews, trial if axis == "loads" else loads,
                                     target)
                if found[0] <= target:
                    spare.append((found[0], axis, position, found))
        if not spare:
            break
        _, axis, position, (worst, where, over) = min(spare)
        (slews if axis == "slews" else loads).remove(position)
        steps.append(("drop", (axis, data[axis][position]), worst, where))
    return ([data["slews"][row] for row in slews], [data["loads"][column] for column in loads], worst, where, steps)


def positions(dense, points, what):
    """The positions of index points in a dense axis; a point that is not on it stops."""
    missing = [point for point in points if point not in dense]
    if missing:
        raise BladeError(f"the {what} {', '.join(map(str, missing))} are not points of the dense grid")
    return [dense.index(point) for point in points]


def per_table(data, slews, loads):
    """The worst excess of each table for the index given as values."""
    rows = positions(data["slews"], slews, "slews")
    columns = positions(data["loads"], loads, "loads")
    found = {}
    for name, values in tables_of(data):
        single = {"results": {"_": {"_": {"_": {"_": values}}}}, "slews": data["slews"], "loads": data["loads"]}
        found[name] = worst_excess(single, rows, columns)[:2]
    return found


# CHECK OF THE WRITTEN LIBERTY

def check(corner_names, workers, folder, show=print):
    """Every delay and slew table of every logic cell in build/lib read at the middle of each of its index cells,
    against a run there."""
    root = library.root()
    cells = logic_cells(root)
    work = []
    for corner in (spice.CORNERS[name] for name in corner_names):
        written = liberty.read(root / char.LIBRARY_FOLDER / f"{char.library_name(corner)}.lib")
        work += [(corner, written, cell, arc) for cell in cells for arc in between.arcs(cell, corner)]
    points, started = {}, time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(between.compare, written, cell, corner, arc,
                               Path(folder) / corner.name / cell.name / arc.name.replace(" ", "_")): (corner, cell, arc)
                   for corner, written, cell, arc in work}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            corner, cell, arc = futures[future]
            points.setdefault(corner.name, []).extend(future.result())
            show(f"{corner.name:8} {cell.name:12} {arc.name:14} arcs {done}/{len(work)}, {time.time() - started:.0f} s")
    return points


def check_text(points, command, commit):
    lines = ["# Liberty tables between their index points", "",
             f"Made by `{command}` on the tree of commit {commit}, from the Liberty files in build/lib/. Every delay and "
             "slew table of every logic cell is read at the middle of each of its index cells, linear along each "
             "index as OpenSTA reads it, and set against a run of `blade char`'s own bench at that point on the "
             "extracted netlist. The excess is the distance over the allowance of 5% or 2 ps, and a point misses "
             "above 1.", "",
             "| Corner | Cell | Points | Misses | Worst excess | Table | Slew (ns) | Load (pF) | Liberty (ps) | ngspice (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    order = [name for names in char.SUPPLIES.values() for name in names]
    for corner in sorted(points, key=order.index):
        for cell in sorted({point.cell for point in points[corner]}, key=list(library.CELLS).index):
            mine = [point for point in points[corner] if point.cell == cell]
            worst = between.worst(mine)
            lines.append(f"| {corner} | {cell} | {len(mine)} | {sum(point.excess > 1 for point in mine)} | "
                         f"{worst.excess:.2f} | {worst.arc}, {worst.kind} | {worst.slew:.4g} | {worst.load:.4g} | "
                         f"{worst.table * 1e3:.1f} | {worst.simulated * 1e3:.1f} |")
    return "\n".join([*lines, ""])


# REPORT
# the index of the first release, the kit's own points at the full supply and five of them at the reduced one
FIRST_RELEASE = {"1.2": ((0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
                         (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)),
                 "low": ((0.0186, 0.174, 0.6408, 2.5074, 5.0), (0.001, 0.0234, 0.0648, 0.18, 0.3))}


def index_text(points):
    return ", ".join(f"{point:g}" for point in points)


def at_text(where):
    return f"{where[0]}, {where[1]:g} ns, {where[2]:g} pF"


def report(runs, chosen, command, commit):
    """The committed report: the chosen index of each supply and kind of cell, how it was found, and what it gives
    beside the first release's index."""
    lines = ["# Index points of the delay and slew tables", "",
             f"Made by `{command}` on the tree of commit {commit}. For each supply, every delay arc of every logic "
             "cell is run on its extracted netlist over a dense grid at both of the supply's corners, with the "
             "benches of `blade char`. Each kind of cell then gets the index that is chosen from the dense points, "
             "and every figure below is the worst excess over the dense grid: the distance of a table read between "
             f"its points from the dense run, over the allowance of 5% or 2 ps. The target is {TARGET}.", ""]
    for supply, data in runs.items():
        first_slews, first_loads = FIRST_RELEASE[supply]
        lines += [f"## {' and '.join(char.SUPPLIES[supply])}", "",
                  f"Dense grid: {len(data['slews'])} slews by {len(data['loads'])} loads, run on the tree of commit "
                  f"{data['commit']} in {data['seconds']:.0f} s on {data['workers']} workers.", "",
                  "| Cells | Index | Slews (ns) | Loads (pF) | Points | Worst excess | At |", "|---|---|---|---|---|---|---|"]
        for kind in char.KINDS:
            part = of_kind(data, kind)
            slews, loads, worst, where, _ = chosen[supply, kind]
            before = worst_excess(part, positions(data["slews"], first_slews, "slews"),
                                  positions(data["loads"], first_loads, "loads"))
            for name, index_slews, index_loads, excess, at in (
                    ("first release", first_slews, first_loads, *before[:2]), ("chosen", slews, loads, worst, where)):
                lines.append(f"| {kind} | {name} | {index_text(index_slews)} | {index_text(index_loads)} | "
                             f"{len(index_slews)} x {len(index_loads)} | {excess:.2f} | {at_text(at)} |")
        for kind in char.KINDS:
            lines += ["", f"Steps for the {kind} cells:", "", "| Step | Point | Worst excess after | At |", "|---|---|---|---|"]
            for step, point, excess, at in chosen[supply, kind][4]:
                named = f"{point[0][:-1]} {point[1]:g}" if point else "the two ends"
                lines.append(f"| {step} | {named} | {excess:.2f} | {at_text(at)} |")
        lines += ["", "| Corner | Cell | Worst table, first release | Excess | Worst table, chosen index | Excess |",
                  "|---|---|---|---|---|---|"]
        for kind in char.KINDS:
            slews, loads = chosen[supply, kind][:2]
            old = per_table(of_kind(data, kind), first_slews, first_loads)
            new = per_table(of_kind(data, kind), slews, loads)
            for corner in char.SUPPLIES[supply]:
                for cell in sorted(data["results"].get(corner, {}), key=list(library.CELLS).index):
                    names = [name for name in old if name.startswith(f"{corner} {cell} ")]
                    if not names:
                        continue
                    worst_old = max(names, key=lambda name: old[name][0])
                    worst_new = max(names, key=lambda name: new[name][0])
                    lines.append(f"| {corner} | {cell} | {worst_old.split(' ', 2)[2]} | {old[worst_old][0]:.2f} | "
                                 f"{worst_new.split(' ', 2)[2]} | {new[worst_new][0]:.2f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import os
    import subprocess

    parser = argparse.ArgumentParser(prog="python -m blade.index_study")
    parser.add_argument("--supply", action="append", choices=list(char.SUPPLIES),
                        help="1.2 or low (default both)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--from-results", action="store_true",
                        help="choose again from the dense results of an earlier run in build/study/index/")
    parser.add_argument("--check", action="store_true",
                        help="read the Liberty in build/lib between its index points against runs there, in place of the study")
    parser.add_argument("--report", default="doc/reports", help="folder of the committed report (default doc/reports)")
    args = parser.parse_args(argv)
    root = library.root()
    folder = root / "build" / "study" / "index"
    supplies = args.supply or list(char.SUPPLIES)
    command = "python -m blade.index_study" + "".join(f" --supply {supply}" for supply in args.supply or [])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    out = root / args.report
    try:
        if args.check:
            corners = [name for supply in supplies for name in char.SUPPLIES[supply]]
            points = check(corners, args.workers, root / "build" / "study" / "between")
            out.mkdir(parents=True, exist_ok=True)
            (out / "liberty_between_points.md").write_text(check_text(points, command + " --check", commit))
            misses = sum(point.excess > 1 for found in points.values() for point in found)
            print(f"{sum(map(len, points.values()))} points, {misses} misses")
            return 1 if misses else 0
        runs = {}
        for supply in supplies:
            path = folder / f"{supply}.json"
            if args.from_results:
                runs[supply] = stored(path)
            else:
                folder.mkdir(parents=True, exist_ok=True)
                runs[supply] = simulate(supply, folder / supply, args.workers) | {"commit": commit}
                path.write_text(json.dumps(runs[supply]))
        chosen = {(supply, kind): choose(of_kind(data, kind)) for supply, data in runs.items() for kind in char.KINDS}
        for (supply, kind), (slews, loads, worst, _, _) in chosen.items():
            print(f"{supply} {kind}: slews {index_text(slews)}; loads {index_text(loads)}; worst excess {worst:.2f}")
        out.mkdir(parents=True, exist_ok=True)
        (out / "liberty_index.md").write_text(report(runs, chosen, command, commit))
    except BladeError as error:
        print(f"python -m blade.index_study: {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
