"""Mask shapes in Magic types on the row frame: rails, wells, tie strips and guard taps."""

from dataclasses import dataclass, field

from ubrik.errors import UbrikError
from ubrik.rules import Bands, Hardening, Row, RuleTable

# Magic types by tie polarity: diffusion, contact
TIE_TYPES = {"p": ("psd", "psc"), "n": ("nsd", "nsc"), "ptap": ("ptap", "ptapc")}


@dataclass
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str = None

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise UbrikError(f"empty {self.layer} box ({self.x1}, {self.y1}; {self.x2}, {self.y2}) nm")
        for value in (self.x1, self.y1, self.x2, self.y2):
            if value % 5:
                raise UbrikError(f"{self.layer} box edge {value} nm is off the 5 nm grid")


@dataclass
class Label:
    text: str
    layer: str
    box: tuple
    port: int = None          # Magic port index, None for a plain text


@dataclass
class Cell:
    name: str
    width: int
    height: int
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    cell_class: str = "CORE"
    source: str = ""
    note: str = ""
    gds_only: list = field(default_factory=list)   # (GDS layer name, Box) that Magic has no type for

    def add(self, layer, x1, y1, x2, y2, net=None):
        self.boxes.append(Box(layer, x1, y1, x2, y2, net))
        return self.boxes[-1]

    def shapes(self, *layers):
        return [box for box in self.boxes if box.layer in layers]


class Context:
    """Rule table, row template, hardening rules and bands, loaded once per build."""

    def __init__(self, rules=None, row=None, hardening=None, hardened=True):
        self.rules = rules or RuleTable.load()
        self.row = row or Row.load()
        self.hardened = hardened
        self.hardening = (hardening or Hardening.load()) if hardened else None
        self.bands = Bands.derive(self.rules, self.row, self.hardening)
        r = self.rules.nm
        self.cont = r("Cnt.a")
        self.cont_space = r("Cnt.b")
        self.cont_enclosure = r("Cnt.c")
        self.cont_gate = r("Cnt.f")
        self.cont_poly_active = r("Cnt.e")
        self.poly_enclosure = r("Cnt.d")
        self.metal_end = r("M1.c1")
        self.metal_space = r("M1.b")
        self.active_space = r("Act.b")
        self.poly_space = r("Gat.b")
        self.endcap = r("Gat.c")
        self.sd_extension = r("Act.c")
        self.ptap_guard_top = self.bands.ptap_guard_top
        self.ntap_guard_bottom = self.bands.ntap_guard_bottom

        # Hardened cells keep their devices behind the guard taps. Under the kit's rules alone a
        # cell keeps half the Activ and Metal1 spacing to its edge, so that neighbours abut.
        if hardened:
            self.pin_edge = self.row.keep_out + self.hardening.guard_width
            self.device_edge = self.pin_edge + self.active_space
        else:
            self.pin_edge = -(-self.metal_space // 10) * 5
            self.device_edge = -(-self.active_space // 10) * 5

    @property
    def metal_area_nm2(self):
        return int(round(self.rules("M1.d") * 1e6))


def frame(ctx, name, sites, substrate="p"):
    """Boundary, NWell, rails and the two tie strips of a cell `sites` sites wide."""
    row = ctx.row
    width = sites * row.site
    cell = Cell(name, width, row.height)
    half = row.rail // 2
    cell.add("nwell", -row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang,
             row.height + row.tie_half + row.nwell_overhang)
    cell.add("metal1", 0, -half, width, half, "VSS")
    cell.add("metal1", 0, row.height - half, width, row.height + half, "VDD")
    cell.labels.append(Label("VDD", "metal1", (0, row.height - half, width, row.height + half), 0))
    cell.labels.append(Label("VSS", "metal1", (0, -half, width, half), 1))

    # tie strips, contacted once per site
    ptype, pcontact = TIE_TYPES[substrate]
    cell.add(ptype, 0, -row.tie_half, width, row.tie_half, "VSS")
    cell.add("nsd", 0, row.height - row.tie_half, width, row.height + row.tie_half, "VDD")
    for site in range(sites):
        x = site * row.site + row.tie_contact_offset - ctx.cont // 2
        cell.add(pcontact, x, -ctx.cont // 2, x + ctx.cont, ctx.cont // 2, "VSS")
        cell.add("nsc", x, row.height - ctx.cont // 2, x + ctx.cont, row.height + ctx.cont // 2, "VDD")
    return cell


def contact_column(ctx, low, high):
    """Contact bottoms for a column between y = low and y = high, at the least pitch, centred."""
    pitch = ctx.cont + ctx.cont_space
    room = high - low
    if room < ctx.cont:
        raise UbrikError(f"no room for a contact between {low} and {high} nm")
    count = (room - ctx.cont) // pitch + 1
    used = (count - 1) * pitch + ctx.cont
    start = low + (room - used) // 2
    start -= start % 5
    return [start + i * pitch for i in range(count)]


def guard_tap(ctx, cell, x1, x2, polarity, top_or_bottom, substrate="p", columns=1):
    """A guard tap from its rail strip into the row, contacted along its length and strapped in Metal1.

    polarity "p" is a substrate tap reaching up from the VSS strip to `top_or_bottom`,
    "n" a well tap reaching down from the VDD strip to `top_or_bottom`. A wide tap takes
    `columns` contact columns, each centred in an equal share of its width.
    """
    row, hard = ctx.row, ctx.hardening
    if x2 - x1 < hard.guard_width:
        raise UbrikError(f"{cell.name}: guard tap {x2 - x1} nm wide, under the {hard.guard_width} nm guard width")
    strip_contact_top = ctx.cont // 2
    if polarity == "p":
        net, (diff, contact) = "VSS", TIE_TYPES[substrate]
        y1, y2 = row.tie_half, top_or_bottom
        if y2 > ctx.ptap_guard_top:
            raise UbrikError(f"{cell.name}: substrate guard tap top {y2} nm above {ctx.ptap_guard_top} nm")
        low = strip_contact_top + ctx.cont_space
        high = y2 - ctx.cont_enclosure
        reach = y2 - row.tie_half
    else:
        net, (diff, contact) = "VDD", TIE_TYPES["n"]
        y1, y2 = top_or_bottom, row.height - row.tie_half
        if y1 < ctx.ntap_guard_bottom:
            raise UbrikError(f"{cell.name}: well guard tap bottom {y1} nm below {ctx.ntap_guard_bottom} nm")
        low = y1 + ctx.cont_enclosure
        high = row.height - strip_contact_top - ctx.cont_space
        reach = row.height - row.tie_half - y1
    if reach < hard.guard_reach:
        raise UbrikError(f"{cell.name}: guard tap reaches {reach} nm, under the {hard.guard_reach} nm guard reach")
    cell.add(diff, x1, y1, x2, y2, net)

    bottoms = contact_column(ctx, low, high)
    if len(bottoms) > 1 and bottoms[1] - bottoms[0] > hard.guard_contact_pitch:
        raise UbrikError(f"{cell.name}: guard tap contact pitch over {hard.guard_contact_pitch} nm")
    share = (x2 - x1) // columns
    straps = []
    for column in range(columns):
        centre = x1 + share * column + share // 2
        centre -= centre % 5
        cx = centre - ctx.cont // 2
        if straps and cx - straps[-1][1] < ctx.metal_space:
            raise UbrikError(f"{cell.name}: {columns} contact columns leave their straps closer than M1.b")
        if cx - x1 < ctx.cont_enclosure or x2 - (cx + ctx.cont) < ctx.cont_enclosure:
            raise UbrikError(f"{cell.name}: a contact column of the guard tap breaks Cnt.c")
        for bottom in bottoms:
            cell.add(contact, cx, bottom, cx + ctx.cont, bottom + ctx.cont, net)

        # Metal1 strap to the rail; Metal1 needs no side enclosure of a contact, only an endcap, so the strap is one contact wide
        mx1, mx2 = cx, cx + ctx.cont
        if polarity == "p":
            cell.add("metal1", mx1, 0, mx2, bottoms[-1] + ctx.cont + ctx.metal_end, net)
        else:
            cell.add("metal1", mx1, bottoms[0] - ctx.metal_end, mx2, row.height, net)
        straps.append((mx1, mx2))
    return straps[0] if columns == 1 else straps
