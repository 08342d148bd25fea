"""The kit's KLayout LVS deck on one cell, for the tap ties that signoff's LVS leaves out."""

import errno
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ubrik.errors import UbrikError
from ubrik.gds import read_gds
from ubrik.rules import pdk_root

DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
CONSOLE = "deck.out"
KLAYOUT_ERROR = re.compile(r"^ERROR: (?:In \S+: )?(.*)")


# the cell in both inputs

def subcircuits(schematic, seen=()):
    """Upper-case names of the subcircuits of a SPICE or CDL file and the files it includes."""
    schematic = Path(schematic)
    try:
        text = schematic.read_text(errors="replace")
    except OSError as error:
        raise UbrikError(f"{schematic}: can't read the schematic ({error.strerror})") from None

    # join continuation lines, keeping the number of the first
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:]
        else:
            cards.append([number, line])

    names = set()
    for number, card in cards:
        words = card.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if len(words) < 2:
                raise UbrikError(f"{schematic}:{number}: .SUBCKT names no subcircuit")
            names.add(words[1].upper())
        elif keyword in (".INCLUDE", ".INC") and len(words) > 1:
            included = schematic.parent / words[1].strip("\"'")
            if included.resolve() in seen or included.resolve() == schematic.resolve():
                raise UbrikError(f"{schematic}:{number}: {included.name} includes itself")
            if not included.is_file():
                raise UbrikError(f"{schematic}:{number}: the included {included} is missing")
            names |= subcircuits(included, (*seen, schematic.resolve()))
    return names


def check_cell(gds, schematic, cell):
    """Stop unless the GDS holds the cell and the schematic a subcircuit of that name, which the
    deck would otherwise report only as a failed run. The deck matches subcircuit names in any case."""
    layout = read_gds(gds)
    in_layout = layout.cell(cell) is not None
    in_schematic = cell.upper() in subcircuits(schematic)
    tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
    if not in_layout and not in_schematic:
        raise UbrikError(f"no cell {cell} in {gds} (its top cells: {tops}), "
                         f"and no subcircuit {cell} in {schematic}")
    if not in_layout:
        raise UbrikError(f"{gds}: no cell {cell} (its top cells: {tops})")
    if not in_schematic:
        raise UbrikError(f"{schematic}: no subcircuit {cell}")


# the run folder

def _existing_parent(path):
    parent = path.parent
    while not parent.exists() and parent != parent.parent:
        parent = parent.parent
    return parent


def check_run_dir(run_dir, inputs):
    """Stop before anything is written where the run folder can't be emptied or made."""
    for path in inputs:
        if run_dir.resolve() in path.resolve().parents:
            raise UbrikError(f"{path}: lies in the run folder {run_dir}, which is emptied first")
    if run_dir.exists() or run_dir.is_symlink():
        if not run_dir.is_dir():
            raise UbrikError(f"{run_dir}: the run folder is a file")
        # Only an earlier run's folder is emptied, so that a mistyped --run-dir can't wipe a
        # folder of other files.
        try:
            held = any(run_dir.iterdir())
        except OSError as error:
            raise UbrikError(f"{run_dir}: can't list the run folder ({error.strerror})") from None
        if held and not (run_dir / CONSOLE).is_file():
            raise UbrikError(f"{run_dir}: holds files of its own and no {CONSOLE} of an earlier run, "
                             f"so it is not emptied")
        return
    parent = _existing_parent(run_dir)
    if not parent.is_dir():
        raise UbrikError(f"{run_dir}: {parent} is a file, not a folder")


def make_run_dir(run_dir):
    """Empty or make the run folder, removing what was made when a step fails."""
    if run_dir.exists():
        try:
            shutil.rmtree(run_dir)
        except OSError as error:
            raise UbrikError(f"{run_dir}: can't empty the run folder ({error.strerror})") from None
    parent = _existing_parent(run_dir)
    missing = [run_dir, *[folder for folder in run_dir.parents if folder != parent and not folder.exists()]]
    made = []
    try:
        for folder in reversed(missing):
            folder.mkdir()
            made.append(folder)
    except OSError as error:
        for folder in reversed(made):
            folder.rmdir()
        # /proc refuses a new folder with ENOENT, which would read as a missing parent
        cause = "it takes no new folders" if error.errno == errno.ENOENT else error.strerror
        raise UbrikError(f"{run_dir}: can't make the run folder in {parent} ({cause})") from None


def _klayout_error(output):
    for line in output.splitlines():
        match = KLAYOUT_ERROR.match(line)
        if match:
            return match.group(1).strip()
    return None


# the deck


def run_deck(gds, schematic, cell, run_dir):
    """Run the deck once in an emptied run folder; returns its log and lvsdb."""
    gds, schematic, run_dir = Path(gds), Path(schematic), Path(run_dir)
    if not gds.is_file():
        raise UbrikError(f"{gds}: no GDS")
    if not schematic.is_file():
        raise UbrikError(f"{schematic}: no schematic")
    deck = pdk_root() / DECK
    if not deck.is_file():
        raise UbrikError(f"{deck}: the kit's LVS deck is missing")
    if shutil.which("klayout") is None:
        raise UbrikError("klayout is not on PATH, and the kit's LVS deck runs it")

    check_run_dir(run_dir, (gds, schematic))
    check_cell(gds, schematic, cell)
    make_run_dir(run_dir)

    # The console file marks the folder as a run's from the start, so that an interrupted run's
    # folder is emptied by the next.
    console = run_dir / CONSOLE
    console.write_text("")

    # The deck exits 0 on a mismatch too, so its exit code only tells whether it ran.
    result = subprocess.run(
        [sys.executable, str(deck), f"--layout={gds.resolve()}", f"--netlist={schematic.resolve()}",
         f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"],
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    console.write_text(result.stdout)
    if result.returncode != 0:
        error = _klayout_error(result.stdout)
        said = f": {error}" if error else ""
        raise UbrikError(f"the kit's LVS deck exited with {result.returncode}{said} (output in {console})")

    # the deck names its reports after the GDS up to the first dot
    stem = gds.name.split(".")[0]
    return run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb"


def read_verdict(log):
    """True where the deck's log says the netlists match, False where it says they don't."""
    log = Path(log)
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise UbrikError(f"{log}: can't read the deck's log ({error.strerror})")
    matches = sum(MATCH in line for line in lines)
    mismatches = sum(MISMATCH in line for line in lines)
    if matches + mismatches == 0:
        raise UbrikError(f"{log}: the deck's log has no verdict line")
    if matches + mismatches > 1:
        raise UbrikError(f"{log}: the deck's log has {matches + mismatches} verdict lines, expected one")
    return matches == 1


def number(value):
    return f"{round(value, 6):.10g}"


def describe(device):
    kind = device.device_class()
    sizes = [f"{name} {number(device.parameter(name))}" for name in ("A", "P") if kind.has_parameter(name)]
    return f"{kind.name} ({', '.join(sizes)})" if sizes else kind.name


def read_report(lvsdb, cell):
    """Device kinds of the layout's top circuit, and the mismatches of the cross-reference."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise UbrikError(f"{lvsdb}: the deck wrote no lvsdb")
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise UbrikError(f"{lvsdb}: can't read the lvsdb ({str(error).splitlines()[0]})")

    # KLayout reads a file that is no lvsdb without complaint, and leaves the cross-reference empty.
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        raise UbrikError(f"{lvsdb}: the lvsdb holds no cross-reference")
    top = lvs.netlist().circuit_by_name(cell)
    if top is None:
        raise UbrikError(f"{lvsdb}: the layout's netlist has no circuit {cell}")

    # layout devices by kind, with A and P summed where the kind has them
    devices = {}
    for device in top.each_device():
        kind = device.device_class()
        entry = devices.setdefault(kind.name, {"count": 0})
        entry["count"] += 1
        for name in ("A", "P"):
            if kind.has_parameter(name):
                entry[name] = entry.get(name, 0.0) + device.parameter(name)

    # mismatches, with missing pins first and unpaired ones last
    pins, others, unpaired = [], [], []
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None:
            side, circuit = ("layout", layout) if schematic is None else ("schematic", schematic)
            others.append(f"circuit {circuit.name} only in the {side}")
            continue
        names = {side: {pin.expanded_name().upper() for pin in circuit.each_pin()}
                 for side, circuit in (("layout", layout), ("schematic", schematic))}
        for item in xref.each_pin_pair(pair):
            if item.first() is not None and item.second() is not None:
                continue
            side, other, pin = (("layout", "schematic", item.first()) if item.second() is None
                                else ("schematic", "layout", item.second()))
            name = pin.expanded_name()
            if name.upper() in names[other]:
                unpaired.append(f"pin {name} of the {side} unpaired")
            else:
                pins.append(f"pin {name} missing from the {other}")
        for kind, items, name in (("device", xref.each_device_pair(pair), describe),
                                  ("net", xref.each_net_pair(pair), lambda net: net.expanded_name())):
            for item in items:
                if item.first() is not None and item.second() is not None:
                    if item.status() == db.NetlistCrossReference.Mismatch:
                        others.append(f"{kind} {name(item.first())} of the layout differs from "
                                      f"{name(item.second())} of the schematic")
                    continue
                side, thing = ("layout", item.first()) if item.second() is None else ("schematic", item.second())
                others.append(f"{kind} {name(thing)} of the {side} unmatched")
    return devices, pins + others + unpaired


def judge(log, lvsdb, cell):
    """The report's devices and mismatches, and the reason for a mismatch (None for a match)."""
    matched = read_verdict(log)
    devices, mismatches = read_report(lvsdb, cell)
    if matched and mismatches:
        raise UbrikError(f"{log}: the deck's log says the netlists match, "
                         f"but its lvsdb lists {len(mismatches)} mismatches ({mismatches[0]})")
    if matched:
        return devices, mismatches, None
    if not mismatches:
        return devices, mismatches, "the deck says the netlists don't match, and its lvsdb names no mismatch"
    more = f" (and {len(mismatches) - 1} more)" if len(mismatches) > 1 else ""
    return devices, mismatches, mismatches[0] + more


def kitlvs_command(args):
    cell = args.cell
    run_dir = Path(args.run_dir or Path("build") / "kitlvs" / cell)
    log, lvsdb = run_deck(args.gds, args.schematic, cell, run_dir)
    devices, mismatches, reason = judge(log, lvsdb, cell)
    for kind, entry in sorted(devices.items()):
        sizes = [f"{name} {number(entry[name])} {unit}" for name, unit in (("A", "um2"), ("P", "um")) if name in entry]
        print(", ".join([f"{kind}: {entry['count']} in the layout", *sizes]))
    for mismatch in mismatches:
        print(f"mismatch: {mismatch}")
    if reason is None:
        print(f"kitlvs: {cell} matches")
        return 0
    print(f"kitlvs: {cell} does not match: {reason}")
    return 1
