"""Mask builder for static logic: a symbolic cell's columns become diffusion, gates, contacts and Metal1."""

from dataclasses import dataclass, replace
from itertools import permutations, product

from ubrik.access import MIN_POINTS, enclosures, kit_tracks
from ubrik.errors import UbrikError
from ubrik.euler import make_row
from ubrik.layout import Label, contact_column, frame, guard_tap
from ubrik.rules import finger_width, to_grid

ROWS = ("nmos", "pmos")
RAIL = {"nmos": "VSS", "pmos": "VDD"}
STEP = 25                  # nm, the search step for contact heights and trunks
WIDEN_STEP = 50            # nm added beside a column whose pad finds no place
WIDEN_LIMIT = 8            # widening steps per cell width and orientation before the next is tried
EXTRA_SITES = 3            # sites tried past the narrowest placement
SEARCH_LIMIT = 5000        # shape options tried per layout attempt
CELL_LIMIT = 100000        # shape options per cell, checked before each round of attempts
PAD_REACH = 720            # nm, how far a gate's pad may sit from the gate centre
INNER_STEP = 120           # nm between the places tried for a pad that is no pin
VARIANT_LIMIT = 48         # column orders and orientations tried per cell width
ORDER_LIMIT = 4            # columns up to which every column order is tried


@dataclass
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str

    def distance(self, other):
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0)
        if dx and dy:
            return (dx * dx + dy * dy) ** 0.5
        return max(dx, dy)


class RoutingFailure(Exception):
    def __init__(self, column, what):
        super().__init__(what)
        self.column = column


@dataclass
class Slot:
    """A contacted slot: its net, contact x and the bottoms of its contact column."""
    polarity: str
    index: int
    net: str
    x: int
    bottoms: list


@dataclass
class Column:
    gate: str              # None where neither row has a device
    length: int
    rows: tuple            # the rows that hold a device here


# analysis of the symbolic cell

def columns_of(subckt, symbolic):
    found = []
    for index in range(symbolic.columns):
        devices = {polarity: symbolic.rows[polarity].devices[index] for polarity in ROWS}
        present = [polarity for polarity in ROWS if devices[polarity] is not None]
        gates = {devices[polarity].gate for polarity in present}
        lengths = {to_grid(devices[polarity].l * 1e6) for polarity in present}
        if len(gates) > 1 or len(lengths) > 1:
            names = " and ".join(devices[polarity].name for polarity in present)
            raise UbrikError(f"{subckt.path}: {names} share column {index} but not one gate net and length, "
                             f"and split gates are not drawn")
        found.append(Column(gates.pop() if gates else None, lengths.pop() if lengths else 0, tuple(present)))
    return found


def row_widths(subckt, symbolic):
    """Finger width of every column in each row, None where the row has no device."""
    return {polarity: [finger_width(device) if device is not None else None
                       for device in symbolic.rows[polarity].devices] for polarity in ROWS}


def contacted_slots(subckt, symbolic, columns):
    gate_nets = {column.gate for column in columns if column.gate is not None}
    counts = {}
    for row in symbolic.rows.values():
        for net in row.slots:
            if net is not None:
                counts[net] = counts.get(net, 0) + 1
    needs = {}
    for polarity in ROWS:
        row = symbolic.rows[polarity]
        flags = []
        for slot, net in enumerate(row.slots):
            beside = [column for column in (slot - 1, slot) if 0 <= column < len(columns)
                      and row.devices[column] is not None]
            if net is None or not beside:
                flags.append(False)
                continue
            if net in RAIL.values():
                if net != RAIL[polarity]:
                    raise UbrikError(f"{subckt.path}: {net} in the {polarity} row is not drawn by the logic builder")
                flags.append(True)
                continue
            flags.append(net in subckt.ports or net in gate_nets or counts[net] > 1)
        needs[polarity] = flags
    return needs


def _chains(devices):
    """The one or two ways a run of devices, in this order, shares its diffusion: by the first
    device's orientation, each next one turned to meet the net on its left."""
    found = []
    first = devices[0]
    for left, right in ((first.drain, first.source), (first.source, first.drain)):
        slots = [left, right]
        for device in devices[1:]:
            if device.drain == slots[-1]:
                slots.append(device.source)
            elif device.source == slots[-1]:
                slots.append(device.drain)
            else:
                break
        else:
            if slots not in found:
                found.append(slots)
    return found


def _oriented(symbolic, devices):
    """Every way the rows can share diffusion with the devices in these columns: each run of
    devices in a row takes one of its chains. Empty when a run has none."""
    choices = {}
    for polarity in ROWS:
        row = devices[polarity]
        runs = []
        column = 0
        while column < len(row):
            if row[column] is None:
                column += 1
                continue
            start = column
            while column + 1 < len(row) and row[column + 1] is not None:
                column += 1
            chains = _chains(row[start:column + 1])
            if not chains:
                return []
            runs.append((start, column, chains))
            column += 1
        choices[polarity] = runs

    def rows_for(polarity, picks):
        slots = [None] * (len(devices[polarity]) + 1)
        for (start, end, chains), pick in zip(choices[polarity], picks):
            slots[start:end + 2] = chains[pick]
        return make_row(polarity, list(devices[polarity]), slots)

    found = []
    for nmos in product(*(range(len(chains)) for _, _, chains in choices["nmos"])):
        for pmos in product(*(range(len(chains)) for _, _, chains in choices["pmos"])):
            found.append(replace(symbolic, rows={"nmos": rows_for("nmos", nmos), "pmos": rows_for("pmos", pmos)}))
    return found


def variants(symbolic):
    """The placed cell first, then the same gate order with its diffusion runs turned the other
    way, which moves contacts and so changes what the Metal1 can reach, then, for a few columns,
    the other column orders. The search's order is the best by its own cost, but a wire that the
    pads block can need another."""
    found = [symbolic]
    origins = ["the shared search's order"]

    def add(cells, origin):
        for cell in cells:
            if all(any(cell.rows[polarity].slots != other.rows[polarity].slots for polarity in ROWS)
                   for other in found):
                found.append(cell)
                origins.append(origin)

    columns = [tuple(symbolic.rows[polarity].devices[index] for polarity in ROWS)
               for index in range(symbolic.columns)]
    add(_oriented(symbolic, {polarity: [column[number] for column in columns]
                             for number, polarity in enumerate(ROWS)}), "the search's order, diffusion turned")
    filled = [column for column in columns if any(column)]
    if len(filled) <= ORDER_LIMIT:
        for order in permutations(range(len(filled))):
            # a mirror image is no other layout
            if order[::-1] < order:
                continue
            add(_oriented(symbolic, {polarity: [filled[index][number] for index in order]
                                     for number, polarity in enumerate(ROWS)}), "another column order")
    for cell, origin in zip(found, origins):
        cell.origin = origin
    return found[:VARIANT_LIMIT]


# the builder

def logic(ctx, subckt, symbolic):
    """Draw a placed cell.

    Gates shared by both rows run straight through them, and a gate of one row stops in the gap
    between the rows, where every gate has its poly contact. Contacted slots carry Metal1 straps,
    rail straps run to their rail and signal straps meet on trunks. Metal1 is the only routing layer.
    Every signal pin must hold two Via1 landings on the technology LEF's tracks, so input pads are
    bars centred on a Metal2 track, and an output whose metal has too few landings gets a bar on one.
    We search shape options for a layout with no two shapes closer than their spacing rule, on the
    placed cell, on other orientations of its diffusion runs and on other column orders, one attempt
    of each in turn, widen the slots beside a pad that finds no place, and then try a wider cell.
    """
    plans = []
    for variant in variants(symbolic):
        columns = columns_of(subckt, variant)
        plans.append(Plan(ctx, subckt, variant, columns, row_widths(subckt, variant),
                          contacted_slots(subckt, variant, columns)))

    last = "no attempt"
    spent = [0]
    for plan in plans:
        plan.spent = spent
    narrowest = min(plan.narrowest_sites() for plan in plans)
    for sites in range(narrowest, narrowest + EXTRA_SITES + 1):
        # Variants take one layout attempt each in rounds, so that one whose attempts all run to
        # SEARCH_LIMIT can't use up CELL_LIMIT before a later variant has drawn. CELL_LIMIT is
        # checked between rounds only, so every variant draws as often as the others.
        turns = [(plan, plan.attempts(sites)) for plan in plans]
        while turns:
            if spent[0] > CELL_LIMIT:
                raise UbrikError(f"{subckt.path}: {subckt.name}: the layout search passed CELL_LIMIT, "
                                 f"{CELL_LIMIT} shape options, up to {sites} sites ({last})")
            for plan, attempts in list(turns):
                shift = next(attempts, None)
                if shift is None:
                    turns.remove((plan, attempts))
                    continue
                try:
                    cell = plan.draw(plan.left, shift, sites)
                    cell.note = plan.describe()
                    return cell
                except RoutingFailure as error:
                    plan.failure = error
                    last = str(error)
    raise UbrikError(f"{subckt.path}: {subckt.name}: no Metal1 routing with {MIN_POINTS} access points on every "
                     f"signal pin up to {narrowest + EXTRA_SITES} sites ({last})")


class Plan:
    def __init__(self, ctx, subckt, symbolic, columns, widths, needs):
        self.spent = [0]
        self.ctx = ctx
        self.subckt = subckt
        self.symbolic = symbolic
        self.columns = columns
        self.widths = widths
        self.needs = needs
        self.tracks = kit_tracks()
        self.landings = enclosures(ctx.rules)
        self.via_width = 2 * min(min(shape) for shape in self.landings)
        r = ctx.rules.nm
        self.poly_active = r("Gat.d")
        self.left_limit = ctx.device_edge

        # diffusion spans in y
        bands = ctx.bands
        self.span = {}
        for polarity in ROWS:
            found = [width for width in widths[polarity] if width]
            if found:
                self.span[polarity] = self._span(polarity, max(found))
        ntop = self.span["nmos"][1] if "nmos" in self.span else bands.nmos_bottom
        pbottom = self.span["pmos"][0] if "pmos" in self.span else bands.pmos_top
        self.contact_low = ntop + ctx.cont_poly_active
        self.contact_high = pbottom - ctx.cont_poly_active - ctx.cont
        if self.contact_high < self.contact_low:
            raise UbrikError(f"{subckt.path}: no room for a gate contact between the rows")

    def describe(self):
        """The gate order and slots that were drawn, and where they came from."""
        origin = getattr(self.symbolic, "origin", "the shared search's order")
        gates = " ".join(column.gate or "-" for column in self.columns)
        rows = "; ".join(f"{polarity} " + " ".join(net or "-" for net in self.symbolic.rows[polarity].slots)
                         for polarity in ROWS)
        return f"columns {gates} ({origin}); slots {rows}"

    def _span(self, polarity, width):
        bands = self.ctx.bands
        if polarity == "nmos":
            return (bands.nmos_bottom, bands.nmos_bottom + width)
        return (bands.pmos_top - width, bands.pmos_top)

    def column_span(self, polarity, column):
        return self._span(polarity, self.widths[polarity][column])

    def slot_span(self, polarity, slot):
        """The diffusion that both neighbours of a slot share: the narrower one's, as rows are
        aligned on their outer edge."""
        beside = [self.widths[polarity][column] for column in (slot - 1, slot)
                  if 0 <= column < len(self.columns) and self.widths[polarity][column]]
        return self._span(polarity, min(beside))

    # x of the columns

    def device(self, polarity, column):
        if 0 <= column < len(self.columns):
            return self.symbolic.rows[polarity].devices[column]
        return None

    def end_extension(self, polarity, slot):
        ctx = self.ctx
        if self.needs[polarity][slot]:
            return ctx.cont_gate + ctx.cont + ctx.cont_enclosure
        return ctx.sd_extension

    def place_columns(self, extra, sites):
        """Left edge of every column's gate, packed to the left; None when the cell is too narrow."""
        ctx = self.ctx
        count = len(self.columns)
        left = [None] * count
        for index, column in enumerate(self.columns):
            bounds = []
            for polarity in column.rows:
                bounds.append(self.left_limit + self.end_extension(polarity, index) + extra[index]
                              if self._first(polarity) == index else None)
            bounds = [bound for bound in bounds if bound is not None]
            bounds.append(self.left_limit)

            # the columns to the left
            for before in range(index):
                other = self.columns[before]
                end = left[before] + other.length
                if other.gate and column.gate and not any(self.columns[k].gate for k in range(before + 1, index)):
                    bounds.append(end + ctx.poly_space + extra[index])
                for polarity in ROWS:
                    if self.device(polarity, before) is None or self.device(polarity, index) is None:
                        continue
                    if index == before + 1:
                        need = (2 * ctx.cont_gate + ctx.cont) if self.needs[polarity][index] else ctx.poly_space
                        bounds.append(end + need + extra[index])
                    elif all(self.device(polarity, k) is None for k in range(before + 1, index)):
                        bounds.append(end + self.end_extension(polarity, before + 1) + ctx.active_space
                                      + self.end_extension(polarity, index) + extra[index])
            left[index] = max(bounds)

        # the right edge
        width = sites * ctx.row.site
        right_limit = width - self.left_limit
        for polarity in ROWS:
            last = self._last(polarity)
            if last is not None and left[last] + self.columns[last].length + self.end_extension(polarity, last + 1) \
                    + extra[last + 1] > right_limit:
                return None
        return left

    def attempts(self, sites):
        """The shifts to draw at this width, each with the column places in self.left. Once every
        shift has failed, the slots beside the column whose shapes found no place are widened,
        right and left in turn."""
        extra = [0] * (len(self.columns) + 1)
        failures = [0] * len(self.columns)
        for _ in range(WIDEN_LIMIT):
            self.left = self.place_columns(extra, sites)
            if self.left is None:
                return
            yield from self.shifts(self.left, sites)
            column = self.failure.column
            failures[column] += 1
            extra[column + failures[column] % 2] += WIDEN_STEP

    def _first(self, polarity):
        return next((index for index in range(len(self.columns)) if self.device(polarity, index)), None)

    def _last(self, polarity):
        return next((index for index in reversed(range(len(self.columns))) if self.device(polarity, index)), None)

    def narrowest_sites(self):
        extra = [0] * (len(self.columns) + 1)
        sites = 1
        while self.place_columns(extra, sites) is None:
            sites += 1
        return sites

    def slack(self, left, sites):
        right_limit = sites * self.ctx.row.site - self.left_limit
        room = []
        for polarity in ROWS:
            last = self._last(polarity)
            if last is not None:
                room.append(right_limit - (left[last] + self.columns[last].length + self.end_extension(polarity, last + 1)))
        return min(room)

    def shifts(self, left, sites):
        """Shifts of the whole column block: those that put an output slot on a Metal2 track, then
        those that bring the input gates closest to tracks, so that their pads sit over them."""
        slack = self.slack(left, sites)
        pitch = self.tracks.x.pitch
        outputs, inputs = [], []
        for polarity in ROWS:
            for slot, net in enumerate(self.symbolic.rows[polarity].slots):
                if self.needs[polarity][slot] and net in self.signal_ports():
                    centre = self.contact_x(left, polarity, slot, 0) + self.ctx.cont // 2
                    outputs += [track - centre for track in self.tracks.x.between(centre, centre + slack)]
        centres = [x + column.length // 2 for x, column in zip(left, self.columns) if column.gate in self.signal_ports()]

        def deviation(shift):
            return max((abs((centre + shift - self.tracks.x.offset + pitch // 2) % pitch - pitch // 2)
                        for centre in centres), default=0)

        for centre in centres:
            inputs += [track - centre for track in self.tracks.x.between(centre, centre + slack)]
            inputs += [track - centre - deviation(track - centre) // 2 for track in self.tracks.x.between(centre, centre + slack)]
        inputs = sorted((shift - shift % 5 for shift in inputs), key=lambda shift: (deviation(shift), shift))
        candidates = outputs + [0] + inputs[:4] + [slack // 2 - slack // 2 % 5, slack - slack % 5]
        seen = []
        for shift in candidates:
            if 0 <= shift <= slack and shift not in seen:
                seen.append(shift)
        return seen

    def signal_ports(self):
        return [port for port in self.symbolic.ports if port not in RAIL.values()]

    def contact_x(self, left, polarity, slot, shift):
        ctx = self.ctx
        before, after = self.device(polarity, slot - 1), self.device(polarity, slot)
        if before is not None and after is not None:
            x1 = left[slot - 1] + self.columns[slot - 1].length
            centre = (x1 + left[slot]) // 2 + shift
            return centre - ctx.cont // 2 - (centre - ctx.cont // 2) % 5
        if after is not None:
            return left[slot] + shift - ctx.cont_gate - ctx.cont
        return left[slot - 1] + self.columns[slot - 1].length + shift + ctx.cont_gate

    # one layout

    def draw(self, left, shift, sites):
        ctx, subckt = self.ctx, self.subckt
        cont, enclosure = ctx.cont, ctx.cont_enclosure
        gate_x = [(x + shift, x + shift + column.length) for x, column in zip(left, self.columns)]
        cell = frame(ctx, subckt.name, sites)
        fixed, activ = [], []

        # diffusion segments; a column of its own width from slot middle to slot middle
        diff_types = {"nmos": ("ndiff", "nmos", "ndc"), "pmos": ("pdiff", "pmos", "pdc")}
        for polarity in ROWS:
            if polarity not in self.span:
                continue
            diff, channel, _ = diff_types[polarity]
            column = 0
            while column < len(self.columns):
                if self.device(polarity, column) is None:
                    column += 1
                    continue
                start = column
                while self.device(polarity, column + 1) is not None:
                    column += 1
                x1 = gate_x[start][0] - self.end_extension(polarity, start)
                x2 = gate_x[column][1] + self.end_extension(polarity, column + 1)
                pieces, channels = [], []
                for index in range(start, column + 1):
                    y1, y2 = self.column_span(polarity, index)
                    left_edge = x1 if index == start else (gate_x[index - 1][1] + gate_x[index][0]) // 2
                    right_edge = x2 if index == column else (gate_x[index][1] + gate_x[index + 1][0]) // 2
                    left_edge -= left_edge % 5
                    right_edge -= right_edge % 5
                    if pieces and pieces[-1][1:3] == [y1, y2]:
                        pieces[-1][0] = right_edge
                    else:
                        pieces.append([right_edge, y1, y2, left_edge])
                    channels.append((gate_x[index][0], y1, gate_x[index][1], y2, self.columns[index].gate))
                # diffusion first: the gate paint over it makes the transistor
                for right_edge, y1, y2, left_edge in pieces:
                    cell.add(diff, left_edge, y1, right_edge, y2)
                    activ.append(Rect("activ", left_edge, y1, right_edge, y2, None))
                for x1_gate, y1, x2_gate, y2, net in channels:
                    cell.add(channel, x1_gate, y1, x2_gate, y2, net)
                column += 1
        for box in cell.shapes("psd", "nsd"):
            activ.append(Rect("activ", box.x1, box.y1, box.x2, box.y2, None))

        # gate poly; a gate of both rows runs straight through the gap
        for index, column in enumerate(self.columns):
            if not column.rows:
                continue
            x1, x2 = gate_x[index]
            spans = [self.column_span(polarity, index) for polarity in column.rows]
            low = spans[0][0] - ctx.endcap
            high = spans[-1][1] + ctx.endcap
            fixed.append(Rect("poly", x1, low, x2, high, column.gate))
            edges = [low] + [y for span in spans for y in span] + [high]
            for y1, y2 in zip(edges[0::2], edges[1::2]):
                cell.add("poly", x1, y1, x2, y2, column.gate)

        # contact columns of the contacted slots; their straps are drawn once the trunks and pads are placed
        slots = {}
        for polarity in ROWS:
            if polarity not in self.span:
                continue
            for slot, net in enumerate(self.symbolic.rows[polarity].slots):
                if self.needs[polarity][slot]:
                    y1, y2 = self.slot_span(polarity, slot)
                    cx = self.contact_x(left, polarity, slot, shift)
                    slots[polarity, slot] = Slot(polarity, slot, net, cx, contact_column(ctx, y1 + enclosure, y2 - enclosure))

        # rails and guard taps
        if ctx.hardened:
            edge, guard = ctx.row.keep_out, ctx.hardening.guard_width
            for x1 in (edge, cell.width - edge - guard):
                guard_tap(ctx, cell, x1, x1 + guard, "p", ctx.ptap_guard_top)
                guard_tap(ctx, cell, x1, x1 + guard, "n", ctx.ntap_guard_bottom)
        for box in cell.shapes("metal1"):
            fixed.append(Rect("metal1", box.x1, box.y1, box.x2, box.y2, box.net))
        for box in cell.shapes("psd", "nsd", "ptap"):
            if box.y2 - box.y1 > 2 * ctx.row.tie_half:
                activ.append(Rect("activ", box.x1, box.y1, box.x2, box.y2, None))

        search = Search(self, cell, fixed, activ, slots, gate_x)
        search.run()
        return search.finish()


class Search:
    """Depth-first choice of pads, trunks, pin bars and rail straps, with no spacing conflict."""

    def __init__(self, plan, cell, fixed, activ, slots, gate_x):
        self.plan = plan
        self.ctx = plan.ctx
        self.cell = cell
        self.placed = list(fixed)
        self.activ = activ
        self.slots = slots
        self.signal_slots = {key: slot for key, slot in slots.items() if slot.net != RAIL[slot.polarity]}
        self.rail_slots = {key: slot for key, slot in slots.items() if slot.net == RAIL[slot.polarity]}
        self.gate_x = gate_x
        self.tries = 0
        self.worst = 0
        self.chosen = []
        self.low_x = self.ctx.pin_edge
        self.high_x = cell.width - self.low_x

    # spacing

    def clear(self, rect):
        ctx = self.ctx
        space = ctx.metal_space if rect.layer == "metal1" else ctx.poly_space
        for other in self.placed:
            if other.layer != rect.layer:
                continue
            distance = rect.distance(other)
            if other.net != rect.net and distance < space:
                return False
        if rect.layer == "poly":
            for other in self.activ:
                if rect.distance(other) < self.plan.poly_active:
                    return False
        return True

    def fits(self, shapes):
        return all(self.clear(shape) for shape in shapes) and self.no_notch(shapes)

    def no_notch(self, shapes):
        """Shapes of one net, merged, keep their own spacing too, so no slit or notch is left."""
        import klayout.db as db
        nets = {(shape.layer, shape.net) for shape in shapes if shape.layer in ("metal1", "poly")}
        for layer, net in nets:
            region = db.Region()
            for rect in self.placed + shapes:
                if rect.layer == layer and rect.net == net:
                    region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
            space = self.ctx.metal_space if layer == "metal1" else self.ctx.poly_space
            if not region.merged().space_check(space).is_empty():
                return False
        return True

    # elements

    def elements(self):
        """Trunks of diffusion nets first, since they have the fewest options, then the gate pads,
        each followed by the trunk that reaches it, the straps, the pin bars of outputs and last
        the rail straps."""
        plan = self.plan
        ports = plan.signal_ports()
        pads = {}
        for index, column in enumerate(plan.columns):
            if column.gate is not None:
                pads.setdefault(column.gate, []).append(index)
        # one pad per gate net; its poly flag runs across every column of that gate
        members = {}
        for key, slot in self.signal_slots.items():
            members.setdefault(slot.net, []).append(("slot", key))
        for net, indexes in pads.items():
            members.setdefault(net, []).append(("pad", indexes[0]))
        self.members = members
        joined = sorted((net for net, found in members.items() if len(found) > 1),
                        key=lambda net: (-len(members[net]), net))
        items = [("route", net, None) for net in joined if net not in pads]
        # outputs get their landings before the pads crowd them
        items += [("early pin", net, None) for net in ports if net in members and net not in pads]

        # input pins first; a pad that joins diffusion is followed at once by its trunk, which it constrains
        for net, indexes in sorted(pads.items(), key=lambda item: (item[0] not in ports, item[1][0])):
            items.append(("pad", indexes[0], net in ports))
            if net in joined:
                items.append(("route", net, None))
        return items + [("straps", None, None)] + [("pin", net, None) for net in ports] + [("rails", None, None)]

    def run(self):
        self.items = self.elements()
        self.pieces = {}
        self.pad_choices = {key: self.pad_options(key, pin) for kind, key, pin in self.items if kind == "pad"}
        if not self.step(0):
            raise RoutingFailure(min(self.worst, len(self.plan.columns) - 1),
                                 f"no place for the shapes of gate column {self.worst}")

    def pads_open(self, position):
        """Every pad still to come keeps an option, and every rail slot keeps its contact next to the rail."""
        for kind, key, _ in self.items[position:]:
            if kind == "pad" and not any(self.fits(shapes) for shapes in self.pad_choices[key]):
                self.worst = max(self.worst, key)
                return False
        ctx = self.ctx
        for slot in self.rail_slots.values():
            if slot.polarity == "nmos":
                strap = Rect("metal1", slot.x, 0, slot.x + ctx.cont, slot.bottoms[0] + ctx.cont + ctx.metal_end, slot.net)
            else:
                strap = Rect("metal1", slot.x, slot.bottoms[-1] - ctx.metal_end, slot.x + ctx.cont, ctx.row.height, slot.net)
            if not self.clear(strap):
                return False
        return True

    def step(self, position):
        if position == len(self.items):
            return True
        kind, key, pin = self.items[position]
        if kind == "pad":
            self.worst = max(self.worst, key)
        for shapes in self.options(kind, key, pin):
            self.tries += 1
            self.plan.spent[0] += 1
            if self.tries > SEARCH_LIMIT:
                raise RoutingFailure(min(self.worst, len(self.plan.columns) - 1),
                                     f"the shape search passed {SEARCH_LIMIT} tries")
            if not self.fits(shapes):
                continue
            self.placed.extend(shapes)
            self.pieces[kind, key] = shapes
            self.chosen.append((kind, key, shapes))
            if self.pads_open(position + 1) and self.step(position + 1):
                return True
            self.chosen.pop()
            del self.pieces[kind, key]
            del self.placed[len(self.placed) - len(shapes):]
        return False

    def options(self, kind, key, pin):
        if kind == "pad":
            return self.pad_choices[key]
        if kind == "route":
            return self.route_options(key)
        if kind == "pin":
            return self.pin_options(key)
        if kind == "early pin":
            return self.pin_options(key, early=True)
        if kind == "straps":
            return self.strap_options()
        return self.rail_options()

    # gate pads

    def pad_options(self, index, pin):
        plan, ctx = self.plan, self.ctx
        column = plan.columns[index]
        net = column.gate
        gx1, gx2 = self.gate_x[index]
        centre = (gx1 + gx2) // 2
        cont, via = ctx.cont, plan.via_width
        side = (via - cont) // 2
        lowest = self.low_x + ctx.cont_poly_active
        highest = self.high_x - ctx.cont_poly_active - cont

        found = []
        if pin:
            # a bar on a Metal2 track across two Metal1 tracks, or along two Metal2 tracks on one Metal1 track
            long_half, short_half = plan.landings[0]
            tracks_x = sorted(plan.tracks.x.between(centre - PAD_REACH, centre + PAD_REACH),
                              key=lambda x: (abs(x - centre), x))
            tracks_y = plan.tracks.y.between(plan.contact_low - 500, plan.contact_high + 500)
            over_gate = centre - cont // 2 - (centre - cont // 2) % 5
            for x in tracks_x:
                for low, high in zip(tracks_y, tracks_y[1:]):
                    bar = (x - via // 2, low - long_half, x + via // 2, high + long_half)
                    if abs(over_gate + cont // 2 - x) <= 2 * (via - cont):
                        # widened to take the contact right over the gate
                        wide = (min(bar[0], over_gate), bar[1], max(bar[2], over_gate + cont), bar[3])
                        found += self._pads_in_bar(net, index, wide, [over_gate], lowest, highest)
                    found += self._pads_in_bar(net, index, bar, [x - cont // 2], lowest, highest)
            for x, x_next in zip(tracks_x, [x + plan.tracks.x.pitch for x in tracks_x]):
                for y in tracks_y:
                    bar = (x - long_half, y - short_half, x_next + long_half, y + short_half)
                    found += self._pads_in_bar(net, index, bar, [x - cont // 2, x_next - cont // 2],
                                               lowest, highest, [y - cont // 2])
            return found

        # an inner pad joins a trunk anyway, so a coarse grid of places will do
        height = max(cont + 2 * ctx.metal_end, via)
        low = plan.contact_low + -plan.contact_low % 5
        high = plan.contact_high - plan.contact_high % 5
        heights = sorted({low, high, (low + high) // 2 - (low + high) // 2 % 5})
        for shift in sorted(range(-PAD_REACH, PAD_REACH + 1, INNER_STEP), key=lambda s: (abs(s), s)):
            cx = centre + shift - cont // 2
            cx -= cx % 5
            for cy in heights:
                bar = (cx - side, cy - (height - cont) // 2, cx + cont + side, cy + cont + (height - cont) // 2)
                found += self._pads_in_bar(net, index, bar, [cx], lowest, highest, [cy])
        return found

    def _pads_in_bar(self, net, index, bar, contact_xs, lowest, highest, heights=None):
        """Pads whose poly contact sits in the bar, or beside it on a Metal1 tab, above the gate or on a track."""
        plan, ctx = self.plan, self.ctx
        cont = ctx.cont
        x1, y1, x2, y2 = bar
        if x1 < self.low_x or x2 > self.high_x:
            return []
        gx1, gx2 = self.gate_x[index]
        over_gate = (gx1 + gx2) // 2 - cont // 2
        over_gate -= over_gate % 5
        # a bar narrower than a contact and its endcaps holds the contact with endcaps above and below
        endcap = ctx.metal_end if x2 - x1 < cont + 2 * ctx.metal_end else 0
        options = []
        for cx in [over_gate] + [x for x in contact_xs if x != over_gate]:
            if not lowest <= cx <= highest:
                continue
            inside = x1 <= cx and cx + cont <= x2
            if inside and endcap == 0 and not (x1 + ctx.metal_end <= cx and cx + cont + ctx.metal_end <= x2):
                continue
            low = max(plan.contact_low, y1 + (endcap if inside else 0))
            high = min(plan.contact_high, y2 - cont - (endcap if inside else 0))
            low += -low % 5
            high -= high % 5
            if low > high:
                continue
            middle = (low + high) // 2
            for cy in heights or sorted({low, middle - middle % 5, high}):
                if not low <= cy <= high:
                    continue
                tab = None
                if not inside:
                    tab = (min(cx - ctx.metal_end, x1), cy, max(cx + cont + ctx.metal_end, x2), cy + cont)
                options.append(self._pad(net, index, (x1, y1, x2, y2), cx, cy, tab))
        return options

    def _pad(self, net, index, bar, cx, cy, tab=None):
        plan, ctx = self.plan, self.ctx
        cont = ctx.cont
        gates = [number for number, column in enumerate(plan.columns) if column.gate == net]
        gx1 = min(self.gate_x[number][0] for number in gates)
        gx2 = max(self.gate_x[number][1] for number in gates)
        px1, py1 = cx - ctx.poly_enclosure, cy - ctx.poly_enclosure
        px2, py2 = cx + cont + ctx.poly_enclosure, cy + cont + ctx.poly_enclosure
        shapes = [Rect("metal1", *bar, net),
                  Rect("poly", min(px1, gx1), py1, max(px2, gx2), py2, net)]
        if tab:
            shapes.append(Rect("metal1", *tab, net))

        # a gate of one row reaches across the gap to the flag
        for number in gates:
            x1, x2 = self.gate_x[number]
            rows = plan.columns[number].rows
            if rows == ("nmos",):
                top = plan.column_span("nmos", number)[1] + ctx.endcap
                if py2 > top:
                    shapes.append(Rect("poly", x1, top, x2, py2, net))
            elif rows == ("pmos",):
                bottom = plan.column_span("pmos", number)[0] - ctx.endcap
                if py1 < bottom:
                    shapes.append(Rect("poly", x1, py1, x2, bottom, net))
        shapes.append(Rect("pc", cx, cy, cx + cont, cy + cont, net))
        return shapes

    # trunks between the members of a net

    def _contact_rect(self, slot, bottom):
        side = (self.plan.via_width - self.ctx.cont) // 2
        return (slot.x - side, bottom - self.ctx.metal_end, slot.x + self.ctx.cont + side,
                bottom + self.ctx.cont + self.ctx.metal_end)

    def _drop(self, net, kind, key, y1, y2):
        """The piece from a trunk between y1 and y2 to a member: to the nearest contact of a slot,
        or to the edge of a pad."""
        if kind == "pad":
            bar = self.pieces["pad", key][0]
            if bar.y1 > y2:
                return Rect("metal1", bar.x1, y1, bar.x2, bar.y1, net)
            if bar.y2 < y1:
                return Rect("metal1", bar.x1, bar.y2, bar.x2, y2, net)
            return None
        slot = self.slots[key]
        middle = (y1 + y2) // 2
        bottom = min(slot.bottoms, key=lambda value: abs(value + self.ctx.cont // 2 - middle))
        x1, low, x2, high = self._contact_rect(slot, bottom)
        return Rect("metal1", x1, min(low, y1), x2, max(high, y2), net)

    def _member_span(self, kind, key):
        if kind == "pad":
            bar = self.pieces["pad", key][0]
            return bar.x1, bar.y1, bar.x2, bar.y2
        slot = self.slots[key]
        x1, low, x2, _ = self._contact_rect(slot, slot.bottoms[0])
        _, _, _, high = self._contact_rect(slot, slot.bottoms[-1])
        return x1, low, x2, high

    def route_options(self, net):
        plan, ctx = self.plan, self.ctx
        members = self.members[net]
        spans = [self._member_span(kind, key) for kind, key in members]
        options = []

        # one vertical bar where every member shares an x range, reaching the facing contacts
        low = max(span[0] for span in spans)
        high = min(span[2] for span in spans)
        if high - low >= ctx.cont:
            tops = sorted(spans, key=lambda span: span[1])
            y1, y2 = tops[0][3], tops[-1][1]
            if y2 > y1:
                pieces = [Rect("metal1", low, y1, high, y2, net)]
                pieces += [piece for kind, key in members
                           for piece in [self._drop(net, kind, key, y1, y2)] if piece is not None]
                options.append(pieces)

        x1 = min(span[0] for span in spans)
        x2 = max(span[2] for span in spans)
        y_low = min(span[1] for span in spans)
        y_high = max(span[3] for span in spans)
        middle = (y_low + y_high) // 2
        spots = []
        # a trunk on a Metal1 track, a via wide, lands a via at every Metal2 track it crosses
        for y in plan.tracks.y.between(y_low, y_high):
            spots.append((y - plan.via_width // 2, plan.via_width))
        free = range(y_low - y_low % 5, y_high - ctx.cont + 1, STEP * 2)
        spots += sorted(((y, ctx.cont) for y in free),
                        key=lambda spot: (sum(abs(spot[0] - (span[1] + span[3]) // 2) for span in spans),
                                          abs(spot[0] - middle)))
        for y, thickness in spots:
            pieces = [Rect("metal1", x1, y, x2, y + thickness, net)]
            pieces += [piece for kind, key in members
                       for piece in [self._drop(net, kind, key, y, y + thickness)] if piece is not None]
            options.append(pieces)
        return options

    # straps, as many contacts as there is room for, from those the trunks reach

    def strap_options(self):
        ctx = self.ctx
        shapes = []
        for key, slot in sorted(self.signal_slots.items()):
            net_metal = [rect for rect in self.placed if rect.layer == "metal1" and rect.net == slot.net]
            rects = [self._contact_rect(slot, bottom) for bottom in slot.bottoms]
            reached = [index for index, rect in enumerate(rects)
                       if any(m.x1 <= rect[0] and rect[2] <= m.x2 and m.y1 <= rect[1] + ctx.metal_end
                              and rect[3] - ctx.metal_end <= m.y2 for m in net_metal)]
            if reached:
                kept = [min(reached), max(reached)]
            else:
                # away from the gap first
                order = range(len(rects)) if slot.polarity == "nmos" else reversed(range(len(rects)))
                start = next((index for index in order if self._strap_clear(slot, rects, index, index, shapes)), None)
                if start is None:
                    return []
                kept = [start, start]
            grown = True
            while grown:
                grown = False
                for first, last in ((kept[0] - 1, kept[1]), (kept[0], kept[1] + 1)):
                    if 0 <= first and last < len(rects) and self._strap_clear(slot, rects, first, last, shapes):
                        kept = [first, last]
                        grown = True
                        break
            x1, y1, x2, _ = rects[kept[0]]
            _, _, _, y2 = rects[kept[1]]
            shapes.append(Rect("metal1", x1, y1, x2, y2, slot.net))
            shapes += [Rect("contact_" + slot.polarity, slot.x, bottom, slot.x + ctx.cont, bottom + ctx.cont, slot.net)
                       for bottom in slot.bottoms[kept[0]:kept[1] + 1]]
        return [shapes]

    def _strap_clear(self, slot, rects, first, last, shapes):
        strap = Rect("metal1", rects[first][0], rects[first][1], rects[last][2], rects[last][3], slot.net)
        if not self.clear(strap):
            return False
        space = self.ctx.metal_space
        return all(strap.distance(shape) >= space or (shape.net == strap.net and strap.distance(shape) == 0)
                   for shape in shapes if shape.layer == "metal1")

    # pin bars on outputs whose metal holds too few landings

    def net_region(self, net):
        import klayout.db as db
        region = db.Region()
        for rect in self.placed:
            if rect.layer == "metal1" and rect.net == net:
                region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
        return region.merged()

    def points(self, region):
        import klayout.db as db
        if region.is_empty():
            return 0
        box = region.bbox()
        count = 0
        for x in self.plan.tracks.x.between(box.left, box.right):
            for y in self.plan.tracks.y.between(box.bottom, box.top):
                for half_x, half_y in self.plan.landings:
                    landing = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                    if (landing - region).is_empty():
                        count += 1
                        break
        return count

    def pin_options(self, net, early=False):
        """Nothing where the net's metal already lands two vias, else a bar on a Metal2 track
        across two Metal1 tracks that touches the net. Before the straps are drawn, a bar also
        covers one contact of the net's slots, so that its strap is sure to meet it."""
        import klayout.db as db
        plan = self.plan
        region = self.net_region(net)
        if self.points(region) >= MIN_POINTS:
            return [[]]
        contacts = [self._contact_rect(slot, bottom) for slot in self.signal_slots.values() if slot.net == net
                    for bottom in slot.bottoms] if early else []
        if region.is_empty() and not contacts:
            return []
        long_half, short_half = plan.landings[0]
        via = plan.via_width
        options = []
        tracks_y = plan.tracks.y.between(self.ctx.row.rail, self.ctx.row.height - self.ctx.row.rail)
        for x in plan.tracks.x.between(self.low_x, self.high_x):
            for low, high in zip(tracks_y, tracks_y[1:]):
                bar = (x - via // 2, low - long_half, x + via // 2, high + long_half)
                if not region.interacting(db.Region(db.Box(*bar))).is_empty():
                    options.append([Rect("metal1", *bar, net)])
                for x1, y1, x2, y2 in contacts:
                    if x1 < bar[2] and bar[0] < x2 and bar[1] <= y1 and y2 <= bar[3]:
                        options.append([Rect("metal1", min(bar[0], x1), bar[1], max(bar[2], x2), bar[3], net)])
        return options

    # rail straps, as many contacts from the rail as there is room for

    def rail_options(self):
        ctx = self.ctx
        cont = ctx.cont

        def strap(polarity, cx, net, kept):
            if polarity == "nmos":
                return Rect("metal1", cx, 0, cx + cont, max(kept) + cont + ctx.metal_end, net)
            return Rect("metal1", cx, min(kept) - ctx.metal_end, cx + cont, ctx.row.height, net)

        shapes = []
        for slot in self.rail_slots.values():
            polarity, net, cx, bottoms = slot.polarity, slot.net, slot.x, slot.bottoms
            order = bottoms if polarity == "nmos" else list(reversed(bottoms))
            kept = []
            for bottom in order:
                if not self.clear(strap(polarity, cx, net, kept + [bottom])) or \
                        not all(strap(polarity, cx, net, kept + [bottom]).distance(shape) >= ctx.metal_space
                                for shape in shapes if shape.layer == "metal1" and shape.net != net):
                    break
                kept.append(bottom)
            if not kept:
                return []
            shapes.append(strap(polarity, cx, net, kept))
            shapes += [Rect("contact_" + polarity, cx, bottom, cx + cont, bottom + cont, net) for bottom in kept]
        return [shapes]

    # the cell

    def check(self, cell):
        """Stop on two nets closer than their spacing, however the search came to draw them."""
        import klayout.db as db
        for layers, space in ((("metal1",), self.ctx.metal_space), (("poly",), self.ctx.poly_space)):
            regions = {}
            for box in cell.shapes(*layers):
                regions.setdefault(box.net, db.Region()).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
            nets = sorted(regions, key=str)
            for net in nets:
                if not regions[net].merged().space_check(space).is_empty():
                    raise UbrikError(f"{self.plan.subckt.path}: {cell.name}: the builder left {net} closer to "
                                     f"itself than {space} nm on {layers[0]}, a fault of the builder")
            for index, net in enumerate(nets):
                for other in nets[index + 1:]:
                    close = regions[net].merged().separation_check(regions[other].merged(), space)
                    if not close.is_empty() or not (regions[net] & regions[other]).is_empty():
                        raise UbrikError(f"{self.plan.subckt.path}: {cell.name}: the builder drew {net} and "
                                         f"{other} closer than {space} nm on {layers[0]}, a fault of the builder")

    def finish(self):
        ctx, cell = self.ctx, self.cell
        contact_types = {"contact_nmos": "ndc", "contact_pmos": "pdc"}
        for kind, key, shapes in self.chosen:
            for shape in shapes:
                layer = contact_types.get(shape.layer, shape.layer)
                cell.add(layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)

        self.check(cell)

        # pins
        symbolic = self.plan.symbolic
        index = {port: number for number, port in enumerate(symbolic.ports)}
        cell.labels = [label for label in cell.labels if label.text in RAIL.values()]
        for label in cell.labels:
            label.port = index[label.text]
        for port in self.plan.signal_ports():
            pieces = [box for box in cell.shapes("metal1") if box.net == port]
            if not pieces:
                raise UbrikError(f"{self.plan.subckt.path}: port {port} has no Metal1")
            tallest = max(pieces, key=lambda box: (box.y2 - box.y1, -box.x1))
            cell.labels.append(Label(port, "metal1", (tallest.x1, tallest.y1, tallest.x2, tallest.y2), index[port]))
        return cell
