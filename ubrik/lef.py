"""LEF abstract of one row cell, read from its GDS."""

import os

import klayout.db as db

from ubrik.errors import UbrikError
from ubrik.rules import Row, um

# GDS layers, as in the kit's own cells
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PR_BOUNDARY = (189, 4)
UPPER_LAYERS = ((19, 0), (10, 0))   # Via1, Metal2

# site and rails of the row template, in nm
ROW = Row.load()
SITE_WIDTH = ROW.site
SITE_HEIGHT = ROW.height
RAIL_WIDTH = ROW.rail

CELL_CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER", "CORE ANTENNACELL")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
POWER_PINS = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(UbrikError):
    """A GDS that can't be abstracted; the message starts with FILE: cell NAME."""


class _Cell:
    """The layers of one flattened cell, kept in database units."""

    def __init__(self, gds_path, name):
        self.where = f"{gds_path}: cell {name}"
        if not os.path.isfile(gds_path):
            raise LefError(f"{gds_path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(gds_path)
        except Exception as error:
            raise LefError(f"{gds_path}: can't be read as GDS ({error})") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise LefError(f"{gds_path}: no cell named {name}")
        self.scale = self.layout.dbu * 1000.0

    def fail(self, cause):
        raise LefError(f"{self.where}: {cause}")

    def region(self, layer, flat=True):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        if flat:
            return db.Region(self.cell.begin_shapes_rec(index))
        return db.Region(self.cell.shapes(index))

    def shapes(self, layer, kind):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return list(self.cell.shapes(index).each(kind))

    def nm(self, value):
        exact = value * self.scale
        rounded = round(exact)
        if abs(exact - rounded) > 1e-6:
            self.fail(f"coordinate {exact / 1000.0} um is off the 1 nm grid")
        return rounded

    def from_nm(self, value):
        units = value / self.scale
        if abs(units - round(units)) > 1e-6:
            self.fail(f"the database unit {self.layout.dbu} um can't hold {value} nm")
        return round(units)

    def point(self, point):
        return f"({um(self.nm(point.x))}, {um(self.nm(point.y))})"


def _area(cell, region):
    nm2 = round(region.area() * cell.scale * cell.scale)
    tenths = (nm2 + 50) // 100
    whole, fraction = divmod(tenths, 10000)
    return f"{whole}.{fraction:04d}"


def _rectangles(cell, polygon):
    """Split a rectilinear polygon into horizontal slabs, then join slabs of equal span upwards."""
    if not polygon.is_rectilinear():
        cell.fail(f"Metal1 polygon at {cell.point(polygon.bbox().p1)} is not rectilinear")

    verticals = [edge for edge in polygon.each_edge() if edge.p1.x == edge.p2.x and edge.p1.y != edge.p2.y]
    levels = sorted({edge.p1.y for edge in verticals} | {edge.p2.y for edge in verticals})

    done = []
    open_rects = {}
    for bottom, top in zip(levels, levels[1:]):
        middle2 = bottom + top
        crossings = sorted(
            edge.p1.x for edge in verticals
            if 2 * min(edge.p1.y, edge.p2.y) < middle2 < 2 * max(edge.p1.y, edge.p2.y)
        )
        spans = list(zip(crossings[0::2], crossings[1::2]))

        still_open = {}
        for span in spans:
            if span in open_rects:
                left, low, right, _ = open_rects.pop(span)
                still_open[span] = (left, low, right, top)
            else:
                still_open[span] = (span[0], bottom, span[1], top)
        done.extend(open_rects.values())
        open_rects = still_open
    done.extend(open_rects.values())

    return [tuple(cell.nm(value) for value in rect) for rect in done]


def _rect_lines(cell, polygons, indent):
    rects = [rect for polygon in polygons for rect in _rectangles(cell, polygon)]
    rects.sort(key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))
    return [f"{indent}RECT {' '.join(um(value) for value in rect)} ;" for rect in rects]


def _outline(cell):
    boundary = cell.region(PR_BOUNDARY, flat=False).merged()
    if boundary.is_empty():
        cell.fail("no prBoundary (189/4) shape")
    if boundary.count() != 1 or not boundary.is_box():
        cell.fail("prBoundary (189/4) is not a single rectangle")

    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        cell.fail(f"prBoundary lower-left corner is at {cell.point(box.p1)}, not at the origin")

    width, height = cell.nm(box.width()), cell.nm(box.height())
    if width % SITE_WIDTH != 0:
        cell.fail(f"width {um(width)} um is not a multiple of the {um(SITE_WIDTH)} um site")
    if height != SITE_HEIGHT:
        cell.fail(f"height {um(height)} um is not the {um(SITE_HEIGHT)} um site height")
    return width, height


def _labels(cell):
    """Every Metal1 text of the top cell, with the 8/2 pin boxes under it."""
    pin_boxes = [shape.polygon for shape in cell.shapes(METAL1_PIN, db.Shapes.SBoxes | db.Shapes.SPolygons)]
    labels = set()
    for layer in (METAL1_PIN, METAL1_TEXT):
        for shape in cell.shapes(layer, db.Shapes.STexts):
            text = shape.text
            labels.add((text.string, db.Point(text.trans.disp.x, text.trans.disp.y)))

    result = []
    for name, point in sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y)):
        boxes = [box for box in pin_boxes if box.inside(point)]
        result.append((name, point, boxes))
    return result


def _pins(cell, metal, directions):
    """Assign merged Metal1 polygons to the labels that touch them."""
    owners = [set() for _ in metal]
    pins = {}

    for name, point, boxes in _labels(cell):
        area = db.Region()
        for box in boxes:
            area.insert(box)
        touched = [
            index for index, polygon in enumerate(metal)
            if polygon.inside(point) or not (db.Region(polygon) & area).is_empty()
        ]
        if not touched:
            cell.fail(f"label {name} at {cell.point(point)} has no Metal1 under it")
        if name not in directions and name.upper() not in POWER_PINS:
            cell.fail(f"label {name} at {cell.point(point)} is not a pin of the cell")
        for index in touched:
            owners[index].add(name)
        pins.setdefault(name, set()).update(touched)

    for index, names in enumerate(owners):
        if len(names) > 1:
            where = cell.point(metal[index].bbox().p1)
            cell.fail(f"labels {' and '.join(sorted(names))} sit on one Metal1 polygon at {where}")

    rails = {name.upper(): name for name in pins if name.upper() in POWER_PINS}
    for name in sorted(set(directions) | {rails.get(rail, rail) for rail in POWER_PINS}):
        if name not in pins:
            cell.fail(f"pin {name} has no Metal1 label")

    return {name: sorted(indexes) for name, indexes in pins.items()}, owners


def _check_rail(cell, name, pin_region, width, centre):
    rail = db.Region(db.Box(
        0, cell.from_nm(centre - RAIL_WIDTH // 2),
        cell.from_nm(width), cell.from_nm(centre + RAIL_WIDTH // 2),
    ))
    if not (rail - pin_region).is_empty():
        cell.fail(f"{name} has no full-width {um(RAIL_WIDTH)} um Metal1 rail centred on y = {um(centre)} um")


def _antenna(cell, name, pin_region, other_pins, layers):
    # Follow the net through every Cont, not only the first one. A gate can hang off a
    # second Metal1 piece that is joined to the pin over a poly bridge.
    metal = pin_region
    contacts = db.Region()
    while True:
        found = layers["cont"].overlapping(metal + layers["poly"].overlapping(contacts)
                                           + layers["diffusion"].overlapping(contacts))
        if found.count() == contacts.count():
            break
        contacts = found
        metal = pin_region + layers["metal"].overlapping(contacts)

    shorted = sorted(other for other, region in other_pins.items() if not (region & metal).is_empty())
    if shorted:
        cell.fail(f"pin {name} is joined to {' and '.join(shorted)} through Cont")

    gate = layers["poly"].overlapping(contacts) & layers["activ"]
    diffusion = layers["diffusion"].overlapping(contacts)
    if gate.is_empty() and diffusion.is_empty():
        cell.fail(f"pin {name} reaches no gate and no diffusion through Cont")
    return (_area(cell, gate) if not gate.is_empty() else None,
            _area(cell, diffusion) if not diffusion.is_empty() else None)


def write_lef(gds_path, cell, out_path, cell_class="CORE", directions=None, source_note=None, order=None):
    directions = dict(directions or {})
    if cell_class not in CELL_CLASSES:
        raise LefError(f"{gds_path}: cell {cell}: class {cell_class!r} is not one of {', '.join(CELL_CLASSES)}")
    for name, direction in sorted(directions.items()):
        if direction not in DIRECTIONS:
            raise LefError(f"{gds_path}: cell {cell}: pin {name} has direction {direction!r}, "
                           f"not one of {', '.join(DIRECTIONS)}")

    source = _Cell(gds_path, cell)
    width, height = _outline(source)

    for layer in UPPER_LAYERS:
        if not source.region(layer).is_empty():
            source.fail(f"shapes on {layer[0]}/{layer[1]}, but only Metal1 is abstracted")

    metal_region = source.region(METAL1).merged()
    metal = list(metal_region.each())
    pins, owners = _pins(source, metal, directions)
    pin_regions = {name: db.Region([metal[index] for index in indexes]) for name, indexes in pins.items()}

    activ = source.region(ACTIV).merged()
    poly = source.region(GATPOLY).merged()
    layers = {
        "metal": metal_region,
        "cont": source.region(CONT).merged(),
        "poly": poly,
        "activ": activ,
        "diffusion": activ - poly,
    }

    # header
    lines = [f"# Generated by ubrik from {os.path.basename(gds_path)}, do not edit."]
    if source_note:
        lines += [f"# {line}".rstrip() for line in str(source_note).splitlines()]
    lines += [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {cell_class} ;",
        f"  FOREIGN {cell} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {ROW.site_name} ;",
    ]

    # pins, in the schematic's port order where one is given
    if order is not None:
        if sorted(order) != sorted(pins):
            source.fail(f"pins {' '.join(sorted(pins))} differ from the port order {' '.join(order)}")
        names = list(order)
    else:
        names = sorted(pins)
    for name in names:
        polygons = [metal[index] for index in pins[name]]
        pin_region = pin_regions[name]
        lines.append(f"  PIN {name}")
        if name.upper() in POWER_PINS:
            _check_rail(source, name, pin_region, width, height if name.upper() == "VDD" else 0)
            lines += [
                "    DIRECTION INOUT ;",
                f"    USE {POWER_PINS[name.upper()]} ;",
                "    SHAPE ABUTMENT ;",
            ]
        else:
            lines += [f"    DIRECTION {directions[name]} ;", "    USE SIGNAL ;"]
            others = {other: region for other, region in pin_regions.items() if other != name}
            gate_area, diffusion_area = _antenna(source, name, pin_region, others, layers)
            if diffusion_area is not None:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area} LAYER Metal1 ;")
            if gate_area is not None:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {gate_area} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += _rect_lines(source, polygons, "        ")
        lines += ["    END", f"  END {name}"]

    # obstructions
    loose = [polygon for polygon, names in zip(metal, owners) if not names]
    if loose:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += _rect_lines(source, loose, "      ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    text = "\n".join(lines)
    if out_path is not None:
        with open(out_path, "w", encoding="ascii", newline="\n") as out:
            out.write(text)
    return text
