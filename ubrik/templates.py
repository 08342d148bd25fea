"""Cells without a transistor chain: taps, filler, decap and antenna diode, drawn from the rule table."""

from ubrik.errors import UbrikError
from ubrik.layout import Box, Label, contact_column, frame, guard_tap


def tap_gr(ctx, name, sites=2):
    """Well and substrate tap whose guard taps span the whole device band of each well.

    Past two sites the guard taps take one contact column for every two sites.
    """
    if sites < 2:
        raise UbrikError(f"{name}: a guard-ring tap needs at least two sites")
    cell = frame(ctx, name, sites, substrate="ptap")
    cell.cell_class = "CORE WELLTAP"
    edge = ctx.row.keep_out
    x1, x2 = edge, cell.width - edge
    columns = sites // 2
    guard_tap(ctx, cell, x1, x2, "p", ctx.ptap_guard_top, substrate="ptap", columns=columns)
    guard_tap(ctx, cell, x1, x2, "n", ctx.ntap_guard_bottom, columns=columns)
    tie_texts(ctx, cell, (ctx.row.tie_half, ctx.ptap_guard_top), (ctx.ntap_guard_bottom, cell.height - ctx.row.tie_half))
    return cell


def fill(ctx, name, sites=1):
    """Filler that ties the wells through its rail strips only and covers the pMOS band with pSD.

    The kit's cells run pSD past their side edges, so a narrow gap between two of them needs pSD
    across it. The band's pSD starts where a pMOS's grown pSD would (pSD.i below the band), ends
    pSD.d1 below the well strip, and runs pSD.c1 past the sides, as the substrate strip's does.
    """
    cell = frame(ctx, name, sites, substrate="ptap")
    cell.cell_class = "CORE SPACER"
    row, rules = ctx.row, ctx.rules
    side = rules.nm("pSD.c1")
    bottom = ctx.bands.pmos_bottom - rules.nm("pSD.i")
    top = row.height - row.tie_half - rules.nm("pSD.d1")
    cell.gds_only.append(("pSD", Box("pSD", -side, bottom, cell.width + side, top)))
    tie_texts(ctx, cell, (-row.tie_half, row.tie_half), (row.height - row.tie_half, row.height + row.tie_half))
    return cell


def tie_texts(ctx, cell, substrate, well):
    """The kit's LVS deck takes a ptap1 only under a sub! text and an ntap1 only in an NWell that
    holds a well text, so each tie carries its text, centred in x and in the given y span."""
    x = cell.width // 2
    for text, (low, high) in (("sub!", substrate), ("well", well)):
        y = (low + high) // 2
        y -= y % 5
        cell.labels.append(Label(text, "text", (x, y, x, y)))


def antenna_diode(subckt):
    """The cell's one dantenna and the signal port it protects, from substrate (VSS) to the pin."""
    signals = [port for port in subckt.ports if port not in ("VDD", "VSS")]
    if len(signals) != 1 or len(subckt.devices) != 1:
        raise UbrikError(f"{subckt.path}: an antenna cell holds one dantenna on its one signal port")
    diode = subckt.devices[0]
    where = f"{subckt.path}:{diode.line}: {diode.name}"
    if diode.model != "dantenna":
        raise UbrikError(f"{where}: model {diode.model}, where an antenna cell takes a dantenna")
    if diode.terminals != ("VSS", signals[0]):
        raise UbrikError(f"{where}: the diode must run from VSS (anode) to {signals[0]} (cathode)")
    if not diode.w or not diode.l:
        raise UbrikError(f"{where}: the diode needs its w and l, which the builder draws")
    return diode, signals[0]


def antenna(ctx, subckt, sites):
    """An N+ diode from the signal pin to the substrate, inside a substrate tap ring.

    The ring is the VSS strip, a guard tap at each edge and a bar across the top of the substrate.
    The bar has no contacts, so the pin's Metal1 can cross it; it is tied through the guard taps.
    The NWell holds no device, but gets guard taps at both edges as well, for the rows around it.
    """
    from ubrik.access import enclosures
    from ubrik.rules import on_grid, to_grid, um

    diode, pin = antenna_diode(subckt)
    where = f"{subckt.path}:{diode.line}: {diode.name}"
    if sites is None:
        raise UbrikError(f"{subckt.path}: an antenna cell needs its sites in the cell list")
    if not ctx.hardened:
        raise UbrikError(f"{subckt.path}: the antenna cell is drawn with its guard ring, under the hardening rules")
    for value, what in ((diode.w, "w"), (diode.l, "l")):
        if not on_grid(value):
            raise UbrikError(f"{where}: {what} gives {value * 1e9:.4g} nm, off the 5 nm layout grid")
    width, length = to_grid(diode.w * 1e6), to_grid(diode.l * 1e6)

    cell = frame(ctx, subckt.name, sites, substrate="ptap")
    row, rules = ctx.row, ctx.rules
    edge, guard = row.keep_out, ctx.hardening.guard_width

    # guard taps, and the ring's top bar up to the substrate guard tap's top
    straps = []
    for x1 in (edge, cell.width - edge - guard):
        straps.append(guard_tap(ctx, cell, x1, x1 + guard, "p", ctx.ptap_guard_top, substrate="ptap"))
        guard_tap(ctx, cell, x1, x1 + guard, "n", ctx.ntap_guard_bottom)
    bar_bottom = ctx.ptap_guard_top - guard
    cell.add("ptap", edge, bar_bottom, cell.width - edge, ctx.ptap_guard_top, "VSS")

    # room for the diode: Act.b to the ring's Activ, and pSD.d to its pSD (grown by pSD.c1)
    gap = max(ctx.active_space, rules.nm("pSD.c1") + rules.nm("pSD.d"))
    room_x = (ctx.device_edge, cell.width - ctx.device_edge)
    room_y = (row.tie_half + gap, bar_bottom - gap)
    least = ctx.cont + 2 * ctx.cont_enclosure
    for size, (low, high), what in ((width, room_x, "w"), (length, room_y, "l")):
        if size < least:
            raise UbrikError(f"{where}: {what}={um(size)} um, under the {um(least)} um that a diffusion "
                             f"contact needs (Cnt.a with Cnt.c on both sides)")
        if size > high - low:
            raise UbrikError(f"{where}: {what}={um(size)} um, over the {um(high - low)} um that {sites} sites "
                             f"leave inside the guard ring (Act.b and pSD.d to the ring)")
    x1 = (room_x[0] + room_x[1] - width) // 2
    x1 -= x1 % 5
    y1 = (room_y[0] + room_y[1] - length) // 2
    y1 -= y1 % 5
    cell.add("ndiode", x1, y1, x1 + width, y1 + length, pin)

    # contacts, with M1.c1 of Metal1 on every side of the contact area
    enclosure = ctx.cont_enclosure
    columns = contact_column(ctx, x1 + enclosure, x1 + width - enclosure)
    rows = contact_column(ctx, y1 + enclosure, y1 + length - enclosure)
    for x in columns:
        for y in rows:
            cell.add("ndiodec", x, y, x + ctx.cont, y + ctx.cont, pin)
    plate = (columns[0] - ctx.metal_end, rows[0] - ctx.metal_end,
             columns[-1] + ctx.cont + ctx.metal_end, rows[-1] + ctx.cont + ctx.metal_end)

    # pin bar on the Metal2 track nearest the contacts, across the lowest two Metal1 tracks clear of VSS
    (long, short), _ = enclosures(rules)
    left, right = straps[0][1] + ctx.metal_space, straps[1][0] - ctx.metal_space
    centre = (plate[0] + plate[2]) // 2
    tracks = [x for x in range(0, cell.width + 1, row.metal2_pitch) if left + short <= x <= right - short]
    if not tracks:
        raise UbrikError(f"{subckt.path}: {sites} sites leave no Metal2 track for pin {pin} between the guard "
                         f"taps' straps (M1.b), from {um(left)} to {um(right)} um")
    track = min(tracks, key=lambda x: (abs(x - centre), x))
    lowest = row.rail // 2 + ctx.metal_space + long
    first = -(-lowest // row.metal1_pitch) * row.metal1_pitch
    second = first + row.metal1_pitch
    if second + long > row.height - row.rail // 2 - ctx.metal_space:
        raise UbrikError(f"{subckt.path}: no two Metal1 tracks between the rails for pin {pin}")
    bar = (track - short, first - long, track + short, second + long)
    metal = (min(plate[0], bar[0]), min(plate[1], bar[1]), max(plate[2], bar[2]), max(plate[3], bar[3]))
    if metal[0] < left or metal[2] > right:
        raise UbrikError(f"{subckt.path}: the Metal1 of pin {pin} comes closer than M1.b to a guard tap's "
                         f"strap; the diode's contacts need to sit nearer the cell's middle")
    cell.add("metal1", *metal, pin)

    ports = {port: number for number, port in enumerate(subckt.ports)}
    for label in cell.labels:
        label.port = ports[label.text] if label.port is not None else None
    cell.labels.append(Label(pin, "metal1", metal, ports[pin]))
    tie_texts(ctx, cell, (-row.tie_half, row.tie_half), (row.height - row.tie_half, row.height + row.tie_half))
    return cell


def mos_caps(subckt):
    caps = {}
    for device in subckt.devices:
        if device.kind != "mos" or device.drain != device.source or device.gate == device.drain:
            raise UbrikError(f"{subckt.path}:{device.line}: {device.name} is not a MOS capacitor")
        if device.polarity in caps:
            raise UbrikError(f"{subckt.path}:{device.line}: a decap takes one nMOS and one pMOS capacitor")
        caps[device.polarity] = device
    if set(caps) != {"nmos", "pmos"}:
        raise UbrikError(f"{subckt.path}: a decap takes one nMOS and one pMOS capacitor")
    if caps["nmos"].drain != "VSS" or caps["pmos"].drain != "VDD":
        raise UbrikError(f"{subckt.path}: the capacitors' diffusions must be on VSS (nMOS) and VDD (pMOS)")
    return caps


def decap_gate(ctx, sites):
    """Gate length of a decap `sites` wide: what is left between the contacted diffusion ends."""
    return sites * ctx.row.site - 2 * (ctx.device_edge + ctx.cont_enclosure + ctx.cont + ctx.cont_gate)


def decap(ctx, subckt, sites):
    """One nMOS and one pMOS capacitor, gates split between the rows and each diffusion contacted at both ends.

    The nMOS gate reaches VDD through the pMOS diffusion strap on the right, and the pMOS gate
    reaches VSS through the nMOS diffusion strap on the left, so the two straps never cross.
    """
    from ubrik.rules import to_grid, um

    caps = mos_caps(subckt)
    nmos, pmos = caps["nmos"], caps["pmos"]
    if nmos.m * nmos.ng != 1 or pmos.m * pmos.ng != 1:
        raise UbrikError(f"{subckt.path}: decap capacitors are drawn as single fingers")
    nwidth, nlength = to_grid(nmos.w * 1e6), to_grid(nmos.l * 1e6)
    pwidth, plength = to_grid(pmos.w * 1e6), to_grid(pmos.l * 1e6)
    if nlength != plength:
        raise UbrikError(f"{subckt.path}: the decap's two gate lengths must be equal")

    cell = frame(ctx, subckt.name, sites)
    edge, guard = ctx.row.keep_out, ctx.hardening.guard_width
    cont, enclosure, space = ctx.cont, ctx.cont_enclosure, ctx.metal_space

    # columns: guard, diffusion end with contacts, gate, diffusion end, guard
    left_diff = ctx.device_edge
    right_diff = cell.width - left_diff
    left_cont = left_diff + enclosure
    right_cont = right_diff - enclosure - cont
    gate = (left_cont + cont + ctx.cont_gate, right_cont - ctx.cont_gate)
    if gate[1] - gate[0] != decap_gate(ctx, sites):
        raise UbrikError(f"{subckt.path}: the decap's gate and decap_gate disagree, a fault of the builder")
    if gate[1] - gate[0] != nlength:
        raise UbrikError(f"{subckt.path}: {sites} sites give {gate[1] - gate[0]} nm gates, the netlist asks {nlength} nm")

    # rows
    nbottom, ptop = ctx.bands.nmos_bottom, ctx.bands.pmos_top
    ntop, pbottom = nbottom + nwidth, ptop - pwidth
    cell.add("ndiff", left_diff, nbottom, right_diff, ntop, "VSS")
    cell.add("nmos", gate[0], nbottom, gate[1], ntop, "VDD")
    cell.add("pdiff", left_diff, pbottom, right_diff, ptop, "VDD")
    cell.add("pmos", gate[0], pbottom, gate[1], ptop, "VSS")
    for x1 in (edge, cell.width - edge - guard):
        guard_tap(ctx, cell, x1, x1 + guard, "p", ctx.ptap_guard_top)
        guard_tap(ctx, cell, x1, x1 + guard, "n", ctx.ntap_guard_bottom)

    # gate contacts in the gap between the rows, under the straps they join
    pad = cont + 2 * ctx.poly_enclosure
    ncont_y = ntop + ctx.cont_poly_active
    pcont_y = pbottom - ctx.cont_poly_active - cont
    if (pcont_y - ctx.poly_enclosure) - (ncont_y + cont + ctx.poly_enclosure) < ctx.poly_space:
        raise UbrikError(f"{subckt.path}: the split poly ends come closer than Gat.b")
    endcap = ctx.endcap
    cell.add("poly", gate[0], nbottom - endcap, gate[1], nbottom)
    cell.add("poly", gate[0], ntop, gate[1], ncont_y - ctx.poly_enclosure)
    cell.add("poly", gate[0], ncont_y - ctx.poly_enclosure, right_cont - ctx.poly_enclosure + pad,
             ncont_y - ctx.poly_enclosure + pad, "VDD")
    cell.add("pc", right_cont, ncont_y, right_cont + cont, ncont_y + cont, "VDD")
    cell.add("poly", gate[0], ptop, gate[1], ptop + endcap)
    cell.add("poly", gate[0], pcont_y + cont + ctx.poly_enclosure, gate[1], pbottom)
    cell.add("poly", left_cont - ctx.poly_enclosure, pcont_y - ctx.poly_enclosure, gate[1],
             pcont_y - ctx.poly_enclosure + pad, "VSS")
    cell.add("pc", left_cont, pcont_y, left_cont + cont, pcont_y + cont, "VSS")

    # diffusion contacts, kept a Metal1 space off the other net's gate contact
    nlow, nhigh = nbottom + enclosure, ntop - enclosure
    plow, phigh = pbottom + enclosure, ptop - enclosure
    vss_top = pcont_y + cont + ctx.metal_end
    vdd_bottom = ncont_y - ctx.metal_end
    columns = [
        (left_cont, "ndc", nlow, nhigh, "VSS"),
        (right_cont, "ndc", nlow, min(nhigh, vdd_bottom - space - ctx.metal_end), "VSS"),
        (left_cont, "pdc", max(plow, vss_top + space + ctx.metal_end), phigh, "VDD"),
        (right_cont, "pdc", plow, phigh, "VDD"),
    ]

    # room for one contact in each column
    for device, width, layer in ((nmos, nwidth, "ndc"), (pmos, pwidth, "pdc")):
        least = max(width + cont - (high - low) for _, kind, low, high, _ in columns if kind == layer)
        if width < least:
            raise UbrikError(f"{subckt.path}:{device.line}: {device.name}: {um(width)} um wide, and the decap "
                             f"needs {um(least)} um for a diffusion contact (Cnt.a, Cnt.c) whose Metal1 keeps "
                             f"M1.b off the other net's gate contact, which sits Cnt.e off the Activ")

    for x, layer, low, high, net in columns:
        bottoms = contact_column(ctx, low, high)
        for bottom in bottoms:
            cell.add(layer, x, bottom, x + cont, bottom + cont, net)
        if net == "VSS":
            top = bottoms[-1] + cont + ctx.metal_end
            cell.add("metal1", x, 0, x + cont, vss_top if x == left_cont else top, net)
        else:
            bottom = bottoms[0] - ctx.metal_end
            cell.add("metal1", x, vdd_bottom if x == right_cont else bottom, x + cont, ctx.row.height, net)
    return cell
