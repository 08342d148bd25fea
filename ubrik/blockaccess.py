"""On-track Via1 access points of every placed signal pin of a routed block, read from its DEF."""

from dataclasses import dataclass
from pathlib import Path

from ubrik.access import (LIBRARY_PREFIX, MIN_POINTS, ORIENTATIONS, Grid, Placement, Tracks, _crossing_layers,
                          _Lef, _table, count, default_tech_lef, enclosures, kit_tracks, read_macros,
                          routing_layers)
from ubrik.errors import UbrikError
from ubrik.rules import ROOT, pdk_root, um

KIT_CELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LEF_DIR = ROOT / "lef"
PLACED = ("PLACED", "FIXED", "COVER")
NAMED = 10             # failed pins named on the closing line, the rest are in the tables

# DEF sections that end in END NAME and hold nothing we count
SKIPPED_SECTIONS = ("PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS",
                    "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS")


# DEF text

@dataclass(frozen=True)
class Span(Grid):
    """A DEF track pattern, which has a first and a last track."""
    tracks: int = 1

    @property
    def last(self):
        return self.offset + (self.tracks - 1) * self.pitch

    def between(self, low, high):
        return super().between(max(low, self.offset), min(high, self.last))

    def describe(self, axis):
        return (f"{self.layer} at {axis} = {um(self.offset)} + k * {um(self.pitch)} um "
                f"for k = 0 to {self.tracks - 1}")


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    line: int
    placement: Placement


@dataclass
class Design:
    path: Path
    name: str = None
    units: int = None
    tracks: dict = None
    components: list = None


def read_def(path):
    """Units, track patterns and placed components of a DEF, in nm."""
    # LEF and DEF share their token rules, so the LEF reader's tokens and errors serve here.
    text = _Lef(path, "DEF")
    design = Design(Path(path), tracks={})
    while True:
        word, line = text.next("the design", 1)
        key = word.upper()
        if key == "END":
            what, _ = text.next("END", line)
            if what.upper() == "DESIGN":
                break
            text.fail(line, f"END {what} closes no open section")
        elif key == "DESIGN":
            words = text.statement("DESIGN", line)
            design.name = words[0][0] if words else None
        elif key == "UNITS":
            design.units = _units(text, line)
        elif key == "TRACKS":
            _tracks(text, design, line)
        elif key == "COMPONENTS":
            if design.components is not None:
                text.fail(line, "a second COMPONENTS section")
            design.components = _components(text, design, line)
        elif key in SKIPPED_SECTIONS:
            _skip_section(text, key, line)
        elif key == "BEGINEXT":
            text.skip_extension(line)
        else:
            text.statement(key, line)

    if design.components is None:
        raise UbrikError(f"{path}: no COMPONENTS section, so no instance to count")
    return design


def _skip_section(text, name, line):
    while True:
        word, _ = text.next(f"the {name} section", line)
        if word == "END" and text.peek() == name:
            text.index += 1
            return


def _units(text, line):
    words = [word for word, _ in text.statement("UNITS", line)]
    if len(words) != 3 or [word.upper() for word in words[:2]] != ["DISTANCE", "MICRONS"]:
        text.fail(line, "UNITS is not 'UNITS DISTANCE MICRONS n'")
    if not words[2].isdigit() or int(words[2]) == 0:
        text.fail(line, f"UNITS DISTANCE MICRONS {words[2]} is not a positive whole number")
    return int(words[2])


def _nm(text, design, word, line):
    if design.units is None:
        text.fail(line, "a coordinate comes before UNITS DISTANCE MICRONS")
    try:
        value = int(word)
    except ValueError:
        text.fail(line, f"{word!r} is not a whole number of database units")
    nanometres, rest = divmod(value * 1000, design.units)
    if rest:
        text.fail(line, f"{word} at {design.units} units per um is off the 1 nm grid")
    return nanometres


def _tracks(text, design, line):
    words = [word for word, _ in text.statement("TRACKS", line)]
    if len(words) < 8 or words[0] not in ("X", "Y") or words[2] != "DO" or words[4] != "STEP":
        text.fail(line, "TRACKS is not 'TRACKS X|Y start DO count STEP step ... LAYER name'")
    if "LAYER" not in words:
        text.fail(line, "TRACKS names no LAYER")
    axis = words[0].lower()
    start = _nm(text, design, words[1], line)
    if not words[3].isdigit() or int(words[3]) == 0:
        text.fail(line, f"TRACKS DO {words[3]} is not a positive whole number")
    step = _nm(text, design, words[5], line)
    if step <= 0:
        text.fail(line, f"TRACKS STEP {words[5]} is not positive")
    for layer in words[words.index("LAYER") + 1:]:
        if (layer, axis) in design.tracks:
            first = design.tracks[layer, axis][1]
            text.fail(line, f"a second TRACKS {words[0]} pattern for {layer} (the first is on line {first}), "
                            f"and only one pattern per layer and axis is read")
        design.tracks[layer, axis] = (Span(layer, start, step, int(words[3])), line)


def _components(text, design, line):
    words = text.statement("COMPONENTS", line)
    if len(words) != 1 or not words[0][0].isdigit():
        text.fail(line, "COMPONENTS is not followed by its count")
    expected = int(words[0][0])

    components, seen = [], {}
    while True:
        word, at = text.next("the COMPONENTS section", line)
        if word == "END":
            end, _ = text.next("the COMPONENTS section", line)
            if end != "COMPONENTS":
                text.fail(at, f"END {end} inside the COMPONENTS section")
            break
        if word != "-":
            text.fail(at, f"{word!r} where a component ('- name master ...') should start")
        component = _component(text, design, at)
        if component.name in seen:
            text.fail(at, f"component {component.name} is also on line {seen[component.name]}")
        seen[component.name] = at
        components.append(component)

    if len(components) != expected:
        text.fail(line, f"COMPONENTS {expected} holds {len(components)} components")
    return components


def _component(text, design, line):
    words = [word for word, _ in text.statement("a component", line)]
    if len(words) < 2 or words[0] == "+" or words[1] == "+":
        text.fail(line, "a component without its name and master")
    name, master = words[:2]
    placement = None
    index = 2
    while index < len(words):
        if words[index] != "+":
            text.fail(line, f"{words[index]!r} in component {name} where '+' should be")
        if index + 1 == len(words):
            text.fail(line, f"component {name} ends in '+' with no keyword")
        keyword = words[index + 1].upper()
        end = index + 1
        while end < len(words) and words[end] != "+":
            end += 1
        values = words[index + 2:end]
        if keyword in PLACED:
            if len(values) != 5 or values[0] != "(" or values[3] != ")":
                text.fail(line, f"{keyword} of component {name} is not '( x y ) orientation'")
            if values[4] not in ORIENTATIONS:
                text.fail(line, f"component {name} is placed {values[4]}, and only "
                                f"{', '.join(ORIENTATIONS)} are read, as rows hold them")
            x, y = (_nm(text, design, value, line) for value in values[1:3])
            placement = Placement(x, y, values[4])
        index = end

    if placement is None:
        text.fail(line, f"component {name} ({master}) is not placed")
    return Component(name, master, line, placement)


# tracks and masters

def block_tracks(design, tech_lef):
    """Metal2 and Metal1 tracks of the block, with the technology LEF saying which way each runs."""
    vertical, horizontal = _crossing_layers(routing_layers(tech_lef), tech_lef)
    grids = []
    for layer, axis in ((vertical, "x"), (horizontal, "y")):
        if (layer.name, axis) not in design.tracks:
            raise UbrikError(f"{design.path}: no TRACKS {axis.upper()} pattern for {layer.name}, "
                             f"which runs {layer.direction.lower()}")
        grids.append(design.tracks[layer.name, axis][0])
    return Tracks("block", design.path, *grids)


def default_kit_lef():
    return pdk_root() / KIT_CELL_LEF


def masters(design, lef_dir, kit_lefs):
    """The macro of every placed master: ub_ cells from LEF_DIR/<cell>.lef, the rest from the kit's LEFs."""
    kit, found = {}, {}
    for path in kit_lefs:
        for macro in read_macros(path):
            kit.setdefault(macro.name, macro)

    for component in design.components:
        name = component.master
        if name in found:
            continue
        where = f"{design.path}:{component.line}"
        if name.startswith(LIBRARY_PREFIX):
            path = Path(lef_dir) / f"{name}.lef"
            if not path.is_file():
                raise UbrikError(f"{where}: component {component.name} places {name}, and {path} is missing")
            macro = next((macro for macro in read_macros(path) if macro.name == name), None)
            if macro is None:
                raise UbrikError(f"{where}: component {component.name} places {name}, and {path} has no "
                                 f"MACRO {name}")
        else:
            macro = kit.get(name)
            if macro is None:
                raise UbrikError(f"{where}: component {component.name} places {name}, which no kit LEF "
                                 f"holds ({', '.join(str(path) for path in kit_lefs)})")
        found[name] = macro
    return found


# counting

@dataclass(frozen=True)
class Count:
    component: Component
    pin: str
    points: int
    reference: int = None       # ubrik access on the cell's own LEF, for ub_ cells

    @property
    def ours(self):
        return self.component.master.startswith(LIBRARY_PREFIX)

    @property
    def fails(self):
        return self.ours and (self.points < MIN_POINTS or self.points != self.reference)


def count_block(design, library, tracks, reference_tracks, shapes):
    counts, references = [], {}
    for component in design.components:
        macro = library[component.master]
        for pin in macro.signal_pins():
            points = count(macro, pin, tracks, shapes, component.placement)
            reference = None
            if component.master.startswith(LIBRARY_PREFIX):
                key = (macro.name, pin.name)
                if key not in references:
                    references[key] = count(macro, pin, reference_tracks, shapes)
                reference = references[key]
            counts.append(Count(component, pin.name, points, reference))
    return counts


# report

def report(design, counts, tracks):
    lines = [f"Via1 access on the block's tracks ({design.path})",
             tracks.x.describe("x"),
             tracks.y.describe("y"),
             f"{len(design.components)} placed instances, {len({entry.component.name for entry in counts})} "
             f"with signal pins, {len(counts)} signal pins",
             ""]

    # by cell and pin
    groups = {}
    for entry in counts:
        groups.setdefault((entry.component.master, entry.pin), []).append(entry.points)
    rows = [[cell, pin, len(values), min(values), max(values), sum(value < MIN_POINTS for value in values)]
            for (cell, pin), values in sorted(groups.items())]
    lines += _table(["cell", "pin", "instances", "least", "most", "short"], rows) if rows else ["(no signal pins)"]

    # ours against their LEF
    lines += ["", f"{LIBRARY_PREFIX} pins against ubrik access on their LEF:"]
    ours = [entry for entry in counts if entry.ours]
    rows = [[entry.component.name, entry.component.master, entry.pin, entry.component.placement.orientation,
             entry.points, entry.reference, "agrees" if entry.points == entry.reference else "differs"]
            for entry in ours]
    if rows:
        header = ["instance", "cell", "pin", "orient", "block", "lef", "verdict"]
        lines += ["  " + line for line in _table(header, rows)]
    else:
        lines.append("  none placed")

    # miss list
    lines += ["", f"Pins with fewer than {MIN_POINTS} access points:"]
    rows = [[entry.component.name, entry.component.master, entry.pin, entry.points,
             "fail" if entry.ours else "outside the library"]
            for entry in counts if entry.points < MIN_POINTS]
    if rows:
        lines += ["  " + line for line in _table(["instance", "cell", "pin", "points", "verdict"], rows)]
    else:
        lines.append("  none")
    return lines


def verdict(counts):
    ours = [entry for entry in counts if entry.ours]
    kit_short = sum(entry.points < MIN_POINTS for entry in counts if not entry.ours)
    failed = [f"{entry.component.name} {entry.pin} {entry.points}"
              + ("" if entry.points == entry.reference else f" against {entry.reference}")
              for entry in ours if entry.fails]
    if failed:
        named = ", ".join(failed[:NAMED])
        if len(failed) > NAMED:
            named += f" and {len(failed) - NAMED} more"
        return (f"block-access: FAIL, {len(failed)} of {len(ours)} signal pins of {LIBRARY_PREFIX} cells fall "
                f"short of {MIN_POINTS} or differ from their LEF count ({named})"), 1
    kit = f"{kit_short} of {len(counts) - len(ours)} kit pins short of {MIN_POINTS}, reported"
    if not ours:
        return f"block-access: pass, no signal pin of a {LIBRARY_PREFIX} cell placed, {kit}", 0
    return (f"block-access: pass, all {len(ours)} signal pins of {LIBRARY_PREFIX} cells have {MIN_POINTS} "
            f"or more and agree with their LEF, {kit}"), 0


def block_access_command(args):
    tech_lef = Path(args.tech_lef or default_tech_lef())
    design = read_def(args.def_file)
    if not design.components:
        raise UbrikError(f"{design.path}: COMPONENTS is empty, so there is no pin to count")
    tracks = block_tracks(design, tech_lef)
    library = masters(design, args.lef_dir or LEF_DIR, args.kit_lef or [default_kit_lef()])
    counts = count_block(design, library, tracks, kit_tracks(tech_lef), enclosures())
    line, code = verdict(counts)
    print("\n".join(report(design, counts, tracks) + ["", line]))
    return code
