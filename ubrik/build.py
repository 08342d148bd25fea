"""Build steps: Magic Tcl from the hand CDL, GDS from the committed Tcl, LEF from the GDS."""

from dataclasses import replace
from pathlib import Path

from ubrik.errors import UbrikError
from ubrik.output import check_folder, output_folder, write_files
from ubrik.rules import ROOT, load_toml

LIBRARY = ROOT / "cells" / "library.toml"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAILS = ("VDD", "VSS")
DRAWINGS = ("tap", "fill", "decap", "antenna", "logic")


def library(path=None):
    path = Path(path) if path else LIBRARY
    table = load_toml(path, "cell list")
    if not table:
        raise UbrikError(f"{path}: the cell list names no cell")
    for name, entry in table.items():
        if not isinstance(entry, dict) or entry.get("drawn") not in DRAWINGS:
            raise UbrikError(f"{path}: {name} has no known drawing ({', '.join(DRAWINGS[:-1])} or {DRAWINGS[-1]})")
        sites = entry.get("sites")
        if sites is not None and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
            raise UbrikError(f"{path}: {name} has sites = {sites!r}, not a whole number of sites")
        if entry["drawn"] == "decap" and sites is None:
            raise UbrikError(f"{path}: {name} is a decap, so it needs its sites")
    return table


def rails(subckt):
    """The ports that are the rails, as the schematic spells them; SPICE names ignore case."""
    found = {port.upper(): port for port in subckt.ports if port.upper() in RAILS}
    missing = [rail for rail in RAILS if rail not in found]
    if missing:
        raise UbrikError(f"{subckt.path}:{subckt.line}: {subckt.name} has no port {' or '.join(missing)}; "
                         f"the rails must be ports named VDD and VSS, in any case")
    return found


def _with_rails(subckt, spelled):
    """The subcircuit with its rails written VDD and VSS, as the builders name them."""
    back = {port: rail for rail, port in spelled.items()}
    rename = lambda net: back.get(net, net)
    devices = [replace(device, terminals=tuple(map(rename, device.terminals))) for device in subckt.devices]
    return replace(subckt, ports=[rename(port) for port in subckt.ports], devices=devices,
                   pininfo={rename(port): direction for port, direction in subckt.pininfo.items()})


def selected(names, table, path=None):
    if not names:
        return list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise UbrikError(f"{path or LIBRARY}: no cell {', '.join(unknown)}")
    return names


def schematic(name, path=None):
    """A cell's CDL sits in a folder of its name beside the cell list."""
    folder = Path(path).parent if path else LIBRARY.parent
    return folder / name / f"{name}.cdl"


def generate(name, entry, ctx=None, path=None):
    from ubrik.euler import place
    from ubrik.layout import Context
    from ubrik.logic import logic
    from ubrik.netlist import read_subckt
    from ubrik.rules import check_bands
    from ubrik.templates import antenna, decap, fill, tap_gr

    ctx = ctx or Context()
    path = Path(path) if path else schematic(name)
    subckt = read_subckt(path, name)
    spelled = rails(subckt)
    subckt = _with_rails(subckt, spelled)
    drawn = entry["drawn"]
    check_bands(subckt, ctx.bands, ctx.rules, drawn)
    if drawn in ("tap", "fill"):
        if subckt.devices:
            raise UbrikError(f"{subckt.path}: a tap or filler cell's schematic holds no device")
        cell = tap_gr(ctx, name, entry.get("sites", 2)) if drawn == "tap" else fill(ctx, name, entry.get("sites", 1))
    elif drawn == "decap":
        cell = decap(ctx, subckt, entry["sites"])
    elif drawn == "antenna":
        cell = antenna(ctx, subckt, entry.get("sites"))
    else:
        cell = logic(ctx, subckt, place(subckt))
    for label in cell.labels:
        label.text = spelled.get(label.text, label.text)
    cell.cell_class = entry.get("class", "CORE")
    cell.source = str(path.resolve().relative_to(ROOT)) if path.resolve().is_relative_to(ROOT) else path.name
    return cell


# output folders and files

def build_command(args):
    from ubrik.layout import Context
    from ubrik.magic import write_tcl

    table = library(args.library)
    names = selected(args.cells, table, args.library)
    folder = check_folder(Path(args.out) / "layout")
    ctx = Context()
    cells = [generate(name, table[name], ctx, schematic(name, args.library)) for name in names]

    paths = [folder / f"{name}.tcl" for name in names]
    output_folder(folder)
    write_files({path: lambda scratch, cell=cell: write_tcl(cell, scratch) for path, cell in zip(paths, cells)})
    for name, cell, path in zip(names, cells, paths):
        print(f"{name}: {cell.width / 1000:.2f} um, {cell.width // ctx.row.site} sites -> {path}")
    return 0


def magic_command(args):
    from ubrik.magic import run_magic

    table = library()
    names = selected(args.cells, table)
    out = Path(args.out)
    for folder in (out / "gds", out / "magic"):
        check_folder(folder)
    for folder in (out / "gds", out / "magic"):
        output_folder(folder)
    for name in names:
        gds = run_magic(ROOT / "layout" / f"{name}.tcl", out / "gds" / f"{name}.gds",
                        out / "magic" / f"{name}.log")
        print(f"{name}: {gds}")
    return 0


def lef_command(args):
    from ubrik.lef import write_lef
    from ubrik.netlist import read_subckt

    table = library()
    out = Path(args.out)
    folder = check_folder(out / "lef")
    texts = {}
    for name in selected(args.cells, table):
        subckt = read_subckt(schematic(name), name)
        directions = {port: DIRECTIONS[subckt.pininfo.get(port, "B")]
                      for port in subckt.ports if port.upper() not in RAILS}
        texts[folder / f"{name}.lef"] = write_lef(out / "gds" / f"{name}.gds", name, None,
                                                 cell_class=table[name].get("class", "CORE"),
                                                 directions=directions, order=subckt.ports)

    output_folder(folder)
    write_files({path: lambda scratch, text=text: scratch.write_text(text, encoding="ascii", newline="\n")
                 for path, text in texts.items()})
    for path in texts:
        print(f"{path.stem}: {path}")
    return 0
