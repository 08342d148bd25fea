"""Mask builder for static logic: a symbolic cell's columns become diffusion, gates, contacts and Metal1."""

from dataclasses import dataclass

from ubrik.errors import UbrikError
from ubrik.layout import Label, contact_column, frame, guard_tap
from ubrik.rules import finger_width, to_grid

RAIL = {"nmos": "VSS", "pmos": "VDD"}
STEP = 50                  # nm, the search step for pads, trunks and widening
WIDEN_LIMIT = 40           # widening steps before the builder gives up
SEARCH_LIMIT = 200000      # pad and trunk options tried per layout attempt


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
        return max(dx, dy) if (dx or dy) else 0


class RoutingFailure(Exception):
    def __init__(self, column, what):
        super().__init__(what)
        self.column = column


def slot_nets(symbolic):
    counts = {}
    for row in symbolic.rows.values():
        for net in row.slots:
            if net is not None:
                counts[net] = counts.get(net, 0) + 1
    return counts


def contacted(symbolic, polarity, net, counts):
    if net is None:
        return False
    if net in ("VDD", "VSS"):
        if net != RAIL[polarity]:
            raise UbrikError(f"{symbolic.name}: {net} in the {polarity} row is not drawn yet")
        return True
    return net in symbolic.ports or counts[net] > 1


def logic(ctx, subckt, symbolic):
    """Draw a placed cell.

    Gates run straight through both rows. Every slot that carries a net is contacted and strapped,
    to its rail or into the gap between the rows, where slots of one net meet on a trunk and the
    input pads sit on poly flags from their gates. Metal1 is the only routing layer, so we search pad
    and trunk positions for a layout with no two nets closer than M1.b, and widen the slots next to
    a pad that finds no place.
    """
    rows = symbolic.rows
    columns = symbolic.columns
    for polarity, row in rows.items():
        if len(row.devices) != columns or any(device is None for device in row.devices):
            raise UbrikError(f"{subckt.name}: diffusion gaps and single-row columns are not drawn by the logic builder yet")
    extra = [0] * (columns + 1)
    for _ in range(WIDEN_LIMIT):
        try:
            return draw(ctx, subckt, symbolic, extra)
        except RoutingFailure as failure:
            left, right = failure.column, failure.column + 1
            extra[left] += STEP
            extra[right] += STEP
            last = str(failure)
    raise UbrikError(f"{subckt.name}: no Metal1 routing found after {WIDEN_LIMIT} widening steps ({last})")


def draw(ctx, subckt, symbolic, extra):
    rows = symbolic.rows
    columns = symbolic.columns
    counts = slot_nets(symbolic)
    cont, enclosure = ctx.cont, ctx.cont_enclosure

    # gate lengths and finger widths
    lengths, widths = [], {}
    for column in range(columns):
        devices = [rows[p].devices[column] for p in ("nmos", "pmos")]
        gates = {device.gate for device in devices}
        found = {to_grid(device.l * 1e6) for device in devices}
        if len(gates) != 1 or len(found) != 1:
            raise UbrikError(f"{subckt.name}: column {column} needs one gate net and one gate length")
        lengths.append(found.pop())
    for polarity, row in rows.items():
        found = {finger_width(device) for device in row.devices}
        if len(found) != 1:
            raise UbrikError(f"{subckt.name}: {polarity} devices of unequal width are not drawn yet")
        widths[polarity] = found.pop()

    # slot widths, the widest need of either row
    end_contact = ctx.active_space + enclosure + cont + ctx.cont_gate
    end_plain = ctx.active_space + ctx.sd_extension
    inner_contact = 2 * ctx.cont_gate + cont
    inner_plain = ctx.poly_space
    needs = {p: [contacted(symbolic, p, net, counts) for net in rows[p].slots] for p in rows}
    slot_width = []
    for slot in range(columns + 1):
        end = slot in (0, columns)
        width = 0
        for polarity in rows:
            if needs[polarity][slot]:
                width = max(width, end_contact if end else inner_contact)
            else:
                width = max(width, end_plain if end else inner_plain)
        slot_width.append(width + extra[slot])

    edge, guard = ctx.row.keep_out, ctx.hardening.guard_width
    x = edge + guard
    gate_x, slot_x = [], []
    for column in range(columns + 1):
        slot_x.append((x, x + slot_width[column]))
        x += slot_width[column]
        if column < columns:
            gate_x.append((x, x + lengths[column]))
            x += lengths[column]
    sites = -(-(x + guard + edge) // ctx.row.site)
    cell = frame(ctx, subckt.name, sites)
    right_guard = cell.width - edge - guard

    # diffusion rows
    ntop = ctx.bands.nmos_bottom + widths["nmos"]
    pbottom = ctx.bands.pmos_top - widths["pmos"]
    span = {"nmos": (ctx.bands.nmos_bottom, ntop), "pmos": (pbottom, ctx.bands.pmos_top)}
    diff_type = {"nmos": ("ndiff", "nmos", "ndc"), "pmos": ("pdiff", "pmos", "pdc")}

    # slot contact x: centred in inner slots, Cnt.f off the gate in end slots
    def contact_x(slot):
        x1, x2 = slot_x[slot]
        if slot == 0:
            return x2 - ctx.cont_gate - cont
        if slot == columns:
            return x1 + ctx.cont_gate
        centre = (x1 + x2) // 2
        return centre - cont // 2 - (centre - cont // 2) % 5

    shapes = []
    for polarity, row in rows.items():
        diff, channel, contact = diff_type[polarity]
        y1, y2 = span[polarity]
        left = slot_x[0][1] - (ctx.sd_extension if not needs[polarity][0] else ctx.cont_gate + cont + enclosure)
        right = slot_x[columns][0] + (ctx.sd_extension if not needs[polarity][columns] else ctx.cont_gate + cont + enclosure)
        cell.add(diff, left, y1, right, y2)
        for column in range(columns):
            cell.add(channel, gate_x[column][0], y1, gate_x[column][1], y2, row.devices[column].gate)

    # gates straight through both rows
    nbottom, ptop = ctx.bands.nmos_bottom, ctx.bands.pmos_top
    for column in range(columns):
        net = rows["nmos"].devices[column].gate
        x1, x2 = gate_x[column]
        cell.add("poly", x1, nbottom - ctx.endcap, x2, nbottom, net)
        cell.add("poly", x1, ntop, x2, pbottom, net)
        cell.add("poly", x1, ptop, x2, ptop + ctx.endcap, net)
        shapes.append(Rect("poly", x1, ntop, x2, pbottom, net))

    # contacts and straps
    land = ctx.metal_end
    straps, columns_x = {}, {}
    half = ctx.row.rail // 2
    for polarity, row in rows.items():
        _, _, contact = diff_type[polarity]
        y1, y2 = span[polarity]
        for slot, net in enumerate(row.slots):
            if not needs[polarity][slot]:
                continue
            cx = contact_x(slot)
            bottoms = contact_column(ctx, y1 + enclosure, y2 - enclosure)
            for bottom in bottoms:
                cell.add(contact, cx, bottom, cx + cont, bottom + cont, net)
            low, high = bottoms[0] - ctx.metal_end, bottoms[-1] + cont + ctx.metal_end
            if net == RAIL[polarity]:
                if polarity == "nmos":
                    low = 0
                else:
                    high = ctx.row.height
            # signal straps take a Via1 with its enclosure, rail straps stay one contact wide
            side = 0 if net == RAIL[polarity] else land
            strap = Rect("metal1", cx - side, low, cx + cont + side, high, net)
            straps[polarity, slot] = strap
            columns_x[polarity, slot] = cx
            shapes.append(strap)

    # fixed Metal1: rails and guard straps
    fixed = [Rect("metal1", 0, -half, cell.width, half, "VSS"),
             Rect("metal1", 0, ctx.row.height - half, cell.width, ctx.row.height + half, "VDD")]
    guard_metal = []
    for x1 in (edge, right_guard):
        guard_metal.append(guard_tap(ctx, cell, x1, x1 + guard, "p", ctx.ptap_guard_top))
        guard_metal.append(guard_tap(ctx, cell, x1, x1 + guard, "n", ctx.ntap_guard_bottom))
    for box in cell.shapes("metal1"):
        fixed.append(Rect("metal1", box.x1, box.y1, box.x2, box.y2, box.net))

    # nets that join slots
    joins = {}
    for (polarity, slot), strap in straps.items():
        if strap.net != RAIL[polarity]:
            cx = columns_x[polarity, slot]
            core = Rect("metal1", cx, strap.y1, cx + cont, strap.y2, strap.net)
            joins.setdefault(strap.net, []).append((polarity, slot, core))
    gap_low = ntop - enclosure + ctx.metal_end        # top of the nMOS straps
    gap_high = pbottom + enclosure - ctx.metal_end    # bottom of the pMOS straps
    routes = []
    for net, members in sorted(joins.items()):
        if len(members) == 1:
            continue
        xs = {strap.x1 for _, _, strap in members}
        polarities = {polarity for polarity, _, _ in members}
        if len(xs) == 1 and len(members) == 2 and polarities == {"nmos", "pmos"}:
            strap = members[0][2]
            routes.append([[Rect("metal1", strap.x1, gap_low - cont, strap.x2, gap_high + cont, net)]])
            continue
        options = []
        x1 = min(strap.x1 for _, _, strap in members)
        x2 = max(strap.x2 for _, _, strap in members)
        for y in range(gap_low - cont, gap_high + 1, STEP):
            trunk = Rect("metal1", x1, y, x2, y + cont, net)
            pieces = [trunk]
            for polarity, _, strap in members:
                if polarity == "nmos":
                    pieces.append(Rect("metal1", strap.x1, strap.y2 - cont, strap.x2, y + cont, net))
                else:
                    pieces.append(Rect("metal1", strap.x1, y, strap.x2, strap.y1 + cont, net))
            options.append(pieces)
        routes.append(options)

    # pad options per gate column
    pad_width = cont + 2 * ctx.metal_end
    pad_height = max(cont + 2 * ctx.metal_end, -(-ctx.metal_area_nm2 // pad_width))
    pad_height += -pad_height % 5
    poly_pad = cont + 2 * ctx.poly_enclosure
    contact_low = ntop + ctx.cont_poly_active
    contact_high = pbottom - ctx.cont_poly_active - cont
    pads = []
    for column in range(columns):
        net = rows["nmos"].devices[column].gate
        gx1, gx2 = gate_x[column]
        centre = (gx1 + gx2) // 2
        options = []
        lowest = edge + guard + ctx.cont_poly_active
        highest = right_guard - ctx.cont_poly_active - cont
        for shift in sorted(range(-6 * STEP, 6 * STEP + 1, STEP), key=lambda s: (abs(s), s)):
            for contact_y in range(contact_low, contact_high + 1, STEP // 2):
                for upward in (True, False):
                    cx = centre + shift - cont // 2
                    cx -= cx % 5
                    if not lowest <= cx <= highest:
                        continue
                    if upward:
                        m1 = Rect("metal1", cx - ctx.metal_end, contact_y - ctx.metal_end,
                                  cx + cont + ctx.metal_end, contact_y - ctx.metal_end + pad_height, net)
                    else:
                        m1 = Rect("metal1", cx - ctx.metal_end, contact_y + cont + ctx.metal_end - pad_height,
                                  cx + cont + ctx.metal_end, contact_y + cont + ctx.metal_end, net)
                    px1, py1 = cx - ctx.poly_enclosure, contact_y - ctx.poly_enclosure
                    flag = Rect("poly", min(px1, gx1), py1, max(px1 + poly_pad, gx2), py1 + poly_pad, net)
                    contact = (cx, contact_y)
                    options.append((m1, flag, contact))
        pads.append(options)

    # search: trunks first, then pads from left to right
    chosen = search(ctx, fixed + shapes, routes, pads)
    route_pieces, pad_choice = chosen
    for pieces in route_pieces:
        for piece in pieces:
            cell.add("metal1", piece.x1, piece.y1, piece.x2, piece.y2, piece.net)
    for strap in straps.values():
        cell.add("metal1", strap.x1, strap.y1, strap.x2, strap.y2, strap.net)
    for column, (m1, flag, (cx, cy)) in enumerate(pad_choice):
        cell.add("poly", flag.x1, flag.y1, flag.x2, flag.y2, flag.net)
        cell.add("pc", cx, cy, cx + cont, cy + cont, flag.net)
        cell.add("metal1", m1.x1, m1.y1, m1.x2, m1.y2, m1.net)

    # pins
    ports = [port for port in symbolic.ports if port not in ("VDD", "VSS")]
    index = {port: number for number, port in enumerate(symbolic.ports)}
    cell.labels = [label for label in cell.labels if label.text in ("VDD", "VSS")]
    for label in cell.labels:
        label.port = index[label.text]
    for port in ports:
        pieces = [box for box in cell.shapes("metal1") if box.net == port]
        if not pieces:
            raise UbrikError(f"{subckt.name}: port {port} has no Metal1")
        tallest = max(pieces, key=lambda box: (box.y2 - box.y1, -box.x1))
        cell.labels.append(Label(port, "metal1", (tallest.x1, tallest.y1, tallest.x2, tallest.y2), index[port]))
    return cell


def clear(ctx, rect, placed):
    space = ctx.metal_space if rect.layer == "metal1" else ctx.poly_space
    for other in placed:
        if other.layer == rect.layer and other.net != rect.net and rect.distance(other) < space:
            return False
    return True


def search(ctx, fixed, routes, pads):
    """Depth-first choice of one option per trunk and per pad, in order, with no spacing conflict."""
    placed = list(fixed)
    route_choice, pad_choice = [], []
    worst = [0]
    tries = [0]

    def place_routes(index):
        if index == len(routes):
            return place_pads(0)
        for pieces in routes[index]:
            if all(clear(ctx, piece, placed) for piece in pieces):
                placed.extend(pieces)
                route_choice.append(pieces)
                if place_routes(index + 1):
                    return True
                route_choice.pop()
                del placed[-len(pieces):]
        return False

    def place_pads(column):
        if column == len(pads):
            return True
        worst[0] = max(worst[0], column)
        for m1, flag, contact in pads[column]:
            tries[0] += 1
            if tries[0] > SEARCH_LIMIT:
                raise RoutingFailure(worst[0], f"pad search passed {SEARCH_LIMIT} tries")
            if clear(ctx, m1, placed) and clear(ctx, flag, placed):
                placed.extend([m1, flag])
                pad_choice.append((m1, flag, contact))
                if place_pads(column + 1):
                    return True
                pad_choice.pop()
                del placed[-2:]
        return False

    if not place_routes(0):
        raise RoutingFailure(worst[0], f"the pad of gate column {worst[0]} finds no place")
    return route_choice, pad_choice
