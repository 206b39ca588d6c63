import math
import os
import sys
from pathlib import Path

from .errors import BladeError
from .sizes import LMIN_UM

# Y reaches this fraction of VDD at the noise margin
LEVEL = 0.5

# the step of the fine sweep that each margin is read from, in V
FINE_STEP = 0.05e-3

# the tables that benches/noise_margin.sp writes, the input and Y of one cell's fine sweep each
TABLES = {
    "dom_or4_mv": "noise_or4_four.txt",
    "dom_or4_std_mv": "noise_std_four.txt",
    "dom_or4_matched_mv": "noise_matched_four.txt",
    "dom_or4_single_mv": "noise_or4_single.txt",
    "dom_or4_std_single_mv": "noise_std_single.txt",
    "dom_or4_matched_single_mv": "noise_matched_single.txt",
}
PAIRS = {
    "or4_split_vs_std_pct": ("dom_or4_mv", "dom_or4_std_mv"),
    "or4_single_split_vs_std_pct": ("dom_or4_single_mv", "dom_or4_std_single_mv"),
    "or4_split_vs_matched_pct": ("dom_or4_mv", "dom_or4_matched_mv"),
    "or4_single_split_vs_matched_pct": ("dom_or4_single_mv", "dom_or4_matched_single_mv"),
}

# KEEPER
# the keeper ratios and MKP lengths that the deck writes, as 'name = value' lines
KEEPER_TABLE = "noise_keeper.txt"
KKEEPERS = ("dom_or4_kkeeper", "dom_or4_std_kkeeper", "dom_or4_matched_kkeeper")
LENGTHS = ("mkp_drawn_um", "mkp_matched_um")
# the matched twin's Kkeeper must lie this close to the split's, as a fraction of the split's
MATCH_WINDOW = 0.01


def read_table(path):
    """The (input, output) rows of a wrdata table of one vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BladeError(f"{path} is missing: the noise bench wrote no sweep") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BladeError(f"{path}:{number} is not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise BladeError(f"{path}:{number} is not an input and an output: {line.strip()!r}")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise BladeError(f"{path} holds {len(rows)} sweep points; a margin needs at least 2")
    return rows


def check_step(curve, step=FINE_STEP):
    """Every step of a fine sweep must be the stated one, so that a coarse table is never read as a fine one."""
    for (before, _), (after, _) in zip(curve, curve[1:]):
        if abs(after - before - step) > 1e-3 * step:
            raise BladeError(f"the sweep steps from {before:.6g} V to {after:.6g} V, not by {step * 1e3:g} mV")


def margin(curve, level):
    """The first input at which the output reaches level, interpolated between the two sweep points around it.
    curve: (input, output) in rising input. The output must start below level, and a curve that ends below it
    has no margin inside the sweep, which is an error rather than the end of the sweep."""
    inputs = [point[0] for point in curve]
    if len(curve) < 2 or any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise BladeError("the sweep needs at least two points in rising input")
    if curve[0][1] >= level:
        raise BladeError(f"the output starts at {curve[0][1]:.4g} V, not below {level:.4g} V: the cell was not precharged")
    for (before, low), (after, high) in zip(curve, curve[1:]):
        if high >= level:
            return before + (after - before) * (level - low) / (high - low)
    raise BladeError(f"the output stays below {level:.4g} V up to the sweep's end at {curve[-1][0]:.4g} V")


def split_vs_std_pct(split, standard):
    """The difference of the two margins over the standard twin's, in percent, as a magnitude."""
    for name, value in (("split", split), ("standard", standard)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BladeError(f"the {name} margin is {value!r}, not a number")
    if standard <= 0:
        raise BladeError(f"the standard twin's margin is {standard:g}, so no difference can be taken over it")
    return abs(split - standard) / standard * 100


def read_keeper(path):
    """The keeper ratios and MKP lengths that the deck wrote. Each must be there once, and a number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BladeError(f"{path} is missing: the noise bench wrote no keeper ratios") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in KKEEPERS + LENGTHS:
            raise BladeError(f"{path}:{number} is not one of the keeper figures: {line.strip()!r}")
        if name in found:
            raise BladeError(f"{path}:{number} gives {name} a second time")
        try:
            found[name] = float(value)
        except ValueError:
            raise BladeError(f"{path}:{number} gives {name} no number: {line.strip()!r}") from None
    missing = [name for name in KKEEPERS + LENGTHS if name not in found]
    if missing:
        raise BladeError(f"{path} gives no {', '.join(missing)}")
    return found


def check_keeper(found):
    """Each Kkeeper must be a ratio between 0 and 1, each MKP length at least Lmin, and the matched twin's Kkeeper
    within the window of the split's. Returns the matched twin's offset from the split in percent."""
    for name in KKEEPERS:
        if not (math.isfinite(found[name]) and 0 < found[name] < 1):
            raise BladeError(f"{name} is {found[name]:g}, not a keeper ratio between 0 and 1")
    for name in LENGTHS:
        if not (math.isfinite(found[name]) and found[name] >= LMIN_UM):
            raise BladeError(f"{name} is {found[name]:g}, not a length of at least {LMIN_UM:g} um")
    split, matched = found["dom_or4_kkeeper"], found["dom_or4_matched_kkeeper"]
    offset = (matched / split - 1) * 100
    if abs(offset) > MATCH_WINDOW * 100:
        raise BladeError(f"the matched twin's Kkeeper {matched:.5g} lies {offset:+.3f}% from the split's {split:.5g}, "
                         f"outside the {MATCH_WINDOW * 100:g}% window")
    return offset


def figures(folder, vdd):
    """Every figure of the noise bench from the tables in folder, in mV and percent."""
    level = LEVEL * vdd
    # the level is printed too, so that a run's log shows which supply the margins were read against
    found = {"level_mv": level * 1e3}
    keeper = read_keeper(Path(folder) / KEEPER_TABLE)
    offset = check_keeper(keeper)
    found.update(keeper, matched_kkeeper_offset_pct=offset)
    for name, table in TABLES.items():
        try:
            curve = read_table(Path(folder) / table)
            check_step(curve)
            found[name] = margin(curve, level) * 1e3
        except BladeError as error:
            raise BladeError(f"{name}: {error}") from None
    for name, (split, standard) in PAIRS.items():
        found[name] = split_vs_std_pct(found[split], found[standard])
    return found


# MKP OF THE TWIN

def netlists(folder):
    """The text of every deck in folder and of every file that a deck includes."""
    folder = Path(folder)
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise BladeError(f"{folder} holds no deck")
    texts = {}
    for deck in decks:
        text = deck.read_text()
        texts[deck] = text
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() in (".include", ".inc"):
                path = folder / fields[1].strip("'\"")
                if path not in texts:
                    try:
                        texts[path] = path.read_text()
                    except FileNotFoundError:
                        raise BladeError(f"{deck.name} includes {fields[1]}, which is missing") from None
    return texts


def subcircuits(texts, cell):
    """The cards of every definition of cell, with continuation lines joined."""
    found = []
    for path, text in texts.items():
        cards = []
        for line in text.splitlines():
            if line.startswith("+") and cards:
                cards[-1] += " " + line[1:]
            else:
                cards.append(line)
        body = None
        for card in cards:
            fields = card.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
                body = []
            elif keyword == ".ends" and body is not None:
                found.append((path, body))
                body = None
            elif body is not None:
                body.append(fields)
        if body is not None:
            raise BladeError(f"{path} opens {cell} and never ends it")
    return found


def keeper_instance(texts, cell="DOM_OR4_STD"):
    """The instance name of MKP in the one definition of cell: the sg13_lv_pmos with its gate on Y that joins
    VDD and X. Magic numbers the devices in layout order, so the name is found by these nets every run."""
    definitions = subcircuits(texts, cell)
    if len(definitions) != 1:
        raise BladeError(f"the run's netlists hold {len(definitions)} definitions of {cell}, not one")
    path, body = definitions[0]
    keepers = []
    for fields in body:
        nets = [field for field in fields[1:] if "=" not in field]
        if not fields[0].lower().startswith("x") or len(nets) != 5 or nets[4].lower() != "sg13_lv_pmos":
            continue
        drain, gate, source = (net.lower() for net in nets[:3])
        if gate == "y" and {drain, source} == {"vdd", "x"}:
            keepers.append(fields[0].lower())
    if len(keepers) != 1:
        raise BladeError(f"{cell} in {path} holds {len(keepers)} PMOS devices with the gate on Y between VDD and X "
                         f"({', '.join(keepers) or 'none'}), not one")
    return keepers[0]


def write_keeper_script(folder, cell, script):
    """An ngspice script that sets twin_keeper to MKP's instance name. A stale script is removed first, so a failed
    search leaves none for the deck to read."""
    script = Path(folder) / script
    script.unlink(missing_ok=True)
    name = keeper_instance(netlists(folder), cell)
    script.write_text(f"*ng_script\nset twin_keeper = {name}\n")
    return name


# ENTRY POINTS

def main(argv=None):
    """The bench's post script: reads the run folder and VDD that signoff sets, and prints each figure.
    With 'keeper CELL SCRIPT' it writes the deck's script that names MKP instead, in the working folder."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        if len(argv) != 3 or argv[0] != "keeper":
            print("error: the arguments are keeper CELL SCRIPT", file=sys.stderr)
            return 1
        try:
            write_keeper_script(Path.cwd(), argv[1], argv[2])
        except BladeError as error:
            # on stdout, so that the error stands in the ngspice log that signoff reads
            print(f"error: {error}")
            return 1
        return 0
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_DIR and a numeric SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        found = figures(folder, vdd)
    except BladeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
