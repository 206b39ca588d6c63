import re
from pathlib import Path

from . import library, spice
from .errors import BladeError


def devices_in(path):
    return sum(1 for line in path.read_text().splitlines() if re.match(r"[MX]\S*\s.*\bsg13_lv_[np]mos\b", line, re.I))


def extracted_netlist(name, root=None):
    """The netlist that signoff extract wrote, refused where it is older than the GDS or holds other devices."""
    root = Path(root) if root else library.root()
    path = root / "build" / "extracted" / f"{name}.spice"
    rerun = f"run `signoff extract signoff/blade.toml {name}` (make does)"
    if not path.exists():
        raise BladeError(f"{path.relative_to(root)} is missing: {rerun} first")
    gds = root / "build" / "gds" / f"{name}.gds"
    if gds.exists() and gds.stat().st_mtime > path.stat().st_mtime:
        raise BladeError(f"{path.relative_to(root)} is older than {gds.relative_to(root)}: {rerun} again")
    schematic = next((candidate for candidate in (root / "build" / "views" / name / f"{name}.cdl", root / "cells" / name / f"{name}.cdl")
                      if candidate.exists()), None)
    if schematic and devices_in(schematic) != devices_in(path):
        raise BladeError(f"{path.relative_to(root)} holds {devices_in(path)} transistors and {schematic.relative_to(root)} "
                         f"{devices_in(schematic)}: {rerun} again")
    return path


def bench_body(deck):
    """A bench deck without its title line and .end, as signoff reads it."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise BladeError(f"{deck} has no title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run_bench(deck, netlist, corner, folder):
    """Run one of the project's benches on a netlist, with the models that blade's own runs load."""
    text = "\n".join([f"* {Path(deck).stem} on {Path(netlist).name} at {corner.name}", spice.header(corner),
                      f".include {Path(netlist).resolve()}", bench_body(deck), ".end", ""])
    return spice.run(text, folder, Path(deck).stem)


def kkeeper_extracted(name, root=None, corner="typ"):
    """Kkeeper of a domino cell on the netlist that signoff extract wrote, by benches/kkeeper.sp."""
    root = Path(root) if root else library.root()
    spec = library.spec(name)
    if spec.kind != "domino":
        raise BladeError(f"{name} is a {spec.kind} cell and has no keeper")
    netlist = extracted_netlist(name, root)
    figure = re.sub(r"\W", "_", name.lower())
    printed = run_bench(root / "benches" / "kkeeper.sp", netlist, spice.CORNERS[corner], root / "build" / "measure" / name)
    return spice.values(printed, figure)[figure]
