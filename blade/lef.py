import re

import klayout.db as db

from .errors import BladeError

METALS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}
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


def abstract(spec, gds, gate_areas, first_line):
    """The LEF macro of a cell, read from its GDS. gate_areas: {input pin: gate area in um2}."""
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

    lines = [f"# {first_line}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {spec.name}", f"  CLASS {spec.lef_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {spec.name} 0 0 ;",
             f"  SIZE {microns(box.width())} BY {microns(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port in spec.ports:
        lines += [f"  PIN {port}", f"    DIRECTION {spec.directions[port]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        if gate_areas.get(port):
            lines.append(f"    ANTENNAGATEAREA {gate_areas[port]:.4f} ;")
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
            elif line.strip() not in ("PORT", "END") and not re.match(r"\s*(DIRECTION|USE|ANTENNAGATEAREA|SHAPE) ", line):
                raise BladeError(f"PIN {name} holds a line that is not read: {line.strip()}")
        found[name] = rects
    return found
