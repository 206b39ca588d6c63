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
