import math
import re

import klayout.db as db

from .errors import BladeError
from .netlist import NMOS, PMOS

METALS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}
ACTIV, GATPOLY, CONT, VIA1 = (1, 0), (5, 0), (6, 0), (19, 0)
BOUNDARY = (189, 4)
SITE = "BladeSite"
USES = {"VDD": "POWER", "VSS": "GROUND"}


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    """A Manhattan region as boxes, in a fixed order."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise BladeError(f"a shape at {polygon.bbox()} is not Manhattan, so it can't go into LEF")
        boxes.append(polygon.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def read_cell(gds, name):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BladeError(f"{gds} is not a readable layout: {error}") from None
    if not layout.has_cell(name):
        raise BladeError(f"{gds} has no cell {name}")
    cell = layout.cell(name)
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def area(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# ANTENNA DATA

def gate_areas(devices):
    """{net: W x L summed over the gates on it, in um2} of the schematic's devices."""
    areas = {}
    for device in devices:
        gate, w, l = (getattr(device, key, None) for key in ("gate", "w", "l"))
        sizes_valid = all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
                          for value in (w, l))
        if not isinstance(gate, str) or not gate or not sizes_valid:
            raise BladeError(f"the device {device!r} has no gate net or no positive W and L, so its gate area is unknown")
        if getattr(device, "model", None) not in (NMOS, PMOS):
            raise BladeError(f"the device {getattr(device, 'name', device)!r} is no thin-oxide device, so it has no antenna model here")
        areas[gate] = areas.get(gate, 0.0) + w * l
    return areas


def diffusion_areas(layout, cell, nets):
    """{net: Activ area in um2 of the sources and drains on it, outside the gates}, read from the drawn layout."""
    # The strip nodes differ in length (shared, notched, end and contacted nodes), so the drawing is read rather
    # than a rule applied to the devices.
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: extraction.make_layer(layout.layer(*key), f"{key[0]}/{key[1]}") for key in (ACTIV, GATPOLY, CONT, VIA1)}
    metal1, metal2 = (extraction.make_layer(layout.layer(*METALS[metal][0]), metal) for metal in METALS)
    diffusion = layers[ACTIV] - layers[GATPOLY]
    extraction.register(diffusion, "diffusion")
    for metal, shapes in (("Metal1", metal1), ("Metal2", metal2)):
        extraction.connect(shapes, extraction.make_text_layer(layout.layer(*METALS[metal][2]), f"{metal} labels"))
    for shapes in (diffusion, layers[GATPOLY], layers[CONT], metal1, layers[VIA1], metal2):
        extraction.connect(shapes)
    for lower, upper in ((diffusion, layers[CONT]), (layers[GATPOLY], layers[CONT]), (layers[CONT], metal1),
                         (metal1, layers[VIA1]), (layers[VIA1], metal2)):
        extraction.connect(lower, upper)
    extraction.extract_netlist()

    # area on each pin net
    circuit = extraction.netlist().circuit_by_name(cell.name)
    areas = {}
    for name in nets:
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            raise BladeError(f"the drawn {cell.name} has no net {name}, so its diffusion area can't be read")
        areas[name] = extraction.shapes_of_net(net, diffusion, True).merged().area() / 1e6
    return areas


def antenna_lines(spec, port, gate_area, diffusion_area):
    """The kit's antenna lines for one pin: none on supplies, diffusion on outputs, gate area where gates hang."""
    if port in USES:
        return []
    if spec.directions[port] == "OUTPUT" and not diffusion_area:
        raise BladeError(f"output {port} of {spec.name} has no drawn source or drain diffusion on its net")
    if not gate_area and not diffusion_area:
        raise BladeError(f"pin {port} of {spec.name} reaches no gate in the schematic and no diffusion in the layout")
    lines = [f"    ANTENNADIFFAREA {area(diffusion_area)} LAYER Metal1 ;"] if diffusion_area else []
    # An output that also drives gates in the cell (Y of a domino cell) gives its gate area as well, as the
    # kit's sg13g2_sighold does for its driven and fed-back SH.
    if gate_area:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area(gate_area)} LAYER Metal1 ;"]
    return lines


# MACRO

def abstract(spec, gds, devices, first_line):
    """The LEF macro of a cell, read from its GDS. devices: the schematic's devices, for the gate areas."""
    gates = gate_areas(devices)
    layout, cell = read_cell(gds, spec.name)
    boundary = region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise BladeError(f"{gds} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise BladeError(f"the boundary of {spec.name} starts at {box.p1}, not at the origin")

    pins, taken = {}, {}
    for metal, (drawing, pin_layer, text_layer) in METALS.items():
        shapes = region(layout, cell, pin_layer)
        index = layout.find_layer(*text_layer)
        labels = [] if index is None else [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
        for piece in shapes.merged().each():
            names = {label.string for label in labels if piece.inside(label.trans.disp) or piece.bbox().contains(label.trans.disp)}
            if len(names) != 1:
                raise BladeError(f"the {metal} pin shape at {piece.bbox()} of {spec.name} has labels {sorted(names) or 'none'}")
            name = names.pop()
            pins.setdefault(name, {}).setdefault(metal, db.Region()).insert(piece)
            taken.setdefault(metal, db.Region()).insert(piece)
    if stray := sorted(set(pins) - set(spec.ports)):
        raise BladeError(f"{gds} has pins that {spec.name} lacks: {', '.join(stray)}")
    if missing := [port for port in spec.ports if port not in pins]:
        raise BladeError(f"{gds} has no pin shape for {', '.join(missing)} of {spec.name}")

    signals = [port for port in spec.ports if port not in USES]
    diffusions = diffusion_areas(layout, cell, signals)

    lines = [f"# {first_line}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {spec.name}", f"  CLASS {spec.lef_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {spec.name} 0 0 ;",
             f"  SIZE {microns(box.width())} BY {microns(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port in spec.ports:
        lines += [f"  PIN {port}", f"    DIRECTION {spec.directions[port]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines(spec, port, gates.get(port, 0.0), diffusions.get(port, 0.0))
        lines.append("    PORT")
        for metal, shapes in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {' '.join(map(microns, rect))} ;" for rect in rectangles(shapes)]
        lines += ["    END", f"  END {port}"]
    blocked = []
    for metal, (drawing, _, _) in METALS.items():
        rest = region(layout, cell, drawing) - taken.get(metal, db.Region())
        if not rest.is_empty():
            blocked += [f"    LAYER {metal} ;", *(f"      RECT {' '.join(map(microns, rect))} ;" for rect in rectangles(rest))]
    if blocked:
        lines += ["  OBS", *blocked, "  END"]
    lines += [f"END {spec.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# TRACKS
# A router lands a Via1 at a crossing of a Metal1 track (y = 0.42 k) and a Metal2 track (x = 0.24 + 0.48 k).
# Metal1 must then hold the cut with 0.01 on two sides and 0.05 at both ends (V1.c, V1.c1), here taken along y.
TRACK_Y = 420
TRACK_X0, TRACK_X = 240, 480
VIA_HALF = 95


def crossings(rect):
    """The track crossings at which a Via1 fits on a Metal1 pin rectangle (left, bottom, right, top in nm)."""
    left, bottom, right, top = rect
    if right - left <= 0 or top - bottom <= 0:
        raise BladeError(f"the pin rectangle {rect} has no area")
    reach_x, reach_y = VIA_HALF + 10, VIA_HALF + 50
    xs = [TRACK_X0 + TRACK_X * k for k in range(-(-(left + reach_x - TRACK_X0) // TRACK_X), (right - reach_x - TRACK_X0) // TRACK_X + 1)]
    ys = [TRACK_Y * k for k in range(-(-(bottom + reach_y) // TRACK_Y), (top - reach_y) // TRACK_Y + 1)]
    return [(x, y) for x in xs for y in ys]


def pin_rects(text):
    """{pin: [Metal1 rectangles in nm]} of the signal pins of a LEF macro."""
    found = {}
    for name, body in re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1", text):
        if re.search(r"USE (POWER|GROUND)", body):
            continue
        layer, rects = None, []
        for line in body.splitlines():
            if match := re.match(r"\s*LAYER (\S+) ;", line):
                layer = match[1]
            elif match := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
                if layer == "Metal1":
                    rects.append(tuple(round(float(value) * 1000) for value in match.groups()))
            elif line.strip() not in ("PORT", "END") and not re.match(r"\s*(DIRECTION|USE|SHAPE|ANTENNAMODEL|ANTENNAGATEAREA|ANTENNADIFFAREA) ", line):
                raise BladeError(f"PIN {name} holds a line that is not read: {line.strip()}")
        found[name] = rects
    return found
