import dataclasses
import math
from pathlib import Path

from . import library, netlist, spice
from .errors import BladeError
from .sizes import DEVICES, GRID_UM, LMIN_UM, WMIN_UM, check_device, snap

CORNER = spice.CORNERS["typ"]
LONGEST_UM = 2.0        # longest keeper gate searched
WIDEST_UM = 1.2         # widest keeper device that the row holds
POINTS = 8              # interior points of a search round, all in one deck
ROUNDS = 12             # search rounds before a search gives up


def split_lengths(lkp, lmin=LMIN_UM):
    """Lkp,1 and Lkp,2 of equation 3 with both widths at Wmin, which needs Lkp of at least 2 Lmin."""
    if lkp < 2 * lmin - 1e-9:
        raise BladeError(f"Lkp = {lkp} um is below 2 Lmin = {2 * lmin:.3f} um, so equation 3 has no split with Lkp,2 >= Lmin")
    return snap(lmin), snap(lkp - lmin)


def footnote_width(lkp, wmin=WMIN_UM, lmin=LMIN_UM):
    """The least Wkp,1 of the special case, Wmin Lmin / (Lkp - Lmin), raised to the grid."""
    if lkp <= lmin + 1e-9:
        raise BladeError(f"Lkp = {lkp} um leaves no length for the special case, which needs Lkp > Lmin = {lmin} um")
    return snap(math.ceil(wmin * lmin / (lkp - lmin) / GRID_UM - 1e-6) * GRID_UM)


def grid(low, high):
    return [snap(low + step * GRID_UM) for step in range(round((high - low) / GRID_UM) + 1)]


def standard_keeper(length):
    return {"MKP": {"w": WMIN_UM, "l": length}}


def split_keeper(w1, l1, w2, l2):
    return {"MKP1": {"w": w1, "l": l1}, "MKP2": {"w": w2, "l": l2}}


def residual(current, target):
    return round((current - target) / target * 100, 4)


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


# INPUT CHECKS

def checked_spec(spec):
    if spec.kind != "domino":
        raise BladeError(f"{spec.name} is a {spec.kind} cell, so it has no keeper to size")
    if spec.pdn not in ("parallel", "series"):
        raise BladeError(f"{spec.name} has a pull-down network of kind {spec.pdn!r}, not parallel or series")
    return spec


def checked_sizes(spec, sizes):
    devices = sizes.get("devices") if isinstance(sizes, dict) else None
    if not isinstance(devices, dict):
        raise BladeError(f"the sizes of {spec.name} hold no devices")
    if missing := [name for name in DEVICES["domino"] if name not in devices]:
        raise BladeError(f"the sizes of {spec.name} lack {', '.join(missing)}")
    return {"devices": {name: check_device(spec.name, name, devices[name]) for name in DEVICES["domino"]}}


def checked_keeper(spec, keeper):
    names = sorted(keeper) if isinstance(keeper, dict) else keeper
    if names not in (["MKP"], ["MKP1", "MKP2"]):
        raise BladeError(f"a keeper of {spec.name} is MKP alone or MKP1 with MKP2, not {names}")
    return {name: check_device(spec.name, name, keeper[name]) for name in names}


def checked_target(spec, target_ua):
    if not positive(target_ua):
        raise BladeError(f"the keeper current of {spec.name} must be a positive number of uA, not {target_ua!r}")
    return round(float(target_ua), 3)


# DECKS

def stimulus(spec, high_inputs):
    return [f"v{pin} {pin} 0 {{vdd}}" if pin in high_inputs else f"v{pin} {pin} 0 0" for pin in spec.inputs]


def supplies():
    return ["vvdd vdd 0 {vdd}", "vvss vss 0 0", "vclk clk 0 {vdd}"]


def pdn_deck(spec, sizes):
    # Every branch of a parallel network is the same device, so the first input stands for the weakest path.
    # A keeper would carry no current with X held at VDD, so the cell is measured without one.
    path = spec.inputs[:1] if spec.pdn == "parallel" else spec.inputs
    cell = netlist.spice(spec, netlist.devices(spec, sizes))
    pins = " ".join(spec.ports)
    lines = [f"* {spec.name} pull-down current, X at VDD, {' '.join(path)} high", spice.header(CORNER), cell,
             *supplies(), *stimulus(spec, path), f"xcell {pins} {spec.name}", "vx xcell.x 0 {vdd}",
             ".control", "op", "let pdn = -i(vx)", "print pdn", ".endc", ".end", ""]
    return "\n".join(lines)


def keeper_deck(spec, sizes, keepers):
    lines = [f"* {spec.name} keeper current, X and Y at 0 V, {len(keepers)} keepers", spice.header(CORNER),
             *supplies(), *stimulus(spec, ())]
    measures = []
    for index, keeper in enumerate(keepers):
        cell = dataclasses.replace(spec, name=f"{spec.name}_{index}")
        pins = " ".join(f"y{index}" if port == "Y" else port for port in spec.ports)
        lines += [netlist.spice(cell, netlist.devices(cell, sizes, keeper)), f"xcell{index} {pins} {cell.name}",
                  f"vx{index} xcell{index}.x 0 0", f"vy{index} y{index} 0 0"]
        measures.append(f"let kp{index} = i(vx{index})")
    names = " ".join(f"kp{index}" for index in range(len(keepers)))
    lines += [".control", "op", *measures, f"print {names}", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(spec, text, names):
    """The printed currents in uA to 1 nA, in the order of names. Each must be there and flow the right way.

    Every decision of the sizer is made on these rounded figures, so that it matches the figures reported.
    """
    found = spice.values(text, *names)
    result = [round(found[name] * 1e6, 3) for name in names]
    if wrong := [name for name, value in zip(names, result) if value <= 0]:
        raise BladeError(f"{spec.name}: ngspice gave no positive current for {', '.join(wrong)}")
    return result


# MEASUREMENTS

class Bench:
    """The schematic of one cell at the typical corner. Keeper currents are kept, so no point is simulated twice."""

    def __init__(self, spec, sizes, folder):
        self.spec = checked_spec(spec)
        self.sizes = checked_sizes(spec, sizes)
        self.folder = Path(folder)
        self.known = {}
        self.decks = 0

    def pdn(self):
        text = spice.run(pdn_deck(self.spec, self.sizes), self.folder, "pdn")
        return currents(self.spec, text, ["pdn"])[0]

    def keepers(self, keepers):
        keepers = [checked_keeper(self.spec, keeper) for keeper in keepers]
        keys = [tuple((name, part["w"], part["l"]) for name, part in keeper.items()) for keeper in keepers]
        fresh = {}
        for key, keeper in zip(keys, keepers):
            if key not in self.known:
                fresh.setdefault(key, keeper)
        if fresh:
            self.decks += 1
            text = spice.run(keeper_deck(self.spec, self.sizes, list(fresh.values())), self.folder, f"keeper{self.decks:02d}")
            self.known.update(zip(fresh, currents(self.spec, text, [f"kp{index}" for index in range(len(fresh))])))
        return [self.known[key] for key in keys]


def measure_ipdn(spec, sizes, folder):
    return Bench(spec, sizes, folder).pdn()


def measure_keepers(spec, sizes, keepers, folder):
    """The currents of several keepers of one cell, from one deck."""
    return Bench(spec, sizes, folder).keepers(keepers)


def measure_keeper(spec, sizes, keeper, folder):
    return measure_keepers(spec, sizes, [keeper], folder)[0]


# SEARCHES

def spread(low, high):
    return sorted({low + round(step * (high - low) / (POINTS + 1)) for step in range(POINTS + 2)})


def nearest(points, target, measure, what):
    """The point of a grid whose current is nearest the target, and that current.

    measure(points) gives the currents of a list of points in one run. The current must be monotonic along
    the grid. A tie goes to the earlier point.
    """
    known = {}

    def fill(low, high):
        wanted = [index for index in spread(low, high) if index not in known]
        known.update(zip(wanted, measure([points[index] for index in wanted])))
        return [index for index in sorted(known) if low <= index <= high]

    low, high = 0, len(points) - 1
    marks = fill(low, high)
    reach = sorted((known[low], known[high]))
    if not reach[0] <= target <= reach[1]:
        raise BladeError(f"{what}: the target {target:.3f} uA is out of reach, as {points[low]} to {points[high]} um "
                         f"give {reach[0]:.3f} to {reach[1]:.3f} uA")

    for _ in range(ROUNDS):
        sense = 1 if known[high] >= known[low] else -1
        for left, right in zip(marks, marks[1:]):
            if sense * (known[right] - known[left]) < 0:
                raise BladeError(f"{what}: the current is not monotonic between {points[left]} and {points[right]} um")
        low, high = next((left, right) for left, right in zip(marks, marks[1:] or marks)
                         if (known[left] - target) * (known[right] - target) <= 0)
        if high - low <= 1:
            best = min((low, high), key=lambda index: (abs(known[index] - target), index))
            return points[best], known[best]
        marks = fill(low, high)
    raise BladeError(f"{what}: no grid point found for {target:.3f} uA within {ROUNDS} rounds")


def lowest(points, measure, what):
    """The point of a grid with the least current, and that current. The current must have one dip along the grid."""
    known = {}
    low, high = 0, len(points) - 1
    for _ in range(ROUNDS):
        wanted = [index for index in spread(low, high) if index not in known]
        known.update(zip(wanted, measure([points[index] for index in wanted])))
        marks = [index for index in sorted(known) if low <= index <= high]
        best = min(marks, key=lambda index: (known[index], index))
        if len(marks) == high - low + 1:
            return points[best], known[best]
        place = marks.index(best)
        low, high = marks[max(place - 1, 0)], marks[min(place + 1, len(marks) - 1)]
    raise BladeError(f"{what}: no least current found within {ROUNDS} rounds")


# SIZING

def standard(bench, target):
    def measure(lengths):
        return bench.keepers([standard_keeper(length) for length in lengths])

    length, current = nearest(grid(LMIN_UM, LONGEST_UM), target, measure, f"{bench.spec.name}, standard keeper length")
    return {"MKP": {"w": WMIN_UM, "l": length}, "i_kp_ua": current, "residual_pct": residual(current, target)}


def split(bench, target):
    """The split keeper for a target current: its form, MKP1, MKP2 and current, and I_PAIR."""
    name = bench.spec.name
    pair, top = bench.keepers([split_keeper(WMIN_UM, LMIN_UM, WMIN_UM, LMIN_UM), split_keeper(WIDEST_UM, LMIN_UM, WMIN_UM, LMIN_UM)])
    found = {"i_pair_ua": pair}

    if target <= pair:
        def measure(lengths):
            return bench.keepers([split_keeper(WMIN_UM, LMIN_UM, WMIN_UM, length) for length in lengths])

        length, current = nearest(grid(LMIN_UM, LONGEST_UM), target, measure, f"{name}, general form, MKP2 length")
        found |= {"form": "general", "MKP1": {"w": WMIN_UM, "l": LMIN_UM}, "MKP2": {"w": WMIN_UM, "l": length}}

    elif target <= top:
        def measure(widths):
            return bench.keepers([split_keeper(width, LMIN_UM, WMIN_UM, LMIN_UM) for width in widths])

        # The current dips as MKP1 widens from Wmin (narrow-width effect), so only the rising branch is searched.
        bottom, _ = lowest(grid(WMIN_UM, WIDEST_UM), measure, f"{name}, special case, MKP1 width")
        width, current = nearest(grid(bottom, WIDEST_UM), target, measure, f"{name}, special case, MKP1 width")
        found |= {"form": "special", "MKP1": {"w": width, "l": LMIN_UM}, "MKP2": {"w": WMIN_UM, "l": LMIN_UM}}

    else:
        def measure(widths):
            return bench.keepers([split_keeper(WIDEST_UM, LMIN_UM, width, LMIN_UM) for width in widths])

        # MKP1 is as wide as the row holds, so MKP2 widens as well, which departs from the paper.

        bottom, _ = lowest(grid(WMIN_UM, WIDEST_UM), measure, f"{name}, departure, MKP2 width")
        width, current = nearest(grid(bottom, WIDEST_UM), target, measure, f"{name}, departure, MKP2 width")
        found |= {"form": "departure", "MKP1": {"w": WIDEST_UM, "l": LMIN_UM}, "MKP2": {"w": width, "l": LMIN_UM}}

    return found | {"i_kp_ua": current, "residual_pct": residual(current, target)}


def sizing(bench, target, i_pdn=None, kkeeper=None):
    """The whole result in a fixed order. Ratios are given only when I_PDN is known."""
    twin = standard(bench, target)
    keeper = split(bench, target)

    def ratio(current):
        return {} if i_pdn is None else {"kkeeper": round(current / i_pdn, 4)}

    result = {"form": keeper["form"]}
    if i_pdn is not None:
        result |= {"kkeeper_target": kkeeper, "i_pdn_ua": i_pdn}
    result |= {"i_pair_ua": keeper["i_pair_ua"], "target_ua": target,
               "standard": {"MKP": twin["MKP"], "i_kp_ua": twin["i_kp_ua"], **ratio(twin["i_kp_ua"]),
                            "residual_pct": twin["residual_pct"]},
               "MKP1": keeper["MKP1"], "MKP2": keeper["MKP2"], "i_kp_ua": keeper["i_kp_ua"], **ratio(keeper["i_kp_ua"]),
               "residual_pct": keeper["residual_pct"]}
    if keeper["form"] == "special":
        result["footnote_w1_um"] = footnote_width(twin["MKP"]["l"])
    return result


def default_folder(spec):
    return library.root() / "build" / "sizing" / spec.name


def size_for_current(spec, sizes, target_ua, folder=None):
    """The standard twin and the split keeper for a target keeper current in uA."""
    bench = Bench(spec, sizes, folder or default_folder(spec))
    return sizing(bench, checked_target(spec, target_ua))


def size_keeper(spec, sizes, kkeeper, folder=None):
    """The standard twin and the split keeper for a keeper ratio, measured against the cell's own I_PDN."""
    if not positive(kkeeper):
        raise BladeError(f"Kkeeper of {spec.name} must be a positive number, not {kkeeper!r}")
    bench = Bench(spec, sizes, folder or default_folder(spec))
    i_pdn = bench.pdn()
    return sizing(bench, round(kkeeper * i_pdn, 3), i_pdn, round(float(kkeeper), 4))


def size_standard_keeper(spec, sizes, kkeeper, folder=None):
    """The single keeper MKP of a standard-keeper cell for a keeper ratio, measured against the cell's own I_PDN."""
    if not positive(kkeeper):
        raise BladeError(f"Kkeeper of {spec.name} must be a positive number, not {kkeeper!r}")
    bench = Bench(spec, sizes, folder or default_folder(spec))
    i_pdn = bench.pdn()
    target = round(kkeeper * i_pdn, 3)
    found = standard(bench, target)
    return {"carries": "standard", "kkeeper_target": round(float(kkeeper), 4), "i_pdn_ua": i_pdn, "target_ua": target,
            "MKP": found["MKP"], "i_kp_ua": found["i_kp_ua"], "kkeeper": round(found["i_kp_ua"] / i_pdn, 4),
            "residual_pct": found["residual_pct"]}
