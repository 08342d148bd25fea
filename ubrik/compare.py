"""Our cells beside the kit's nearest, both from our own runs, with the kit's Liberty as a third column."""

import re
from pathlib import Path

from ubrik.errors import UbrikError
from ubrik.liberty import THRESHOLDS, read_liberty, read_result, table_values
from ubrik.verilog import SPECIFY_LOAD, SPECIFY_SLEW, index_position

# our cell -> the kit's nearest cell
PAIRS = {
    "ub_spare_nand2": "sg13g2_nand2_1",
    "ub_spare_aoi21": "sg13g2_a21oi_1",
    "ub_tielo": "sg13g2_tielo",
    "ub_spare_nor2": "sg13g2_nor2_1",
    "ub_spare_inv_2": "sg13g2_inv_2",
}
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
TIMING = {"delay rise": "cell_rise", "delay fall": "cell_fall",
          "slew rise": "rise_transition", "slew fall": "fall_transition"}
FIGURES = (*TIMING, "capacitance", "leakage")
HEADINGS = ("Cell", "Arc", "Delay rise", "Delay fall", "Slew rise", "Slew fall", "C in", "Leakage")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
RELATIVE = 1e-9


def _bracket(values, wanted, what, where):
    """The index entries on either side of a value and its share of the way from the first to the
    second. A value on the index gives that entry twice."""
    for position, value in enumerate(values):
        if abs(value - wanted) <= RELATIVE * max(1.0, abs(wanted)):
            return position, position, 0.0
    for position, (low, high) in enumerate(zip(values, values[1:])):
        if low < wanted < high:
            return position, position + 1, (wanted - low) / (high - low)
    raise UbrikError(f"{where}: {what} {wanted} lies outside the table's index ({', '.join(map(str, values))})")


def _label(related, output):
    return f"{related} to {output}"


# figures of our own runs, in ps, fF and pW

def run_figures(data, where):
    """Rows of one result file by arc, each with the figures at the point the Verilog models use.

    A cell without arcs (a tie) has one row, named after its outputs, that holds leakage only.
    """
    line = index_position(data["index_1"], SPECIFY_SLEW, "slew", where)
    column = index_position(data["index_2"], SPECIFY_LOAD, "load", where)
    rows = {}
    for arc in data["arcs"]:
        row = {figure: arc[table][line][column] * 1e3 for figure, table in TIMING.items()}
        row["capacitance"] = data["pins"][arc["related"]]["capacitance"] * 1e3
        row["leakage"] = data["leakage_mean"]
        rows[_label(arc["related"], arc["pin"])] = row
    if not rows:
        outputs = [pin for pin, entry in data["pins"].items() if entry["direction"] == "output"]
        rows[" ".join(outputs) or "-"] = {"leakage": data["leakage_mean"]}
    return rows


# figures of the kit's Liberty

def _unit(text, dimension, where):
    found = re.fullmatch(r"\s*([0-9.]+)\s*([fpnum]?)" + dimension + r"\s*", text or "", re.I)
    if not found:
        raise UbrikError(f"{where}: unit {text!r} is no {dimension} unit")
    return float(found.group(1)) * PREFIXES[found.group(2).lower()]


def _number(text, what, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise UbrikError(f"{where}: {what} {text!r} is not a number") from None


def liberty_units(library):
    """Scale from the library's time, capacitance and leakage units to ps, fF and pW."""
    where = library.path
    load = library.complex.get("capacitive_load_unit")
    if not load or len(load[0]) != 2:
        raise UbrikError(f"{where}: no capacitive_load_unit")
    return {"time": _unit(library.attributes.get("time_unit"), "s", where) / 1e-12,
            "capacitance": _number(load[0][0], "capacitive_load_unit", where)
                           * _unit("1" + load[0][1], "f", where) / 1e-15,
            "leakage": _unit(library.attributes.get("leakage_power_unit"), "W", where) / 1e-12}


def liberty_figures(library, cell):
    """Rows of a cell in the kit's Liberty, from each arc's timing group without a when condition."""
    where = f"{library.path}: {cell}"
    group = library.one("cell", cell)
    if group is None:
        raise UbrikError(f"{library.path}: no cell {cell}")
    units = liberty_units(library)
    if "cell_leakage_power" not in group.attributes:
        raise UbrikError(f"{where}: no cell_leakage_power")
    leakage = _number(group.attributes["cell_leakage_power"], "cell_leakage_power", where) * units["leakage"]
    pins = {pin.args[0]: pin for pin in group.find("pin") if pin.args}

    rows = {}
    for output, pin in pins.items():
        if pin.attributes.get("direction") != "output":
            continue
        timings = {}
        for timing in pin.find("timing"):
            if "when" in timing.attributes:
                continue
            related = timing.attributes.get("related_pin")
            if related in timings:
                raise UbrikError(f"{where}: two timing groups from {related} to {output} without a when condition")
            timings[related] = timing
        for related, timing in timings.items():
            label = f"{where} {_label(related, output)}"
            source = pins.get(related)
            if source is None or source.attributes.get("direction") != "input":
                raise UbrikError(f"{label}: {related} is no input pin")
            row = {}
            for figure, kind in TIMING.items():
                table = timing.one(kind)
                if table is None:
                    raise UbrikError(f"{label}: no {kind}")
                # A table on other index values (a cell of higher drive) is read between its
                # entries, linearly in slew and load, as a timing tool reads it.
                index_1, index_2, values = table_values(library, table)
                low_line, high_line, down = _bracket([value * units["time"] / 1e3 for value in index_1],
                                                     SPECIFY_SLEW, "slew", label)
                low_column, high_column, across = _bracket([value * units["capacitance"] / 1e3 for value in index_2],
                                                           SPECIFY_LOAD, "load", label)
                try:
                    corners = [[values[line][column] for column in (low_column, high_column)]
                               for line in (low_line, high_line)]
                except IndexError:
                    raise UbrikError(f"{label}: {kind} is smaller than its index") from None
                upper = corners[0][0] + (corners[0][1] - corners[0][0]) * across
                lower = corners[1][0] + (corners[1][1] - corners[1][0]) * across
                row[figure] = (upper + (lower - upper) * down) * units["time"]
            row["capacitance"] = _number(source.attributes.get("capacitance"), f"capacitance of {related}",
                                         where) * units["capacitance"]
            row["leakage"] = leakage
            rows[_label(related, output)] = row
    if not rows:
        outputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "output"]
        rows[" ".join(outputs) or "-"] = {"leakage": leakage}
    return rows


def check_liberty_corner(library, data, where):
    """The kit's Liberty must be of the runs' voltage, temperature and thresholds."""
    for attribute, key in (("nom_voltage", "vdd"), ("nom_temperature", "temp")):
        value = _number(library.attributes.get(attribute), attribute, library.path)
        if abs(value - data[key]) > RELATIVE * max(1.0, abs(value)):
            raise UbrikError(f"{library.path}: {attribute} is {value:g} but {where} ran at {data[key]:g}")
    for key in THRESHOLDS:
        value = _number(library.attributes.get(key), key, library.path)
        if value != data["thresholds"][key]:
            raise UbrikError(f"{library.path}: {key} is {value:g} but {where} measured at "
                             f"{data['thresholds'][key]:g}")


def kit_liberty(corner, vdd, temp, folder=None):
    from ubrik.rules import pdk_root

    if corner not in KIT_PROCESS:
        raise UbrikError(f"corner {corner}: the kit has no Liberty of that process")
    folder = Path(folder) if folder else pdk_root() / KIT_LIBERTY
    voltage = f"{vdd:.2f}".replace(".", "p")
    return folder / f"sg13g2_stdcell_{KIT_PROCESS[corner]}_{voltage}V_{temp:g}C.lib"


# the comparison

def _same_corner(ours, kit, where_ours, where_kit):
    for key in ("corner", "process", "vdd", "temp", "thresholds"):
        if ours[key] != kit[key]:
            raise UbrikError(f"{where_kit}: {key} is {kit[key]} but {where_ours} has {ours[key]}")


def _same_rows(ours, other, name, other_name, source):
    missing = [label for label in ours if label not in other]
    if missing:
        raise UbrikError(f"{source}: {other_name} has no arc {missing[0]}, which {name} has")
    extra = [label for label in other if label not in ours]
    if extra:
        raise UbrikError(f"{source}: {other_name} has an arc {extra[0]}, which {name} lacks")
    for label, row in ours.items():
        absent = [figure for figure in row if figure not in other[label]]
        if absent:
            raise UbrikError(f"{source}: {other_name} {label} has no {absent[0]}")


def gap(value, reference):
    """Percent of value above the reference, or None where the reference is zero."""
    return None if reference == 0 else (value / reference - 1) * 100


def largest_gap(rows, column):
    """The row, figure and percent where a column lies farthest from the kit's own runs, first on a tie."""
    found = None
    for label, figures in rows.items():
        for figure, values in figures.items():
            percent = gap(values[column], values["own"])
            if percent is not None and (found is None or abs(percent) > abs(found[2])):
                found = (label, figure, percent)
    return found


def compare_pair(ours_path, kit_path, library, corner):
    """Rows of one pair at one corner: arc -> figure -> ours, own (the kit cell's runs) and liberty."""
    ours = read_result(ours_path)
    kit = read_result(kit_path)
    for data, path in ((ours, ours_path), (kit, kit_path)):
        if data["cell"] != Path(path).stem or data["corner"] != corner:
            raise UbrikError(f"{path}: holds {data['cell']} at corner {data['corner']}, "
                             f"not {Path(path).stem} at {corner}")
    _same_corner(ours, kit, ours_path, kit_path)
    check_liberty_corner(library, kit, kit_path)

    mine = run_figures(ours, ours_path)
    own = run_figures(kit, kit_path)
    printed = liberty_figures(library, kit["cell"])
    _same_rows(mine, own, ours["cell"], f"{kit['cell']}'s own runs", kit_path)
    _same_rows(mine, printed, ours["cell"], f"{kit['cell']}'s Liberty", library.path)
    rows = {label: {figure: {"ours": value, "own": own[label][figure], "liberty": printed[label][figure]}
                    for figure, value in row.items()}
            for label, row in mine.items()}
    return ours, kit, rows


# printing

def _cell_text(value, figure):
    if value is None:
        return "-"
    return f"{value:.2f}" if figure == "capacitance" else f"{value:.1f}"


def table_lines(pairs):
    """One reStructuredText table of a corner: per arc our cell, the kit's own runs and the kit's Liberty."""
    body = []
    for ours, kit, rows in pairs:
        for label, figures in rows.items():
            for column, name in (("ours", f"``{ours}``"), ("own", f"``{kit}``, own runs"),
                                 ("liberty", f"``{kit}``, Liberty")):
                body.append([name, label] + [_cell_text(figures[figure][column] if figure in figures else None,
                                                        figure) for figure in FIGURES])
    widths = [max(len(line[position]) for line in [list(HEADINGS)] + body) for position in range(len(HEADINGS))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(part.ljust(width) for part, width in zip(line, widths)).rstrip()
    return [rule, text(HEADINGS), rule, *map(text, body), rule]


def _percent(found):
    label, figure, percent = found
    return f"{percent:+.1f} % ({label}, {figure})"


def compare(cells, corners, char, kit_char, kit_lib=None):
    """Text of the comparison: for each corner a table and each pair's largest gaps."""
    char, kit_char = Path(char), Path(kit_char)
    lines = []
    for corner in corners:
        pairs = []
        libraries = {}
        for name in cells:
            ours_path = char / corner / f"{name}.json"
            kit_path = kit_char / corner / f"{PAIRS[name]}.json"
            first = read_result(ours_path)
            liberty = kit_liberty(corner, first["vdd"], first["temp"], kit_lib)
            if liberty not in libraries:
                libraries[liberty] = read_liberty(liberty)
            pairs.append(compare_pair(ours_path, kit_path, libraries[liberty], corner))

        data = pairs[0][0]
        lines += [f"{corner} ({data['vdd']:.2f} V, {data['temp']:g} C), input slew {SPECIFY_SLEW} ns and "
                  f"load {SPECIFY_LOAD} pF, delay and slew in ps, C in in fF, leakage in pW", ""]
        lines += table_lines([(ours["cell"], kit["cell"], rows) for ours, kit, rows in pairs])
        lines.append("")
        for ours, kit, rows in pairs:
            for column, what in (("ours", f"{ours['cell']} from {kit['cell']}'s own runs"),
                                 ("liberty", f"{kit['cell']}'s Liberty from its own runs")):
                found = largest_gap(rows, column)
                lines.append(f"largest gap of {what}: " + (_percent(found) if found else "none"))
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def chosen_cells(names, table):
    """Our cells of the comparison: those named, or every paired one in the cell list."""
    if names:
        unpaired = [name for name in names if name not in PAIRS]
        if unpaired:
            raise UbrikError(f"{unpaired[0]} has no kit counterpart (paired: {', '.join(PAIRS)})")
        return list(names), []
    return [name for name in PAIRS if name in table], [name for name in PAIRS if name not in table]


def compare_command(args):
    from ubrik.build import library

    cells, absent = chosen_cells(args.cells, library())
    if not cells:
        raise UbrikError("no cell of the cell list has a kit counterpart")
    print(compare(cells, args.corner or ["tt", "ss"], args.char, args.kit_char, args.kit_lib), end="")
    for name in absent:
        print(f"{name} is not in the cell list yet, so {PAIRS[name]} is left out")
    return 0
