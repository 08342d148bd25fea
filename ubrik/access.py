"""On-track Via1 access points of the signal pins of LEF macros."""

import math
import os
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from ubrik.errors import UbrikError
from ubrik.rules import RuleTable, Row, pdk_root, um

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TRACK_SCRIPT = "platforms/ihp-sg13g2/make_tracks.tcl"
LOWER, UPPER = "Metal1", "Metal2"
SKIPPED_USES = ("POWER", "GROUND")
ORIENTATIONS = {"N": (False, False), "FN": (True, False), "FS": (False, True), "S": (True, True)}
ROW_ORIENTATIONS = (("N", "FN"), ("FS", "S"))
LIBRARY_PREFIX = "ub_"
MIN_POINTS = 2          # on the technology LEF's tracks, for every signal pin of a ub_ cell

# top-level LEF blocks that end in END NAME, and those that end in END KEYWORD
NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY")
KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE")
TOKEN = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"#]+')


# LEF text

class _Lef:
    """Tokens of one LEF file, each with its line, and the errors that name the place."""

    def __init__(self, path, what="LEF"):
        self.path = Path(path)
        try:
            data = self.path.read_bytes()
        except FileNotFoundError:
            raise UbrikError(f"{path}: no such {what} file") from None
        except OSError as error:
            raise UbrikError(f"{path}: can't read the {what} file ({error.strerror})") from None

        # binary input
        if b"\0" in data:
            line = data.count(b"\n", 0, data.index(b"\0")) + 1
            raise UbrikError(f"{path}:{line}: holds a NUL byte, which no {what} text has")
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError as error:
            line = data.count(b"\n", 0, error.start) + 1
            raise UbrikError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None
        self.tokens = list(_tokens(text))
        self.lines = len(text.splitlines())
        self.index = 0

    def fail(self, line, cause):
        raise UbrikError(f"{self.path}:{line}: {cause}")

    def more(self):
        return self.index < len(self.tokens)

    def peek(self):
        return self.tokens[self.index][0] if self.more() else None

    def next(self, inside, line):
        if not self.more():
            self.fail(line, f"{inside} is cut off, the file ends at line {self.lines}")
        token = self.tokens[self.index]
        self.index += 1
        return token

    def statement(self, inside, line):
        """The words up to the next semicolon."""
        words = []
        while True:
            word, at = self.next(inside, line)
            if word == ";":
                return words
            words.append((word, at))

    def skip_block(self, keyword, name, line):
        inside = f"{keyword} {name}"
        while True:
            word, _ = self.next(inside, line)
            if word.upper() == "END" and self.peek() == name:
                self.index += 1
                return

    def skip_extension(self, line):
        while True:
            word, _ = self.next("BEGINEXT", line)
            if word.upper() == "ENDEXT":
                return

    def nm(self, word, line):
        try:
            value = Decimal(word) * 1000
        except InvalidOperation:
            self.fail(line, f"{word!r} is not a number")
        if not value.is_finite():
            self.fail(line, f"{word!r} is not a number")
        if value != value.to_integral_value():
            self.fail(line, f"{word} um is off the 1 nm grid")
        return int(value)

    def blocks(self, wanted):
        """Walk the top level, handing each block named in wanted to its reader and skipping the rest."""
        while self.more():
            word, line = self.next("the library", 1)
            key = word.upper()
            if key == "END":
                what, _ = self.next("END", line)
                if what.upper() == "LIBRARY":
                    return
                self.fail(line, f"END {what} closes no open block")
            elif key in NAMED_BLOCKS:
                name, _ = self.next(key, line)
                if key in wanted:
                    wanted[key](name, line)
                else:
                    self.skip_block(key, name, line)
            elif key in KEYWORD_BLOCKS:
                self.skip_block(key, key, line)
            elif key == "BEGINEXT":
                self.skip_extension(line)
            else:
                self.statement(key, line)


def _tokens(text):
    # Quoted strings stay whole, since LEF58 properties hold semicolons and run over lines.
    line, last = 1, 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        token = match.group(0)
        if not token.startswith("#"):
            yield token, line


# macros

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    region: db.Region = field(default_factory=db.Region)
    _fits: dict = field(default_factory=dict, repr=False)

    def fits(self, x, y, enclosures):
        """Whether a via centred on (x, y) in cell coordinates has its Metal1 enclosure inside the pin."""
        key = (x, y, enclosures)
        if key not in self._fits:
            self._fits[key] = any(
                (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - self.region).is_empty()
                for half_x, half_y in enclosures)
        return self._fits[key]


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    width: int = None
    height: int = None
    pins: list = field(default_factory=list)

    def signal_pins(self):
        return [pin for pin in self.pins if pin.use not in SKIPPED_USES]


def read_macros(path):
    """Every MACRO of a LEF file, with the Metal1 of each pin in nm."""
    lef = _Lef(path)
    macros = []
    lef.blocks({"MACRO": lambda name, line: macros.append(_read_macro(lef, name, line))})
    if not macros:
        raise UbrikError(f"{path}: no MACRO in this LEF")
    return macros


def _read_macro(lef, name, line):
    macro = Macro(name, lef.path, line)
    origin = (0, 0)
    inside = f"MACRO {name}"
    while True:
        word, at = lef.next(inside, line)
        key = word.upper()
        if key == ";":
            continue
        if key == "END":
            end, _ = lef.next(inside, line)
            if end != name:
                lef.fail(at, f"END {end} inside {inside}")
            break
        if key == "PIN":
            pin_name, _ = lef.next(inside, at)
            macro.pins.append(_read_pin(lef, macro, pin_name, at))
        elif key in ("OBS", "DENSITY"):
            _skip_group(lef, f"{key} of {inside}", at)
        elif key == "SIZE":
            words = lef.statement(inside, at)
            if len(words) != 3 or words[1][0].upper() != "BY":
                lef.fail(at, f"SIZE of {inside} is not 'SIZE width BY height'")
            macro.width, macro.height = lef.nm(words[0][0], at), lef.nm(words[2][0], at)
        elif key == "ORIGIN":
            words = lef.statement(inside, at)
            if len(words) != 2:
                lef.fail(at, f"ORIGIN of {inside} has {len(words)} numbers, not 2")
            origin = (lef.nm(words[0][0], at), lef.nm(words[1][0], at))
        else:
            lef.statement(inside, at)

    if macro.width is None:
        lef.fail(line, f"{inside} has no SIZE")

    # ORIGIN moves the shapes onto the placement point
    if origin != (0, 0):
        for pin in macro.pins:
            pin.region.move(*origin)
    return macro


def _skip_group(lef, inside, line):
    while True:
        word, at = lef.next(inside, line)
        if word.upper() == "END":
            return
        if word != ";":
            lef.statement(inside, at)


def _read_pin(lef, macro, name, line):
    pin = Pin(name)
    inside = f"PIN {name} of MACRO {macro.name}"
    while True:
        word, at = lef.next(inside, line)
        key = word.upper()
        if key == ";":
            continue
        if key == "END":
            end, _ = lef.next(inside, line)
            if end != name:
                lef.fail(at, f"END {end} inside {inside}")
            break
        if key == "PORT":
            _read_port(lef, pin, inside, at)
        elif key == "USE":
            words = lef.statement(inside, at)
            if not words:
                lef.fail(at, f"USE of {inside} names no use")
            pin.use = words[0][0].upper()
        else:
            lef.statement(inside, at)
    pin.region.merge()
    return pin


def _read_port(lef, pin, inside, line):
    layer = None
    while True:
        word, at = lef.next(f"PORT of {inside}", line)
        key = word.upper()
        if key == ";":
            continue
        if key == "END":
            return
        words = [value for value, _ in lef.statement(f"PORT of {inside}", at)]
        if key == "LAYER":
            if not words:
                lef.fail(at, f"LAYER in {inside} names no layer")
            layer = words[0]
            continue
        if key not in ("RECT", "POLYGON", "PATH", "VIA"):
            continue
        if layer is None and key != "VIA":
            lef.fail(at, f"{key} in {inside} comes before any LAYER")
        if words[:1] and words[0].upper() == "MASK":
            words = words[2:]
        if words[:1] and words[0].upper() == "ITERATE":
            lef.fail(at, f"{key} ITERATE in {inside} is not read")
        if key == "VIA" or (key == "PATH" and layer == LOWER):
            # Neither occurs in the kit's cells or ours. Stop rather than drop Metal1 unseen.
            lef.fail(at, f"{key} shapes in {inside} are not read, give the pin as RECT or POLYGON")
        if layer != LOWER or key == "PATH":
            continue
        if key == "RECT":
            if len(words) != 4:
                lef.fail(at, f"RECT in {inside} has {len(words)} numbers, not 4")
            left, bottom, right, top = (lef.nm(value, at) for value in words)
            pin.region.insert(db.Box(left, bottom, right, top))
        else:
            if len(words) < 6 or len(words) % 2:
                lef.fail(at, f"POLYGON in {inside} has {len(words)} numbers, not 3 or more points")
            values = [lef.nm(value, at) for value in words]
            pin.region.insert(db.Polygon([db.Point(x, y) for x, y in zip(values[0::2], values[1::2])]))


# tracks

@dataclass(frozen=True)
class Grid:
    layer: str
    offset: int
    pitch: int

    def between(self, low, high):
        first = -((self.offset - low) // self.pitch)
        last = (high - self.offset) // self.pitch
        return [self.offset + index * self.pitch for index in range(first, last + 1)]


@dataclass(frozen=True)
class Tracks:
    """The vertical grid gives x, the horizontal grid gives y."""
    name: str
    source: Path
    x: Grid
    y: Grid

    def describe(self):
        return (f"{self.x.layer} at x = {um(self.x.offset)} + k * {um(self.x.pitch)} um, "
                f"{self.y.layer} at y = {um(self.y.offset)} + k * {um(self.y.pitch)} um")


@dataclass(frozen=True)
class Layer:
    name: str
    line: int
    direction: str
    pitch: tuple
    offset: tuple

    def track(self, values):
        return values[1] if self.direction == "HORIZONTAL" else values[0]


def default_tech_lef():
    return pdk_root() / TECH_LEF


def default_track_script():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise UbrikError("FLOW_HOME is not set, so the platform's make_tracks.tcl can't be found")
    return Path(home) / TRACK_SCRIPT


def routing_layers(tech_lef=None):
    """DIRECTION, PITCH and OFFSET of every ROUTING layer of a technology LEF, in LEF order."""
    lef = _Lef(tech_lef or default_tech_lef(), "technology LEF")
    layers = {}

    def read_layer(name, line):
        values = {}
        inside = f"LAYER {name}"
        while True:
            word, at = lef.next(inside, line)
            if word.upper() == "END" and lef.peek() == name:
                lef.index += 1
                break
            if word == ";":
                continue
            words = [value for value, _ in lef.statement(inside, at)]
            values.setdefault(word.upper(), (words, at))
        kind = values.get("TYPE", ([], line))[0]
        if [word.upper() for word in kind[:1]] != ["ROUTING"]:
            return
        layers[name] = _routing_layer(lef, name, line, values)

    lef.blocks({"LAYER": read_layer})
    return layers


def _routing_layer(lef, name, line, values):
    def pair(keyword):
        if keyword not in values:
            lef.fail(line, f"routing layer {name} has no {keyword}")
        words, at = values[keyword]
        if len(words) not in (1, 2):
            lef.fail(at, f"{keyword} of layer {name} has {len(words)} values, not 1 or 2")
        numbers = [lef.nm(word, at) for word in words]
        return (numbers[0], numbers[-1])

    if "DIRECTION" not in values:
        lef.fail(line, f"routing layer {name} has no DIRECTION")
    words, at = values["DIRECTION"]
    direction = words[0].upper() if words else ""
    if direction not in ("HORIZONTAL", "VERTICAL"):
        lef.fail(at, f"layer {name} runs {direction or 'nowhere'}, not HORIZONTAL or VERTICAL")
    pitch, offset = pair("PITCH"), pair("OFFSET")
    if min(pitch) <= 0:
        lef.fail(values["PITCH"][1], f"PITCH of layer {name} is not positive")
    return Layer(name, line, direction, pitch, offset)


def _crossing_layers(layers, source):
    found = []
    for name in (LOWER, UPPER):
        if name not in layers:
            raise UbrikError(f"{source}: no routing layer {name}")
        found.append(layers[name])
    lower, upper = found
    if lower.direction == upper.direction:
        raise UbrikError(f"{source}: {LOWER} and {UPPER} both run {lower.direction}, so their tracks never cross")
    return (upper, lower) if upper.direction == "VERTICAL" else (lower, upper)


def kit_tracks(tech_lef=None):
    """Tracks of Metal1 and Metal2 as the technology LEF gives them."""
    path = Path(tech_lef or default_tech_lef())
    vertical, horizontal = _crossing_layers(routing_layers(path), path)
    grids = [Grid(layer.name, layer.track(layer.offset), layer.track(layer.pitch)) for layer in (vertical, horizontal)]
    return Tracks("kit", path, *grids)


def read_make_tracks(path):
    """The options of every make_tracks line of a Tcl script, by layer, in nm."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise UbrikError(f"{path}: no such track script") from None
    except OSError as error:
        raise UbrikError(f"{path}: can't read the track script ({error.strerror})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "make_tracks":
            continue
        where = f"{path}:{number}"
        if len(words) < 2 or words[1].startswith("-"):
            raise UbrikError(f"{where}: make_tracks names no layer")
        if any(char in word for word in words for char in "[$"):
            raise UbrikError(f"{where}: make_tracks with a Tcl substitution is not read, give plain numbers")
        layer, options = words[1], words[2:]
        if layer in found:
            raise UbrikError(f"{where}: a second make_tracks line for {layer} (the first is on line "
                             f"{found[layer][1]}), and only one grid per layer is read")
        if len(options) % 2:
            raise UbrikError(f"{where}: make_tracks {layer} has an option without a value")
        values = {}
        for option, value in zip(options[0::2], options[1::2]):
            if not option.startswith("-"):
                raise UbrikError(f"{where}: {option!r} is not a make_tracks option")
            try:
                exact = Decimal(value) * 1000
            except InvalidOperation:
                raise UbrikError(f"{where}: {option} {value} is not a number") from None
            if not exact.is_finite() or exact != exact.to_integral_value():
                raise UbrikError(f"{where}: {option} {value} um is off the 1 nm grid")
            values[option[1:]] = int(exact)
        found[layer] = (values, number)
    return found


def platform_tracks(track_script=None, tech_lef=None):
    """Tracks of Metal1 and Metal2 as the flow platform's make_tracks.tcl lays them.
    The technology LEF says which way each layer runs."""
    tech_path = Path(tech_lef or default_tech_lef())
    script = Path(track_script or default_track_script())
    vertical, horizontal = _crossing_layers(routing_layers(tech_path), tech_path)
    lines = read_make_tracks(script)

    grids = []
    for layer, axis in ((vertical, "x"), (horizontal, "y")):
        if layer.name not in lines:
            raise UbrikError(f"{script}: no make_tracks line for {layer.name}")
        values, number = lines[layer.name]
        for option in (f"{axis}_offset", f"{axis}_pitch"):
            if option not in values:
                raise UbrikError(f"{script}:{number}: make_tracks {layer.name} has no -{option}, "
                                 f"which a {layer.direction.lower()} layer needs")
        if values[f"{axis}_pitch"] <= 0:
            raise UbrikError(f"{script}:{number}: -{axis}_pitch of {layer.name} is not positive")
        grids.append(Grid(layer.name, values[f"{axis}_offset"], values[f"{axis}_pitch"]))
    return Tracks("platform", script, *grids)


# via and placements

def enclosures(rules=None):
    """Half sizes of the Metal1 around a Via1, with the V1.c1 endcap along x and along y."""
    rules = rules or RuleTable.load()
    cut, side, end = rules.nm("V1.a"), rules.nm("V1.c"), rules.nm("V1.c1")
    if cut % 2:
        # A centred cut of odd width has its edges on half nanometres.
        raise UbrikError(f"{rules.path}: V1.a of {cut} nm can't be centred on a track in whole nanometres")
    long, short = cut // 2 + end, cut // 2 + side
    return ((long, short), (short, long))


@dataclass(frozen=True)
class Placement:
    x: int
    y: int
    orientation: str = "N"
    site: int = None
    row: int = None

    def label(self):
        return (self.site, self.row, self.orientation)


def period(tracks, row=None):
    """Site offsets and rows after which the tracks repeat over the cells, with the row count even
    so that N and FS rows both come round."""
    row = row or Row.load()
    sites = math.lcm(row.site, tracks.x.pitch) // row.site
    rows = math.lcm(row.height, tracks.y.pitch) // row.height
    return sites, rows if rows % 2 == 0 else 2 * rows


def platform_placements(tracks, row=None):
    row = row or Row.load()
    sites, rows = period(tracks, row)
    return [Placement(site * row.site, index * row.height, orientation, site, index)
            for index in range(rows)
            for site in range(sites)
            for orientation in ROW_ORIENTATIONS[index % 2]]


# counting

def count(macro, pin, tracks, shapes, placement=Placement(0, 0)):
    """Track crossings where a via fits the pin, with the macro at the placement."""
    if pin.region.is_empty():
        return 0
    flip_x, flip_y = ORIENTATIONS[placement.orientation]
    box = pin.region.bbox()
    smallest = min(min(shape) for shape in shapes)

    def axis(grid, start, low, high, size, flip):
        low, high = low + smallest, high - smallest
        if flip:
            world = grid.between(start + size - high, start + size - low)
            return [start + size - value for value in world]
        return [value - start for value in grid.between(start + low, start + high)]

    xs = axis(tracks.x, placement.x, box.left, box.right, macro.width, flip_x)
    ys = axis(tracks.y, placement.y, box.bottom, box.top, macro.height, flip_y)
    return sum(pin.fits(x, y, shapes) for x in xs for y in ys)


def survey(macro, pin, tracks, shapes, placements):
    """Least and most over the placements, with the first placement of the least."""
    least = most = where = None
    for placement in placements:
        value = count(macro, pin, tracks, shapes, placement)
        if least is None or value < least:
            least, where = value, placement
        if most is None or value > most:
            most = value
    return least, most, where


# command

def _table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = []
    for row in [header] + rows:
        cells = [str(value).rjust(width) if isinstance(value, int) else str(value).ljust(width)
                 for value, width in zip(row, widths)]
        lines.append("  ".join(cells).rstrip())
    return lines


def _macros(paths, cell):
    macros, seen = [], {}
    for path in paths:
        for macro in read_macros(path):
            if cell is not None and macro.name != cell:
                continue
            if macro.name in seen:
                first = seen[macro.name]
                raise UbrikError(f"{macro.path}:{macro.line}: MACRO {macro.name} is also in "
                                 f"{first.path}:{first.line}")
            seen[macro.name] = macro
            macros.append(macro)
    if cell is not None and not macros:
        raise UbrikError(f"no MACRO {cell} in {', '.join(str(path) for path in paths)}")
    return macros


def judged(macro, mode):
    """Whether the macro's pins must reach the bar, which holds for our cells on the kit's tracks."""
    return mode == "kit" and macro.name.startswith(LIBRARY_PREFIX)


def report(macros, tracks, shapes, mode, row=None):
    """The table and the miss list as lines, and the misses as (cell, pin, count, judged)."""
    rows, misses, bare = [], [], []
    placements = platform_placements(tracks, row) if mode == "platform" else None
    for macro in macros:
        pins = macro.signal_pins()
        if not pins:
            bare.append(macro.name)
        for pin in pins:
            if mode == "platform":
                least, most, where = survey(macro, pin, tracks, shapes, placements)
                rows.append([macro.name, pin.name, least, most, *where.label()])
            else:
                least = count(macro, pin, tracks, shapes)
                rows.append([macro.name, pin.name, least])
            if least < MIN_POINTS:
                misses.append((macro.name, pin.name, least, judged(macro, mode)))

    long, short = shapes[0]
    lines = [f"Via1 access on {tracks.name} tracks ({tracks.source})",
             tracks.describe(),
             f"Via1 with its Metal1 at {um(2 * long)} by {um(2 * short)} um, either way round"]
    if mode == "platform":
        header = ["cell", "pin", "least", "most", "site", "row", "orient"]
        sites, row_count = period(tracks, row)
        lines += [f"Least and most over {sites} site offsets and {row_count} rows. Site, row and orient "
                  f"give the first placement of the least."]
    else:
        header = ["cell", "pin", "count"]
        lines.append("Cells at the origin.")
    lines.append("")
    lines += _table(header, rows) if rows else ["(no signal pins)"]
    if bare:
        lines += ["", f"No signal pins: {' '.join(bare)}"]
    lines += ["", f"Pins with fewer than {MIN_POINTS} access points:"]
    if misses:
        table = [[cell, pin, points, "fail" if fails else "reported"] for cell, pin, points, fails in misses]
        lines += ["  " + line for line in _table(["cell", "pin", "points", "verdict"], table)]
    else:
        lines.append("  none")
    return lines, misses


def verdict(macros, misses, mode):
    """The closing line and the exit code."""
    if mode != "kit":
        return f"access: report only, the bar of {MIN_POINTS} applies on the kit's tracks", 0
    failed = [f"{cell} {pin} {points}" for cell, pin, points, fails in misses if fails]
    if failed:
        return (f"access: FAIL, {len(failed)} signal pins of {LIBRARY_PREFIX} cells have fewer than "
                f"{MIN_POINTS} access points ({', '.join(failed)})"), 1
    pins = sum(len(macro.signal_pins()) for macro in macros if judged(macro, mode))
    if not pins:
        return f"access: pass, no signal pin of a {LIBRARY_PREFIX} cell to judge", 0
    return f"access: pass, all {pins} signal pins of {LIBRARY_PREFIX} cells have {MIN_POINTS} or more", 0


def access_command(args):
    tech_lef = getattr(args, "tech_lef", None)
    if args.tracks == "platform":
        tracks = platform_tracks(getattr(args, "track_script", None), tech_lef)
    else:
        tracks = kit_tracks(tech_lef)
    shapes = enclosures()
    macros = _macros(args.lefs, args.cell)
    lines, misses = report(macros, tracks, shapes, args.tracks)
    line, code = verdict(macros, misses, args.tracks)
    print("\n".join(lines + ["", line]))
    return code
