"""The hardening rules of rules/hardening.toml checked on a GDS with klayout.db.

Every length is an integer number of nanometres, and every distance is compared squared, so a
case on a limit and one 5 nm step past it can't trade places by rounding. HR_TAP takes the
farthest 5 nm grid point of each transistor's Activ from the guard taps of its own well, found by
branch and bound with an exact bound (the distance to a rectangle is largest at a corner). Guard
taps are filed by well and position, so a block's run time grows with its size, not its square.
"""

import bisect
import itertools
import math
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ubrik.build import LIBRARY, library
from ubrik.errors import UbrikError
from ubrik.gds import read_gds
from ubrik.rules import Hardening, Row, um

ACTIV, GATPOLY, PSD, NWELL, CONT, BOUNDARY = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0), (189, 4)
NEEDED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Cont": CONT, "prBoundary": BOUNDARY}
GRID = 5
BIN = 5000                  # nm, side of the squares that guard taps are filed under
CONTACT_BIN = 1000          # nm, the same for contacts, which lie far denser
RULES = ("HR_NP", "HR_TAP", "HR_GR")


@dataclass
class Finding:
    rule: str
    status: str             # "pass", "FAIL" or "n/a"
    text: str
    label: str = None       # the rule and its guard set, where a rule is judged twice


def _place(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f})"


def _limit(nanometres):
    return f"{nanometres / 1000:.2f}"


def _length(nanometres, limit=None, failed=False):
    """um with three decimals, or four where three would show the limit on a failing figure."""
    text = f"{nanometres / 1000:.3f}"
    if failed and limit is not None and abs(float(text) * 1000 - limit) < 1e-6:
        text = f"{nanometres / 1000:.4f}"
    return text


# geometry

def _boxes(region):
    """The region as rectangles (every shape of a row cell is Manhattan)."""
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_box():
            for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                if not part.is_box():
                    raise UbrikError(f"a shape with a slanted edge at {_place(part.bbox().center().x, part.bbox().center().y)}: "
                                     "the hardening check takes Manhattan layouts only")
                boxes.append(part.bbox())
        else:
            boxes.append(polygon.bbox())
    return boxes


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region


def box_distance2(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


def _closest_points(a, b):
    """A midpoint between the nearest points of two boxes, for the report."""
    def axis(low_a, high_a, low_b, high_b):
        if high_a < low_b:
            return (high_a + low_b) // 2
        if high_b < low_a:
            return (high_b + low_a) // 2
        return (max(low_a, low_b) + min(high_a, high_b)) // 2
    return axis(a.left, a.right, b.left, b.right), axis(a.bottom, a.top, b.bottom, b.top)


def farthest(box, guards):
    """Largest squared distance from a grid point of box to its nearest guard box, and the point.

    A box's bound is the least, over the guards, of the largest corner distance to that guard,
    which no point inside can beat, so a box is dropped only where it can't hold a farther point.
    """
    if not guards:
        return None
    spans = [(guard.left, guard.bottom, guard.right, guard.top) for guard in guards]
    cache = {}

    def nearest(x, y):
        if (x, y) not in cache:
            cache[(x, y)] = min(max(0, low_x - x, x - high_x) ** 2 + max(0, low_y - y, y - high_y) ** 2
                                for low_x, low_y, high_x, high_y in spans)
        return cache[(x, y)]

    def snap_low(value):
        return value + (-value) % GRID

    def snap_high(value):
        return value - value % GRID

    left, bottom, right, top = snap_low(box.left), snap_low(box.bottom), snap_high(box.right), snap_high(box.top)
    if left > right or bottom > top:
        return None
    best = (-1, left, bottom)
    stack = [(left, bottom, right, top)]
    while stack:
        x1, y1, x2, y2 = stack.pop()
        corners = [(x1, y1), (x1, y2), (x2, y1), (x2, y2)]
        for x, y in corners:
            value = nearest(x, y)
            if value > best[0]:
                best = (value, x, y)
        # the farthest corner from a guard is the farthest one along each axis
        bound = min(max(0, low_x - x1, x2 - high_x) ** 2 + max(0, low_y - y1, y2 - high_y) ** 2
                    for low_x, low_y, high_x, high_y in spans)
        if bound <= best[0]:
            continue
        if x2 - x1 >= y2 - y1 and x2 > x1:
            middle = snap_high((x1 + x2) // 2)
            stack += [(x1, y1, middle, y2), (middle + GRID, y1, x2, y2)] if middle + GRID <= x2 else \
                [(x1, y1, middle, y2)]
        elif y2 > y1:
            middle = snap_high((y1 + y2) // 2)
            stack += [(x1, y1, x2, middle), (x1, middle + GRID, x2, y2)] if middle + GRID <= y2 else \
                [(x1, y1, x2, middle)]
    return best


def corner_distance2(box, guard):
    """Squared distance from the corner of box farthest from guard, the most any point of box lies from it."""
    return max(0, guard.left - box.left, box.right - guard.right) ** 2 + \
        max(0, guard.bottom - box.bottom, box.top - guard.top) ** 2


def grown(box, margin):
    return db.Box(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


class Bins:
    """Items filed under the squares that their boxes meet, to find the items near a box without a scan."""

    def __init__(self, items, box_of=lambda item: item, size=BIN):
        self.size = size
        self.items = list(items)
        self.boxes = [box_of(item) for item in self.items]
        self.squares = defaultdict(list)
        for index, box in enumerate(self.boxes):
            for square in self._squares(box.left, box.bottom, box.right, box.top):
                self.squares[square].append(index)
        self.extent = db.Box()
        for box in self.boxes:
            self.extent += box

    def _squares(self, left, bottom, right, top):
        size = self.size
        return itertools.product(range(left // size, right // size + 1), range(bottom // size, top // size + 1))

    def meeting(self, box):
        """The items whose boxes meet box, edges and corners included, in the order given."""
        # A query clipped to the items' extent meets the same items, and a wide one stays cheap
        left, bottom = max(box.left, self.extent.left), max(box.bottom, self.extent.bottom)
        right, top = min(box.right, self.extent.right), min(box.top, self.extent.top)
        if self.extent.empty() or left > right or bottom > top:
            return []
        found = {index for square in self._squares(left, bottom, right, top) for index in self.squares.get(square, ())}
        return [self.items[index] for index in sorted(found) if box_distance2(self.boxes[index], box) == 0]


class Guards:
    """The guard taps of one well, binned by position.

    A transistor is measured against the guard taps near it only. Any guard tap bounds the distance
    from every point of the transistor's box to its nearest guard tap (by the box corner farthest
    from it), so a guard tap farther than the least such bound from the whole box is never the
    nearest one of any point. Leaving those out changes neither a point's distance nor a bound in
    farthest(), and the result is the one that every guard tap of the well gives.
    """

    def __init__(self, boxes):
        self.bins = Bins(boxes)

    def around(self, box):
        if not self.bins.items:
            return []
        reach = BIN
        while not (near := self.bins.meeting(grown(box, reach))):
            reach *= 2
        bound = min(corner_distance2(box, guard) for guard in near)
        return [guard for guard in self.bins.meeting(grown(box, math.isqrt(bound) + 1))
                if box_distance2(box, guard) <= bound]

    def farthest(self, box):
        return farthest(box, self.around(box))


# reading the layout

@dataclass
class Layers:
    activ: object
    gatpoly: object
    psd: object
    nwell: object
    cont: object
    boundary: object

    @property
    def nplus(self):
        return self.activ - self.psd

    @property
    def pplus(self):
        return self.activ & self.psd


def read_layout(gds):
    path = Path(gds)
    layout = read_gds(path)
    scale = layout.dbu * 1000
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise UbrikError(f"{path}: a database unit of {layout.dbu} um is no whole number of nanometres")
    missing = [name for name, layer in NEEDED.items() if layout.find_layer(*layer) is None]
    if missing:
        raise UbrikError(f"{path}: no {', '.join(missing)} layer, which the hardening rules need")
    return layout


def layers_of(layout, cell):
    magnify = db.ICplxTrans(round(layout.dbu * 1000))

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        found = db.Region(cell.begin_shapes_rec(index))
        return found.transformed(magnify).merged() if magnify.mag != 1 else found.merged()

    return Layers(region(ACTIV), region(GATPOLY), region(PSD), region(NWELL), region(CONT), region(BOUNDARY))


def placements(layout, top):
    """(cell, transformation) of every instance below top, to any depth."""
    magnify = db.ICplxTrans(round(layout.dbu * 1000))
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for each in instance.cell_inst.each_cplx_trans():
                placed = trans * each
                found.append((child, magnify * placed))
                walk(child, placed)

    walk(top, db.ICplxTrans())
    return found


def outline(layout, cell, trans=None):
    """prBoundary box of a cell in nm, placed by trans."""
    index = layout.find_layer(*BOUNDARY)
    box = cell.dbbox_per_layer(index) if index is not None else None
    if box is None or box.empty():
        return None
    nm = db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))
    return nm.transformed(trans) if trans is not None else nm


# ties and guard taps

@dataclass
class Tie:
    """A piece of tie past its rail strip, with what it needs to be a guard tap."""
    kind: str               # "ptap" or "ntap"
    box: object             # bounding box, nm
    region: object
    width: int
    reach: int
    pitch: int
    pitch_at: tuple
    narrow: bool
    failures: list = field(default_factory=list)

    @property
    def is_guard(self):
        return not self.failures


def strips(rails, tie_half, extent):
    region = db.Region()
    for y in rails:
        region.insert(db.Box(extent.left - 1000, y - tie_half, extent.right + 1000, y + tie_half))
    return region.merged()


def nearest_rail(rails, box):
    """The rail nearest to an edge of box, the lower of two that lie equally near."""
    near = set()
    for edge in (box.bottom, box.top):
        index = bisect.bisect_left(rails, edge)
        near.update(rails[max(index - 1, 0):index + 1])
    return min(sorted(near), key=lambda y: min(abs(box.bottom - y), abs(box.top - y)))


def ties(layers, rails, row, hardening, loose=None):
    """Every tie piece that leaves a rail strip into the row, judged against the guard-tap definition.

    Pieces of tie that don't touch a rail strip go to loose as (kind, box), where it is given.
    """
    extent = layers.activ.bbox()
    if extent.empty():
        return []
    band = strips(rails, row.tie_half, extent)
    found = []
    for kind, region in (("ptap", layers.pplus - layers.nwell), ("ntap", layers.nplus & layers.nwell)):
        pieces = (region - band).merged()
        joined = set(pieces.interacting((region & band).sized(1)).each())
        contacts = Bins(layers.cont.interacting(pieces).each(), lambda contact: contact.bbox(), CONTACT_BIN)
        for polygon in pieces.each():
            piece = db.Region(polygon)
            if polygon not in joined:
                if loose is not None:
                    loose.append((kind, polygon.bbox()))
                continue
            box = polygon.bbox()
            rail = nearest_rail(rails, box)
            upward = box.bottom >= rail
            start = rail + row.tie_half if upward else rail - row.tie_half
            end = box.top if upward else box.bottom
            reach = abs(end - start)

            # contact centres along the length, from the strip edge to the far end
            near = db.Region(contacts.meeting(box))
            centres = sorted(abs(contact.bbox().center().y - start) for contact in near.interacting(piece).each())
            stops = [0] + centres + [reach]
            gaps = [(later - earlier, earlier) for earlier, later in zip(stops, stops[1:])]
            pitch, at = max(gaps)
            pitch_at = (box.center().x, start + (at + pitch // 2) * (1 if upward else -1))

            narrow = not piece.width_check(hardening.guard_width).is_empty()
            tie = Tie(kind, box, piece, box.width(), reach, pitch, pitch_at, narrow)
            if narrow:
                tie.failures.append(("width", hardening.guard_width - box.width() if box.width() < hardening.guard_width
                                     else GRID, f"width {_length(box.width())} um (min {_limit(hardening.guard_width)})"))
            if reach < hardening.guard_reach:
                tie.failures.append(("reach", hardening.guard_reach - reach,
                                     f"reach {_length(reach)} um from its rail strip (min {_limit(hardening.guard_reach)})"))
            if pitch > hardening.guard_contact_pitch:
                tie.failures.append(("pitch", pitch - hardening.guard_contact_pitch,
                                     f"contact pitch {_length(pitch, hardening.guard_contact_pitch, True)} um "
                                     f"(max {_limit(hardening.guard_contact_pitch)}) at {_place(*pitch_at)}"))
            found.append(tie)
    return found


# guard taps of cells without devices

WELLTAP = "CORE WELLTAP"
WELLS = {"ptap": "substrate", "ntap": "NWell"}


def holds_devices(layers):
    return not ((layers.nplus - layers.nwell).is_empty() and (layers.pplus & layers.nwell).is_empty())


def cell_class(name, table, path):
    """The LEF class that the cell list gives the cell, with its spaces made single."""
    entry = table.get(name)
    if entry is None:
        raise UbrikError(f"{path}: no cell {name}, so its LEF class, which the guard-tap check of a cell "
                         "without devices needs, is unknown")
    value = entry.get("class")
    if not isinstance(value, str) or not value.split():
        raise UbrikError(f"{path}: {name} has no class, which the guard-tap check of a cell without devices needs")
    return " ".join(value.split())


def own_guard_taps(name, kind_of_cell, layers, edges, row, hardening):
    """Failures as (excess, text) of the ties that a cell without devices draws, and its guard taps.

    Every tie piece past a rail strip must be a guard tap, and a welltap cell needs one of each well.
    """
    loose = []
    pieces = ties(layers, [edges.bottom, edges.top], row, hardening, loose)
    failures = []
    for tie in pieces:
        if tie.failures:
            _, excess, text = max(tie.failures, key=lambda item: item[1])
            where = _place(tie.box.center().x, tie.box.center().y)
            failures.append((excess, f"{name}: {tie.kind} guard tap at {where}: {text}"))
    for kind, box in loose:
        gap = min(max(box.bottom - (rail + row.tie_half), (rail - row.tie_half) - box.top, 0)
                  for rail in (edges.bottom, edges.top))
        failures.append((max(gap, GRID), f"{name}: {kind} at {_place(box.center().x, box.center().y)} "
                         f"is not joined to its rail strip ({_length(gap)} um apart)"))
    if kind_of_cell == WELLTAP:
        cell_area = db.Region(edges)
        for kind, area in (("ptap", cell_area - layers.nwell), ("ntap", cell_area & layers.nwell)):
            if any(tie.kind == kind for tie in pieces) or any(each == kind for each, _ in loose):
                continue
            centre = (area if not area.is_empty() else cell_area).bbox().center()
            failures.append((math.inf, f"{name}: no {kind} guard tap in its {WELLS[kind]} at "
                             f"{_place(centre.x, centre.y)}, and a {WELLTAP} cell needs one"))
    return failures, [tie for tie in pieces if tie.is_guard]


def worst_of(failures):
    """The failure with the largest excess, and how many more there are."""
    excess, text = max(failures, key=lambda item: item[0])
    return text + (f" (and {len(failures) - 1} more)" if len(failures) > 1 else "")


def np_absent(name, layers):
    missing = [what for what, region in (("N+ Activ outside NWell", layers.nplus - layers.nwell),
                                         ("P+ Activ inside NWell", layers.pplus & layers.nwell))
               if region.is_empty()]
    return f"{name} has no {' and no '.join(missing)}"


# the three rules

def devices(layers):
    """Transistor Activ of each polarity: diffusion under or beside a gate."""
    nmos = (layers.nplus - layers.nwell).interacting(layers.gatpoly)
    pmos = (layers.pplus & layers.nwell).interacting(layers.gatpoly)
    return nmos, pmos


def hr_np(name, layers):
    """(least squared distance, place) of N+ outside NWell to P+ inside NWell, or None."""
    nplus, pplus = _boxes(layers.nplus - layers.nwell), _boxes(layers.pplus & layers.nwell)
    best = None
    for a in nplus:
        for b in pplus:
            value = box_distance2(a, b)
            if best is None or value < best[0]:
                best = (value, _closest_points(a, b), name)
    return best


def substrate_stripes(nwell):
    """y intervals between the NWell stripes."""
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in nwell.each())
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    edges = [-math.inf] + [value for span in merged for value in span] + [math.inf]
    return [(edges[i], edges[i + 1]) for i in range(0, len(edges), 2)]


class Wells:
    """Every transistor's Activ as rectangles, each with its own well, and the guard taps of each well.

    A well is ("ptap", stripe) for the substrate stripe that holds an nMOS, or ("ntap", index) for
    the NWell polygon that holds a pMOS, named by the guard taps that serve it.
    """

    def __init__(self, layers):
        nmos, pmos = devices(layers)
        self.stripes = substrate_stripes(layers.nwell)
        self.parts = []
        for polygon in nmos.each():
            centre = polygon.bbox().center()
            stripe = self.stripe_at(centre.y)
            if stripe is None:
                raise UbrikError(f"the nMOS at {_place(centre.x, centre.y)} lies within the y span of an NWell "
                                 "stripe, so its substrate stripe is unknown")
            self.parts += [(("ptap", stripe), part) for part in _boxes(db.Region(polygon))]

        # NWell polygons never touch, so a pMOS lies in the one that holds any of its points
        wells = list(layers.nwell.each())
        self.well_boxes = Bins([(box, index) for index, well in enumerate(wells) for box in _boxes(db.Region(well))],
                               lambda item: item[0])
        held = defaultdict(list)
        for polygon in pmos.each():
            index = self.nwell_at(next(polygon.each_point_hull()))
            if index is None:
                centre = polygon.bbox().center()
                raise UbrikError(f"the pMOS at {_place(centre.x, centre.y)} lies in no NWell polygon")
            held[index].append(polygon)
        for index in range(len(wells)):
            for polygon in held[index]:
                self.parts += [(("ntap", index), part) for part in _boxes(db.Region(polygon))]

    def stripe_at(self, y):
        """The substrate stripe that holds y, edges included, or None."""
        index = bisect.bisect_right(self.stripes, (y, math.inf)) - 1
        return self.stripes[index] if index >= 0 and y <= self.stripes[index][1] else None

    def nwell_at(self, point):
        """Index of the NWell polygon that holds point, edges included, or None."""
        return next((index for box, index in self.well_boxes.meeting(db.Box(point, point))), None)

    def guards(self, ties):
        """The guard taps among ties, binned by the well they serve, a ptap by its stripe and an ntap by its NWell."""
        found = defaultdict(list)
        for tie in ties:
            centre = tie.box.center()
            if tie.kind == "ptap":
                if (stripe := self.stripe_at(centre.y)) is not None:
                    found[("ptap", stripe)].append(tie.box)
            elif (index := self.nwell_at(centre)) is not None:
                found[("ntap", index)].append(tie.box)
        return {well: Guards(boxes) for well, boxes in found.items()}


def hr_tap(wells, guards):
    """(largest squared distance or None for no guard tap, place) over every transistor, or None for none."""
    binned = wells.guards(guards)
    worst = None
    for well, part in wells.parts:
        result = binned[well].farthest(part) if well in binned else None
        value, x, y = (None, part.center().x, part.center().y) if result is None else result
        key = math.inf if value is None else value
        if worst is None or key > (math.inf if worst[0] is None else worst[0]):
            worst = (value, (x, y))
    return worst


def hr_gr(name, layers, cell_ties, edges, hardening):
    """Failures as (excess, text), and the largest edge gap of the guard taps that serve with its place."""
    nplus, pplus = layers.nplus - layers.nwell, layers.pplus & layers.nwell
    failures, largest = [], None
    for kind, held, well_name in (("ptap", nplus, "substrate"), ("ntap", pplus, "NWell")):
        if held.is_empty():
            continue
        span = held.bbox()
        for side in ("left", "right"):
            candidates = []
            for tie in (tie for tie in cell_ties if tie.kind == kind):
                gap = tie.box.left - edges.left if side == "left" else edges.right - tie.box.right
                problems = list(tie.failures)
                if gap > hardening.guard_edge:
                    problems.append(("edge", gap - hardening.guard_edge,
                                     f"edge gap {_length(gap, hardening.guard_edge, True)} um "
                                     f"(max {_limit(hardening.guard_edge)})"))
                if tie.box.bottom > span.bottom or tie.box.top < span.top:
                    uncovered = max(0, tie.box.bottom - span.bottom) + max(0, span.top - tie.box.top)
                    problems.append(("span", uncovered, f"spans y {um(tie.box.bottom)} to {um(tie.box.top)}, "
                                     f"the {well_name} devices {um(span.bottom)} to {um(span.top)}"))
                candidates.append((gap, problems, tie.box))
            edge = edges.left if side == "left" else edges.right
            serving = [(gap, (edge, box.center().y)) for gap, problems, box in candidates if not problems]
            if serving:
                nearest = min(serving)
                largest = nearest if largest is None else max(largest, nearest)
                continue
            where = f"{name}: {kind} guard tap at the {side} edge"
            if not candidates:
                failures.append((math.inf, f"{where}: none, devices at {_place(edge, span.center().y)}"))
                continue
            gap, problems, box = min(candidates, key=lambda item: item[0])
            excess, text = max(((excess, text) for _, excess, text in problems), key=lambda item: item[0])
            if " at (" not in text:
                text += f" at {_place(box.center().x, box.center().y)}"
            failures.append((excess, f"{where}: {text}"))
    return failures, largest


# the check

def check(gds, cell=None, scope="cell", taps_from=(), rules=None, row=None, cells=None):
    if scope not in ("cell", "block"):
        raise UbrikError(f"scope {scope}: either cell or block")
    hardening = Hardening.load(rules)
    row = Row.load(row)
    layout = read_layout(gds)

    if cell:
        top = layout.cell(cell)
        if top is None:
            raise UbrikError(f"{gds}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise UbrikError(f"{gds}: {len(tops)} top cells, so name one with --cell")
        top = tops[0]

    # A row checked as one cell would have HR_NP and HR_GR judge nothing, so it is refused.
    if scope == "cell" and top.child_instances():
        placed = sorted({layout.cell(instance.cell_index).name for instance in top.each_inst()})
        raise UbrikError(f"{gds}: {top.name} places other cells ({', '.join(placed)}), "
                         "so check it as a row or block with --scope block")
    layers = layers_of(layout, top)
    if layers.activ.is_empty():
        raise UbrikError(f"{gds}: {top.name} has no Activ")

    # rows, from the outlines of the checked cell or of every placed cell
    placed_cells = placements(layout, top) if scope == "block" else []
    if scope == "cell":
        outlines = [(top, outline(layout, top))]
    else:
        outlines = [(child, outline(layout, child, trans)) for child, trans in placed_cells]
    outlines = [(placed, box) for placed, box in outlines if box is not None]
    if not outlines:
        raise UbrikError(f"{gds}: no prBoundary in {top.name}"
                         + (" or the cells placed in it" if scope == "block" else ""))
    rails = sorted({y for _, box in outlines for y in (box.bottom, box.top)})

    def owner(x, y):
        if scope == "cell":
            return top.name
        holding = [placed.name for placed, box in outlines if box.contains(db.Point(x, y))]
        return holding[-1] if holding else top.name

    found_ties = ties(layers, rails, row, hardening)
    guards = [tie for tie in found_ties if tie.is_guard]

    # the guard taps inside instances of the cells named for the second HR_TAP line
    named_guards = None
    if taps_from:
        unknown = [name for name in taps_from if layout.cell(name) is None]
        if unknown:
            raise UbrikError(f"{gds}: --taps-from names no cell of this layout: {', '.join(unknown)}")
        if scope == "block":
            named = [box for placed, box in outlines if placed.name in taps_from]
        else:
            named = [outlines[0][1]] if top.name in taps_from else []
        areas = Bins(named)
        named_guards = [tie for tie in guards if not tie.region.inside(_region(areas.meeting(tie.box))).is_empty()]

    # cells that HR_NP and HR_GR judge, each in its own coordinates
    if scope == "cell":
        ub_cells = [top] if top.name.startswith("ub_") else []
    else:
        ub_cells = sorted({placed.cell_index(): placed for placed, _ in placed_cells
                           if placed.name.startswith("ub_")}.values(), key=lambda each: each.name)
    not_ub = f"applies to ub_ cells only, and {top.name} " + ("is not one" if scope == "cell" else "places none")
    findings = []

    # a cell without devices is a tap or filler cell, and its class says which guard taps it needs
    own_faults, own_guards, kind_of_cell = [], [], None
    if scope == "cell" and ub_cells:
        table_path = Path(cells) if cells else LIBRARY
        table = library(table_path)
        if not holds_devices(layers):
            kind_of_cell = cell_class(top.name, table, table_path)
            own_faults, own_guards = own_guard_taps(top.name, kind_of_cell, layers, outlines[0][1], row, hardening)

    # HR_NP
    least = None
    for each in ub_cells:
        own = layers_of(layout, each) if scope == "block" else layers
        result = hr_np(each.name, own)
        if result is not None and (least is None or result[0] < least[0]):
            least = result
    if least is None:
        if not ub_cells:
            text = not_ub
        elif scope == "cell":
            text = np_absent(top.name, layers)
        else:
            text = "no placed ub_ cell has both N+ Activ outside NWell and P+ Activ inside it"
        findings.append(Finding("HR_NP", "n/a", text))
    else:
        value, place, name = least
        failed = value < hardening.np_min ** 2
        distance = math.sqrt(value)
        findings.append(Finding("HR_NP", "FAIL" if failed else "pass",
                                f"least {_length(distance, hardening.np_min, failed)} um (min {_limit(hardening.np_min)}) "
                                f"at {_place(*place)} in {name}"))

    # HR_TAP, once with every guard tap and once with those of the named cells only
    wells = Wells(layers)

    def tap_finding(counted, label=None):
        prefix = f"guard taps of {', '.join(taps_from)} only: " if label else ""
        worst = hr_tap(wells, counted)
        if own_faults:
            return Finding("HR_TAP", "FAIL", prefix + worst_of(own_faults), label)
        if worst is None and own_guards:
            ordered = sorted(own_guards, key=lambda tie: (tie.kind != "ptap", tie.box.bottom, tie.box.left))
            listed = ", ".join(f"{tie.kind} at {_place(tie.box.center().x, tie.box.center().y)}" for tie in ordered)
            return Finding("HR_TAP", "pass", f"{prefix}no transistor, and the {len(own_guards)} guard taps of "
                           f"{top.name} ({kind_of_cell}) meet the guard-tap definition: {listed}", label)
        if worst is None and kind_of_cell:
            return Finding("HR_TAP", "n/a",
                           f"{prefix}no transistor, and {top.name} ({kind_of_cell}) draws no guard tap", label)
        if worst is None:
            return Finding("HR_TAP", "n/a", f"{prefix}no transistor ({len(counted)} guard taps)", label)
        value, place = worst
        if value is None:
            return Finding("HR_TAP", "FAIL", f"{prefix}no guard tap in the own well of the transistor at "
                           f"{_place(*place)} in {owner(*place)}", label)
        failed = value > hardening.tap_max ** 2
        return Finding("HR_TAP", "FAIL" if failed else "pass",
                       f"{prefix}farthest {_length(math.sqrt(value), hardening.tap_max, failed)} um "
                       f"(max {_limit(hardening.tap_max)}) at {_place(*place)} in {owner(*place)}", label)

    findings.append(tap_finding(guards))
    if named_guards is not None:
        findings.append(tap_finding(named_guards, f"HR_TAP from {', '.join(taps_from)}"))

    # HR_GR
    failures, largest, judged = [], None, []
    for each in ub_cells:
        if scope == "block":
            own = layers_of(layout, each)
            edges = outline(layout, each)
            if edges is None:
                raise UbrikError(f"{gds}: {each.name} has no prBoundary")
            own_ties = ties(own, [edges.bottom, edges.top], row, hardening)
        else:
            own, edges, own_ties = layers, outline(layout, each), found_ties
        if not holds_devices(own):
            continue
        judged.append(each.name)
        cell_failures, cell_largest = hr_gr(each.name, own, own_ties, edges, hardening)
        failures += cell_failures
        if cell_largest is not None and (largest is None or cell_largest[0] > largest[0]):
            largest = (*cell_largest, each.name)
    if not judged:
        findings.append(Finding("HR_GR", "n/a", not_ub if not ub_cells else "no ub_ cell holds a transistor or diode"))
    elif failures:
        findings.append(Finding("HR_GR", "FAIL", worst_of(failures)))
    else:
        gap, place, name = largest
        findings.append(Finding("HR_GR", "pass", f"largest edge gap {_length(gap)} um "
                                f"(max {_limit(hardening.guard_edge)}) at {_place(*place)} in {name}"))
    return findings


def harden_command(args):
    findings = check(args.gds, args.cell, args.scope, args.taps_from or (), args.rules, cells=args.library)
    for finding in findings:
        print(f"{finding.rule:7} {finding.status:5} {finding.text}")
    failed = [finding.label or finding.rule for finding in findings if finding.status == "FAIL"]
    print(f"harden: FAIL ({', '.join(failed)})" if failed else "harden: pass")
    return 1 if failed else 0
