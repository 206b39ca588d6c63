import argparse
import json
import shutil
import subprocess
import sys

from . import library
from .errors import BladeError

CONFIG = "signoff/blade.toml"
DRAWN = "lock,drc,abutment,lvs,pex,lef,original"


def build_command(args):
    from .build import build

    for name in args.cells:
        for path in build(name, args.kkeeper, args.views):
            print(f"wrote {path.relative_to(library.root())}")


def check_command(args):
    """Extract the cell, run signoff's drawn checks, and print that cell's items."""
    signoff = shutil.which("signoff")
    if not signoff:
        raise BladeError("signoff is not on PATH; the project's sign-off needs it")
    root = library.root()
    library.spec(args.cell)
    extracted = subprocess.run([signoff, "extract", CONFIG, args.cell], cwd=root, text=True, capture_output=True)
    print(extracted.stdout.strip())
    done = subprocess.run([signoff, "run", CONFIG, "--only", DRAWN], cwd=root, text=True, capture_output=True)
    report = root / "build" / "signoff" / "blade" / "report.json"
    if not report.exists():
        raise BladeError(f"signoff wrote no report.json; its last lines were: {done.stdout.strip().splitlines()[-3:]}")
    failed, shown = False, 0
    for check, result in json.loads(report.read_text())["checks"].items():
        for item in result.get("items", []):
            if item["name"] == args.cell or item["name"].startswith(args.cell + "/"):
                failed |= item.get("status") != "pass"
                shown += 1
                print(f"{check:10} {item.get('status', '?'):5} {item['name']}: {item.get('text', '')}")
    if not shown:
        raise BladeError(f"signoff's report holds no item of {args.cell}")
    if extracted.returncode != 0 or failed:
        raise BladeError(f"{args.cell} does not pass its drawn checks")
    if library.spec(args.cell).kind == "domino":
        from .measure import kkeeper_extracted

        print(f"Kkeeper on the extracted netlist at typ: {kkeeper_extracted(args.cell, root):.4f}")


def not_written(what):
    def stop(_args):
        raise BladeError(f"{what} is not written yet; it stands on signoff/pending")
    return stop


def parser():
    top = argparse.ArgumentParser(prog="blade", description="The blade domino cell library for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="size a cell, write its CDL, GDS and LEF")
    build.add_argument("cells", nargs="+")
    build.add_argument("--kkeeper", type=float, default=0.1, help="keeper over pull-down saturation current (default 0.1)")
    build.add_argument("--views", default="cells", help="folder of the committed views (default cells)")
    build.set_defaults(run=build_command)

    check = commands.add_parser("check", help="extract a cell and run signoff's drawn checks on it")
    check.add_argument("cell")
    check.set_defaults(run=check_command)

    char = commands.add_parser("char", help="characterise the library into Liberty and Verilog")
    char.add_argument("--corner", action="append")
    char.add_argument("--vdd")
    char.set_defaults(run=not_written("blade char"))

    leak = commands.add_parser("leak", help="standby leakage of each cell in each state")
    leak.add_argument("--state", action="append")
    leak.set_defaults(run=not_written("blade leak"))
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
