"""Kit rule table, row template, hardening rules and the device bands derived from them."""

import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ubrik.errors import UbrikError

ROOT = Path(__file__).resolve().parent.parent
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GRID = 0.005


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UbrikError("PDK_ROOT is not set, so the kit's rule table can't be read")
    return Path(root)


def to_grid(value):
    """Round a length in um to the 5 nm grid, as integer nanometres."""
    return int(round(value / GRID)) * 5


class RuleTable:
    """The kit's DRC values, by the rule names of the layout rules (Cnt.b, pSD.j, ...)."""

    def __init__(self, values, path):
        self.values = values
        self.path = path

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path else pdk_root() / RULE_TABLE
        try:
            data = json.loads(path.read_text(encoding="utf-8"))
        except OSError as error:
            raise UbrikError(f"{path}: can't read the kit's rule table ({error.strerror})")
        except UnicodeDecodeError as error:
            raise UbrikError(f"{path}: {not_utf8(error)} in the kit's rule table")
        except json.JSONDecodeError as error:
            raise UbrikError(f"{path}:{error.lineno}: the kit's rule table is not JSON")
        if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
            raise UbrikError(f"{path}: no drc_rules object in the kit's rule table")
        return cls(data["drc_rules"], path)

    def __call__(self, name):
        key = name.replace(".", "_")
        value = self.values.get(key)
        if value is None:
            raise UbrikError(f"{self.path}: the kit's rule table has no key {key} (rule {name})")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise UbrikError(f"{self.path}: rule {name} is {value!r}, not a length")
        return float(value)

    def nm(self, name):
        return to_grid(self(name))


def not_utf8(error):
    line = error.object[:error.start].count(b"\n") + 1
    return f"byte 0x{error.object[error.start]:02x} on line {line} is not UTF-8"


def load_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise UbrikError(f"{path}: can't read the {what} ({error.strerror})")
    except UnicodeDecodeError as error:
        raise UbrikError(f"{path}: {not_utf8(error)}, so the {what} can't be read")
    except tomllib.TOMLDecodeError as error:
        raise UbrikError(f"{path}: the {what} file is not valid TOML ({error})")


def lookup(table, path, keys):
    value = table
    parts = keys.split(".")
    for depth, key in enumerate(parts):
        if not isinstance(value, dict):
            raise UbrikError(f"{path}: {'.'.join(parts[:depth])} is {value!r}, not a table, so there is no key {keys}")
        if key not in value:
            raise UbrikError(f"{path}: no key {keys}")
        value = value[key]
    return value


def length(table, path, keys):
    """A positive length in um from a TOML table, as integer nanometres on the layout grid."""
    value = lookup(table, path, keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise UbrikError(f"{path}: {keys} is {value!r}, not a positive length in um")
    if to_grid(value) == 0:
        raise UbrikError(f"{path}: {keys} is {value!r} um, which rounds to 0 on the 5 nm grid")
    return to_grid(value)


@dataclass(frozen=True)
class Row:
    """The row template in integer nanometres."""
    site_name: str
    site: int
    height: int
    rail: int
    nwell_bottom: int
    nwell_overhang: int
    tie_half: int
    tie_contact_offset: int
    keep_out: int
    metal2_pitch: int
    metal1_pitch: int

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path else ROOT / "rules" / "row.toml"
        table = load_toml(path, "row template")
        site_name = lookup(table, path, "site.name")
        if not isinstance(site_name, str) or not site_name.strip():
            raise UbrikError(f"{path}: site.name is {site_name!r}, not a site name")
        get = lambda keys: length(table, path, keys)
        return cls(
            site_name=site_name,
            site=get("site.width"),
            height=get("site.height"),
            rail=get("rails.width"),
            nwell_bottom=get("nwell.bottom"),
            nwell_overhang=get("nwell.overhang"),
            tie_half=get("ties.half_height"),
            tie_contact_offset=get("ties.contact_offset"),
            keep_out=get("edge.keep_out"),
            metal2_pitch=get("pins.metal2_pitch"),
            metal1_pitch=get("pins.metal1_pitch"),
        )


@dataclass(frozen=True)
class Hardening:
    np_min: int
    tap_max: int
    guard_width: int
    guard_reach: int
    guard_contact_pitch: int
    guard_edge: int

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path else ROOT / "rules" / "hardening.toml"
        table = load_toml(path, "hardening rules")
        get = lambda keys: length(table, path, keys)
        return cls(
            np_min=get("HR_NP.min"),
            tap_max=get("HR_TAP.max"),
            guard_width=get("guard_tap.min_width"),
            guard_reach=get("guard_tap.min_reach"),
            guard_contact_pitch=get("guard_tap.max_contact_pitch"),
            guard_edge=get("HR_GR.max_edge_distance"),
        )


@dataclass(frozen=True)
class Bands:
    """Where device Activ may lie in y, how wide an nMOS and the pMOS above it may be together,
    and the guard tap ends that bound the bands."""
    nmos_bottom: int
    nmos_top: int
    pmos_bottom: int
    pmos_top: int
    pair_budget: int
    ptap_guard_top: int
    ntap_guard_bottom: int
    nmos_top_rule: str

    @classmethod
    def derive(cls, rules, row, hardening):
        # The substrate tie's pSD grows by pSD.c1 past its Activ, and no NFET gate may come within pSD.j of it.
        nmos_bottom = row.tie_half + rules.nm("pSD.c1") + rules.nm("pSD.j")
        pmos_bottom = row.nwell_bottom + rules.nm("NW.c")
        # Magic grows pSD by pSD.i around a PFET gate, and that pSD must stay pSD.d1 off the well tie.
        pmos_top = row.height - row.tie_half - rules.nm("pSD.d1") - rules.nm("pSD.i")
        pair_budget = pmos_top - nmos_bottom - hardening.np_min if hardening else None

        # A substrate guard tap keeps pSD.b to the pSD around the pMOS band, which starts pSD.i
        # below the lowest pMOS Activ in our cells and in the kit's. HR_GR has each guard tap
        # span every device of its well, so that top also bounds the nMOS.
        ptap_guard_top = pmos_bottom - rules.nm("pSD.i") - rules.nm("pSD.b") - rules.nm("pSD.c1")
        ntap_guard_bottom = row.nwell_bottom + rules.nm("NW.e")
        well_edge = row.nwell_bottom - rules.nm("NW.d")
        if hardening and ptap_guard_top <= well_edge:
            nmos_top, rule = ptap_guard_top, "the substrate guard tap's top (HR_GR, pSD.b to the pMOS pSD)"
        else:
            nmos_top, rule = well_edge, "NW.d below the NWell"
        return cls(nmos_bottom, nmos_top, pmos_bottom, pmos_top, pair_budget,
                   ptap_guard_top, ntap_guard_bottom, rule)

    @property
    def nmos_height(self):
        return self.nmos_top - self.nmos_bottom

    @property
    def pmos_height(self):
        return self.pmos_top - self.pmos_bottom

    def limit(self, polarity):
        if polarity == "nmos":
            return (f"nmos device band of {um(self.nmos_height)} um, from {um(self.nmos_bottom)} um "
                    f"(pSD.c1 and pSD.j above the substrate tie) to {um(self.nmos_top)} um ({self.nmos_top_rule})")
        return (f"pmos device band of {um(self.pmos_height)} um, from {um(self.pmos_bottom)} um "
                f"(NW.c inside the NWell) to {um(self.pmos_top)} um (pSD.i and pSD.d1 below the well tie)")


def um(nanometres):
    sign = "-" if nanometres < 0 else ""
    whole, fraction = divmod(abs(nanometres), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}." + f"{fraction:03d}".rstrip("0")


def finger_width(device):
    return to_grid(device.w * 1e6 / device.ng)


def on_grid(metres):
    nanometres = metres * 1e9
    return abs(nanometres - round(nanometres)) < 1e-6 and round(nanometres) % 5 == 0


def check_grid(subckt):
    """Stop on a W, L or finger width that the 5 nm layout grid can't draw exactly."""
    for device in subckt.devices:
        if device.kind != "mos":
            continue
        sizes = [(device.l, "l"), (device.w, "w")]
        if device.ng > 1:
            sizes.append((device.w / device.ng, f"w/ng={device.ng}"))
        for value, what in sizes:
            if not on_grid(value):
                raise UbrikError(f"{subckt.path}:{device.line}: {device.name}: {what} gives "
                                 f"{value * 1e9:.4g} nm, off the 5 nm layout grid")


# The builder draws thin-oxide MOS, each model's minimum gate length a rule of the table, and
# the antenna template draws its one N+ diode.
GATE_LENGTH_RULES = {"sg13_lv_nmos": "Gat.a1", "sg13_lv_pmos": "Gat.a2"}
DIODES_DRAWN = {"antenna": ("dantenna",)}


def least_contacted_width(rules):
    """Narrowest Activ that holds a diffusion contact: Cnt.a with Cnt.c of Activ on both sides."""
    return rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")


def check_devices(subckt, rules, drawing=None):
    """Stop on a device the builder can't draw: a model other than the thin-oxide MOS (or the
    drawing's own diode), a gate under the model's minimum length, or a finger too narrow for a
    diffusion contact."""
    diodes = DIODES_DRAWN.get(drawing, ())
    drawn = " and ".join(GATE_LENGTH_RULES)
    contacted = least_contacted_width(rules)
    for device in subckt.devices:
        where = f"{subckt.path}:{device.line}: {device.name}"
        if device.kind == "diode" and device.model in diodes:
            continue
        rule = GATE_LENGTH_RULES.get(device.model)
        if rule is None:
            raise UbrikError(f"{where}: model {device.model} is not drawn by the builder, "
                             f"which draws only {drawn}")

        gate, least = to_grid(device.l * 1e6), rules.nm(rule)
        if gate < least:
            raise UbrikError(f"{where}: l={um(gate)} um is under the {um(least)} um minimum gate length "
                             f"of {device.model} ({rule})")

        # Act.a is narrower than a contacted finger, so the contact rules set the least width.
        width = finger_width(device)
        if width < contacted:
            fingers = f" (w/ng={device.ng})" if device.ng > 1 else ""
            raise UbrikError(f"{where}: {um(width)} um wide per finger{fingers}, under the {um(contacted)} um "
                             f"that a diffusion contact needs (Cnt.a {um(rules.nm('Cnt.a'))} um with "
                             f"Cnt.c {um(rules.nm('Cnt.c'))} um of Activ on both sides)")


def check_bands(subckt, bands, rules=None, drawing=None):
    """Stop before placement on a size off the grid, a device the builder can't draw, a device
    that can't fit its band or a pair that breaks HR_NP."""
    check_grid(subckt)
    check_devices(subckt, rules or RuleTable.load(), drawing)
    widest = {"nmos": None, "pmos": None}
    for device in subckt.devices:
        if device.kind != "mos":
            continue
        width = finger_width(device)
        polarity = device.polarity
        limit = bands.nmos_height if polarity == "nmos" else bands.pmos_height
        if width > limit:
            raise UbrikError(
                f"{subckt.path}:{device.line}: {device.name} is {um(width)} um wide per finger, "
                f"over the {bands.limit(polarity)}")
        if widest[polarity] is None or width > widest[polarity][0]:
            widest[polarity] = (width, device)
    if widest["nmos"] and widest["pmos"] and bands.pair_budget is not None:
        (nwidth, ndevice), (pwidth, pdevice) = widest["nmos"], widest["pmos"]
        if nwidth + pwidth > bands.pair_budget:
            raise UbrikError(
                f"{subckt.path}:{ndevice.line}: HR_NP: {ndevice.name} ({um(nwidth)} um) and "
                f"{pdevice.name} ({um(pwidth)} um) add up to {um(nwidth + pwidth)} um, over the "
                f"{um(bands.pair_budget)} um that HR_NP leaves between the device bands")
    return widest
