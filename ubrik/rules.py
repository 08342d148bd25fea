"""Kit rule table, row template, hardening rules and the device bands derived from them."""

import json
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
            data = json.loads(path.read_text())
        except OSError as error:
            raise UbrikError(f"{path}: can't read the kit's rule table ({error.strerror})")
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
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise UbrikError(f"{self.path}: rule {name} is {value!r}, not a length")
        return float(value)

    def nm(self, name):
        return to_grid(self(name))


def load_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise UbrikError(f"{path}: can't read the {what} ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise UbrikError(f"{path}: the {what} is not valid TOML ({error})")


def lookup(table, path, keys):
    value = table
    for key in keys.split("."):
        if not isinstance(value, dict) or key not in value:
            raise UbrikError(f"{path}: no key {keys}")
        value = value[key]
    return value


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
        get = lambda keys: lookup(table, path, keys)
        return cls(
            site_name=get("site.name"),
            site=to_grid(get("site.width")),
            height=to_grid(get("site.height")),
            rail=to_grid(get("rails.width")),
            nwell_bottom=to_grid(get("nwell.bottom")),
            nwell_overhang=to_grid(get("nwell.overhang")),
            tie_half=to_grid(get("ties.half_height")),
            tie_contact_offset=to_grid(get("ties.contact_offset")),
            keep_out=to_grid(get("edge.keep_out")),
            metal2_pitch=to_grid(get("pins.metal2_pitch")),
            metal1_pitch=to_grid(get("pins.metal1_pitch")),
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
        get = lambda keys: lookup(table, path, keys)
        return cls(
            np_min=to_grid(get("HR_NP.min")),
            tap_max=to_grid(get("HR_TAP.max")),
            guard_width=to_grid(get("guard_tap.min_width")),
            guard_reach=to_grid(get("guard_tap.min_reach")),
            guard_contact_pitch=to_grid(get("guard_tap.max_contact_pitch")),
            guard_edge=to_grid(get("HR_GR.max_edge_distance")),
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


def check_bands(subckt, bands):
    """Stop before placement on a size off the grid, a device that can't fit its band or a pair that breaks HR_NP."""
    check_grid(subckt)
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
