import re
from pathlib import Path

from . import library, spice
from .errors import BladeError


def extracted_netlist(name, root=None):
    root = Path(root) if root else library.root()
    path = root / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        raise BladeError(f"{path.relative_to(root)} is missing: run `signoff extract signoff/blade.toml {name}` (make does) first")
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
