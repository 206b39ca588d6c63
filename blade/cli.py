import argparse
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
import tomllib

from . import library
from .errors import BladeError

CONFIG = "signoff/blade.toml"
DRAWN = "lock,drc,abutment,lvs,pex,lef,original"

# Each call takes well under a minute on the first release, so one that runs on is hung, and fails.
SIGNOFF_LIMIT_SECONDS = 900


def build_command(args):
    from .build import build

    root = library.root()
    for path in build(args.cells, args.kkeeper, args.views, root):
        print(f"wrote {path.relative_to(root)}")


# CHECK

def built_views(name, root):
    """The layout, schematic and LEF files of a cell and of the library's tap, where signoff's configuration puts them."""
    try:
        config = tomllib.loads((root / CONFIG).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BladeError(f"{CONFIG} can't be read: {error}") from None
    shared = config["library"] if isinstance(config.get("library"), dict) else {}
    found = []
    for cell in dict.fromkeys([name, *([shared["tap"]] if isinstance(shared.get("tap"), str) else [])]):
        paths = dict(shared)
        for entry in config.get("cell", []):
            if isinstance(entry, dict) and entry.get("name") == cell:
                paths |= entry
        for key in ("layout", "schematic", "lef"):
            patterns = [paths.get(key)] if isinstance(paths.get(key), str) else paths.get(key)
            if not patterns or not all(isinstance(pattern, str) for pattern in patterns):
                raise BladeError(f"{CONFIG} gives no {key} path for {cell}")
            found += [root / pattern.replace("{cell}", cell) for pattern in patterns]
    return found


def call_signoff(signoff, arguments, root, limit):
    """Run signoff and return (exit code, output). Its tools run in its process group, which a time-out kills whole."""
    shown = " ".join(["signoff", *arguments])
    process = subprocess.Popen([signoff, *arguments], cwd=root, text=True, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise BladeError(f"`{shown}` ran past {limit:g} s and was stopped, so nothing is checked") from None
    return process.returncode, output


def report_items(report, name, started):
    """The items of one cell in signoff's report.json, which must be the one that this run wrote."""
    if not report.exists() or report.stat().st_mtime < started:
        return None
    try:
        checks = json.loads(report.read_text())["checks"]
        return [(check, item) for check, result in checks.items() for item in result.get("items", [])
                if item["name"] == name or item["name"].startswith(name + "/")]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise BladeError(f"{report} is not a report that blade can read ({type(error).__name__}: {error})") from None


def check_command(args):
    """Extract the cell, run signoff's drawn checks, and print that cell's items."""
    if not (math.isfinite(args.time_limit) and args.time_limit > 0):
        raise BladeError(f"--time-limit {args.time_limit:g} must be a positive number of seconds")
    root = library.root()
    spec = library.spec(args.cell)
    missing = [path for path in built_views(args.cell, root) if not path.is_file()]
    if missing:
        raise BladeError(f"{missing[0].relative_to(root)} is missing: run `blade build {args.cell}` first (`make` builds every cell)")
    signoff = shutil.which("signoff")
    if not signoff:
        raise BladeError("signoff is not on PATH; the project's sign-off needs it")

    extract_code, extract_output = call_signoff(signoff, ["extract", CONFIG, args.cell], root, args.time_limit)
    print(extract_output.strip())
    # Less a second, because the kernel stamps files from a coarser clock than time.time().
    started = time.time() - 1
    _, run_output = call_signoff(signoff, ["run", CONFIG, "--only", DRAWN], root, args.time_limit)
    report = root / "build" / "signoff" / "blade" / "report.json"
    items = report_items(report, args.cell, started)
    if items is None:
        raise BladeError(f"signoff wrote no new report.json; its last lines were: {run_output.strip().splitlines()[-3:]}")

    failed = False
    for check, item in items:
        failed |= item.get("status") != "pass"
        print(f"{check:10} {item.get('status', '?'):5} {item['name']}: {item.get('text', '')}")
    if not items:
        raise BladeError(f"signoff's report holds no item of {args.cell}")
    if extract_code != 0 or failed:
        raise BladeError(f"{args.cell} does not pass its drawn checks")
    if spec.kind == "domino":
        from .measure import kkeeper_extracted

        print(f"Kkeeper on the extracted netlist at typ: {kkeeper_extracted(args.cell, root):.4f}")


def char_command(args):
    from . import char

    corners = char.corners(args.corner, args.vdd)
    root = library.root()
    names = args.cells or list(library.CELLS)
    for name in names:
        library.spec(name)
    if args.jobs < 1:
        raise BladeError(f"--jobs {args.jobs} must be at least 1")
    out = root / args.out
    if root.resolve() not in out.resolve().parents:
        raise BladeError(f"--out {args.out} is not a folder inside the project")
    if out.resolve() == (root / "lib").resolve() or (root / ".git") in out.resolve().parents:
        raise BladeError(f"--out {args.out}: blade char writes into build/, and make update copies the files into lib/")
    if args.rewrite and args.cells:
        raise BladeError("--rewrite writes every cell of the stored results, so it takes no --cells")
    if args.cells and out.resolve() == (root / char.LIBRARY_FOLDER).resolve():
        raise BladeError(f"--cells characterises a part of the library, so it needs an --out other than {char.LIBRARY_FOLDER}")
    if args.rewrite:
        char.rewrite(corners, root, out)
        return
    timings = char.run(names, corners, root, out, args.jobs)
    for corner, seconds, runs in timings:
        print(f"=== corner {corner}: {seconds:.0f} s, {runs} runs on {args.jobs} workers")


def leak_command(args):
    from . import leak

    leak.command(args)


def not_written(what):
    def stop(_args):
        raise BladeError(f"{what} is not written yet; it stands on signoff/pending")
    return stop


def parser():
    top = argparse.ArgumentParser(prog="blade", description="The blade domino cell library for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="size cells, write their CDL, GDS and LEF")
    build.add_argument("cells", nargs="+")
    build.add_argument("--kkeeper", type=float, default=0.1, help="keeper over pull-down saturation current (default 0.1)")
    build.add_argument("--views", default=library.VIEWS,
                       help=f"folder inside the project for the GDS, CDL, LEF and keeper.yaml (default {library.VIEWS})")
    build.set_defaults(run=build_command)

    check = commands.add_parser("check", help="extract a cell and run signoff's drawn checks on it")
    check.add_argument("cell")
    check.add_argument("--time-limit", type=float, default=SIGNOFF_LIMIT_SECONDS,
                       help=f"seconds for each signoff call before it is stopped as hung (default {SIGNOFF_LIMIT_SECONDS})")
    check.set_defaults(run=check_command)

    char = commands.add_parser("char", help="characterise the library into Liberty and Verilog")
    char.add_argument("--corner", action="append", help="typ, slow, typ_low or slow_low (default: those of --vdd)")
    char.add_argument("--vdd", help="1.2 for typ and slow (the default), low for typ_low and slow_low")
    char.add_argument("--cells", nargs="+", help="a part of the library, for a trial (default: every built cell)")
    char.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                      help="ngspice processes at once (default: the cores this process may use)")
    char.add_argument("--out", default="build/lib",
                      help="folder for the Liberty files (default build/lib); elsewhere, a trial keeps its results and "
                           "models there too")
    char.add_argument("--rewrite", action="store_true",
                      help="no simulation: write the Liberty and Verilog from the results in build/char/CORNER.json")
    char.set_defaults(run=char_command)

    leak = commands.add_parser("leak", help="standby leakage of each cell in each state")
    leak.add_argument("cells", nargs="*", help="logic cells (default: every one)")
    leak.add_argument("--state", action="append",
                      help="precharge, eval-idle, evaluated, discharged or all (default all; a static cell shows its own)")
    leak.add_argument("--corner", action="append", help="any corner of the library (default typ)")
    leak.add_argument("--json", help="also write the table as JSON into this file")
    leak.set_defaults(run=leak_command)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except BladeError as error:
        print(f"blade: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
