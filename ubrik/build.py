"""Build steps: Magic Tcl from the hand CDL, GDS from the committed Tcl, LEF from the GDS."""

from pathlib import Path

from ubrik.errors import UbrikError
from ubrik.rules import ROOT, load_toml

LIBRARY = ROOT / "cells" / "library.toml"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def library(path=LIBRARY):
    table = load_toml(path, "cell list")
    for name, entry in table.items():
        if entry.get("drawn") not in ("tap", "decap", "logic"):
            raise UbrikError(f"{path}: {name} has no known drawing (tap, decap or logic)")
    return table


def selected(names, table):
    if not names:
        return list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise UbrikError(f"{LIBRARY}: no cell {', '.join(unknown)}")
    return names


def schematic(name):
    return ROOT / "cells" / name / f"{name}.cdl"


def generate(name, entry, ctx=None, path=None):
    from ubrik.euler import place
    from ubrik.layout import Context
    from ubrik.logic import logic
    from ubrik.netlist import read_subckt
    from ubrik.rules import check_bands
    from ubrik.templates import decap, tap_gr

    ctx = ctx or Context()
    path = Path(path) if path else schematic(name)
    subckt = read_subckt(path, name)
    check_bands(subckt, ctx.bands)
    drawn = entry["drawn"]
    if drawn == "tap":
        if subckt.devices:
            raise UbrikError(f"{subckt.path}: a tap cell's schematic holds no device")
        cell = tap_gr(ctx, name, entry.get("sites", 2))
    elif drawn == "decap":
        cell = decap(ctx, subckt, entry["sites"])
    else:
        cell = logic(ctx, subckt, place(subckt))
    cell.cell_class = entry.get("class", "CORE")
    cell.source = str(path.resolve().relative_to(ROOT)) if path.resolve().is_relative_to(ROOT) else path.name
    return cell


def build_command(args):
    from ubrik.layout import Context
    from ubrik.magic import write_tcl

    table = library()
    ctx = Context()
    for name in selected(args.cells, table):
        cell = generate(name, table[name], ctx)
        path = write_tcl(cell, Path(args.out) / "layout" / f"{name}.tcl")
        print(f"{name}: {cell.width / 1000:.2f} um, {cell.width // ctx.row.site} sites -> {path}")
    return 0


def magic_command(args):
    from ubrik.magic import run_magic

    table = library()
    out = Path(args.out)
    for name in selected(args.cells, table):
        gds = run_magic(ROOT / "layout" / f"{name}.tcl", out / "gds" / f"{name}.gds",
                        out / "magic" / f"{name}.log")
        print(f"{name}: {gds}")
    return 0


def lef_command(args):
    from ubrik.lef import write_lef
    from ubrik.netlist import read_subckt

    table = library()
    out = Path(args.out)
    for name in selected(args.cells, table):
        subckt = read_subckt(schematic(name), name)
        directions = {port: DIRECTIONS[subckt.pininfo.get(port, "B")]
                      for port in subckt.ports if port not in ("VDD", "VSS")}
        path = out / "lef" / f"{name}.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_lef(out / "gds" / f"{name}.gds", name, path, cell_class=table[name].get("class", "CORE"),
                  directions=directions, order=subckt.ports)
        print(f"{name}: {path}")
    return 0
