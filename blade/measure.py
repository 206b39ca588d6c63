import math
import os
import re
from pathlib import Path

from . import library, speed, spice
from .errors import BladeError


SECTION = re.compile(r"^\*\s+(\S+)\s*$")
# signoff treats every name with the kit's prefix as a kit cell
KIT_PREFIX = "sg13g2_"
TRANSISTOR = re.compile(r"[MX]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\s.*\bl=(\S+)", re.I)


def transistors(text):
    """The transistors of a netlist, with the fingers of one device (same model, gate, length and pair of
    source and drain nets) counted once. A line that names a transistor model but does not read so counts as none."""
    found = set()
    for line in text.splitlines():
        if match := TRANSISTOR.match(line):
            drain, gate, source, model, length = match.groups()
            found.add((model.lower(), gate.lower(), frozenset((drain.lower(), source.lower())), length.lower()))
    return len(found)


def devices_in(path):
    return transistors(path.read_text())


def layout_path(name, root):
    return root / library.VIEWS / name / f"{name}.gds"


def kit_cdl():
    return Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")


def kit_schematic(name):
    """The subcircuit of one kit cell in the kit's own CDL."""
    path = kit_cdl()
    if not path.is_file():
        raise BladeError(f"the kit's CDL is not at {path}, so the extracted {name} has no schematic to be compared with")
    found = re.findall(rf"(?msi)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", path.read_text())
    if len(found) != 1:
        raise BladeError(f"the kit's CDL {path} holds {len(found)} subcircuits {name}, not one")
    return found[0]


def extracted_netlist(name, root=None):
    """The netlist that signoff extract wrote, refused where it is older than the GDS or holds other devices than
    the schematic. A blade cell needs its GDS and its CDL, and a kit cell is compared with the kit's CDL."""
    root = Path(root) if root else library.root()
    path = root / "build" / "extracted" / f"{name}.spice"
    rerun = f"run `signoff extract signoff/blade.toml {name}` (make does)"
    if not path.exists():
        raise BladeError(f"{path.relative_to(root)} is missing: {rerun} first")

    # kit cells
    if name.startswith(KIT_PREFIX):
        expected, schematic = transistors(kit_schematic(name)), f"{name} in the kit's CDL"

    # blade cells
    else:
        library.spec(name)      # an unknown name stops here
        gds = layout_path(name, root)
        if not gds.exists():
            raise BladeError(f"{gds.relative_to(root)} is missing, so {path.relative_to(root)} cannot be dated against it: "
                             f"run make")
        if gds.stat().st_mtime > path.stat().st_mtime:
            raise BladeError(f"{path.relative_to(root)} is older than {gds.relative_to(root)}: {rerun} again")
        # the schematic of the same build as the GDS beside it, never the committed copy
        found = root / library.VIEWS / name / f"{name}.cdl"
        if not found.exists():
            raise BladeError(f"{name} has no schematic {found.relative_to(root)}, so {path.relative_to(root)} cannot be "
                             f"compared with one: run make")
        expected, schematic = devices_in(found), found.relative_to(root)

    extracted = devices_in(path)
    if extracted != expected:
        raise BladeError(f"{path.relative_to(root)} holds {extracted} transistors and {schematic} {expected}: {rerun} again")
    return path


def bench_body(deck):
    """A bench deck without its title line and .end, as signoff reads it."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise BladeError(f"{deck} has no title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def cell_part(deck, name):
    """The lines of a bench deck ahead of its first cell section, and the section of one cell (from '* DOM_OR4' to the next)."""
    shared, parts, current = [], {}, None
    for line in bench_body(deck).splitlines():
        if (found := SECTION.match(line)) and found[1] in library.CELLS:
            current = parts.setdefault(found[1], [])
        (shared if current is None else current).append(line)
    if name not in parts:
        raise BladeError(f"{deck} has no section for {name}")
    return "\n".join(shared + parts[name])


def run_bench(deck, netlists, corner, folder, cell=None):
    """Run one of the project's benches on one netlist or a list of them, with the models that blade's own runs load.
    With cell, only the shared lines and that cell's section run."""
    netlists = [netlists] if isinstance(netlists, (str, Path)) else list(netlists)
    names = ", ".join(Path(netlist).name for netlist in netlists)
    body = cell_part(deck, cell) if cell else bench_body(deck)
    text = "\n".join([f"* {Path(deck).stem} on {names} at {corner.name}", spice.header(corner),
                      *(f".include {Path(netlist).resolve()}" for netlist in netlists), body, ".end", ""])
    return spice.run(text, folder, Path(deck).stem)


def kkeeper_extracted(name, root=None, corner="typ"):
    """Kkeeper of a domino cell on the netlist that signoff extract wrote, by benches/kkeeper.sp."""
    root = Path(root) if root else library.root()
    spec = library.spec(name)
    if spec.kind != "domino":
        raise BladeError(f"{name} is a {spec.kind} cell and has no keeper")
    netlist = extracted_netlist(name, root)
    figure = re.sub(r"\W", "_", name.lower())
    printed = run_bench(root / "benches" / "kkeeper.sp", netlist, spice.CORNERS[corner], root / "build" / "measure" / name, name)
    return spice.values(printed, figure)[figure]


def twins_within_one_step(split, twin, shorter, at, longer):
    """The grid step and the distance of the split cell's and the twin's Kkeeper, refused where they lie more than
    one step apart. One step is the smaller change of the twin's Kkeeper (at, on the schematic) for its MKP one grid
    point shorter or longer."""
    figures = {"split": split, "twin": twin, "shorter": shorter, "at": at, "longer": longer}
    for label, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BladeError(f"the twins' step check has no Kkeeper for {label}: {value!r}")

    step = min(shorter - at, at - longer)
    if step <= 0:
        raise BladeError(f"the twin's Kkeeper is {shorter:.5f}, {at:.5f} and {longer:.5f} with MKP one grid point shorter, "
                         f"as sized and longer, so its grid step {step:.5f} is not positive")
    apart = abs(split - twin)
    if apart > step:
        raise BladeError(f"the split cell's Kkeeper {split:.5f} and the twin's {twin:.5f} lie {apart:.5f} apart, "
                         f"more than one grid step ({step:.5f})")
    return step, apart


# KIT COMPARISON

KIT_COMPARE_CELLS = ("DOM_OR4", "DOM_AND2", "sg13g2_or4_1", "sg13g2_and2_1", "sg13g2_inv_1")
VECTORS = tuple(f"{value:04b}" for value in range(16))   # A B C D
AND2_VECTORS = ("00", "01", "10", "11")                   # A B
# Each input's delays are printed by the deck, and the slowest of each cell with the ratios by blade.speed.
KIT_COMPARE_FIGURES = (*speed.INPUT_FIGURES, *speed.FIGURES,
                       "or4_leak_mean_pw", "or4_leak_worst_pw",
                       "dom_or4_precharge_leak_pw", "dom_or4_precharge_leak_mean_pw", "dom_or4_precharge_leak_ratio",
                       "dom_or4_eval_idle_leak_pw", "dom_or4_evaluated_leak_pw", "dom_or4_discharged_leak_pw",
                       "dom_or4_precharge_x_least_mv", "dom_or4_precharge_y_most_mv", "dom_or4_evaluated_x_most_mv",
                       "dom_or4_evaluated_y_least_mv", "dom_or4_eval_idle_x_mv", "dom_or4_eval_idle_y_mv",
                       "dom_or4_discharged_x_mv", "dom_or4_discharged_y_mv",
                       *(f"or4_leak_{vector}_pw" for vector in VECTORS),
                       *(f"dom_or4_precharge_leak_{vector}_pw" for vector in VECTORS),
                       *(f"dom_or4_evaluated_leak_{vector}_pw" for vector in VECTORS[1:]),
                       "and2_leak_mean_pw", "and2_leak_worst_pw",
                       "dom_and2_precharge_leak_pw", "dom_and2_precharge_leak_mean_pw", "dom_and2_precharge_leak_ratio",
                       "dom_and2_eval_idle_leak_pw", "dom_and2_evaluated_leak_pw", "dom_and2_discharged_leak_pw",
                       "dom_and2_precharge_x_least_mv", "dom_and2_precharge_y_most_mv", "dom_and2_evaluated_x_mv",
                       "dom_and2_evaluated_y_mv", "dom_and2_eval_idle_x_least_mv", "dom_and2_eval_idle_y_most_mv",
                       "dom_and2_discharged_x_most_mv", "dom_and2_discharged_y_least_mv",
                       *(f"and2_leak_{vector}_pw" for vector in AND2_VECTORS),
                       *(f"dom_and2_precharge_leak_{vector}_pw" for vector in AND2_VECTORS),
                       *(f"dom_and2_eval_idle_leak_{vector}_pw" for vector in AND2_VECTORS[:3]),
                       *(f"dom_and2_discharged_leak_{vector}_pw" for vector in AND2_VECTORS[:3]),
                       "dom_and2_evaluated_leak_11_pw")
PRINTED_FIGURES = tuple(name for name in KIT_COMPARE_FIGURES if name not in speed.FIGURES)


def kit_compare_figures(text):
    """Every figure that benches/kit_compare.sp prints, and those that blade.speed adds to them as the bench's post
    script does. One that is missing or not a finite number stops."""
    found = spice.values(text, *PRINTED_FIGURES) | speed.figures(text)
    return {name: found[name] for name in KIT_COMPARE_FIGURES}


def kit_compare(root=None, corner="typ", deck=None, folder=None):
    """The comparison bench on the netlists that signoff extract wrote for the domino cells and the kit cells."""
    root = Path(root) if root else library.root()
    netlists = [extracted_netlist(name, root) for name in KIT_COMPARE_CELLS]
    text = run_bench(deck or root / "benches" / "kit_compare.sp", netlists, spice.CORNERS[corner],
                     folder or root / "build" / "measure" / "kit_compare")
    return kit_compare_figures(text)
