"""Place cells abutted in one row, from a TOML row description, and write the row as GDS."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_PREFIX = "sg13g2_"
PR_BOUNDARY = (189, 4)
GRID = 5
DBU = 0.001


class RowError(Exception):
    pass


def read_row(path):
    """The top cell's name and the entries: cell names, and gaps as {"gap": um}."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowError(f"{path}: {error}")
    entries = data.get("entries")
    if not isinstance(entries, list) or not entries:
        raise RowError(f"{path}: no entries list")
    return data.get("top", path.stem), entries


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RowError("PDK_ROOT is not set, so the kit's cells can't be found")
    return Path(root) / KIT_GDS


def gap_dbu(entry):
    if set(entry) != {"gap"} or not isinstance(entry["gap"], (int, float)):
        raise RowError(f"entry {entry}: expected a cell name or {{ gap = UM }}")
    value = entry["gap"] / DBU
    if value < 0 or abs(value - round(value)) > 1e-6 or round(value) % GRID:
        raise RowError(f"gap {entry['gap']} um is negative or off the 5 nm grid")
    return round(value)


class Sources:
    """Every source GDS read once; ub_ and test cells from gds_dir, sg13g2_ cells from the kit."""

    def __init__(self, gds_dir, kit=None):
        self.gds_dir = Path(gds_dir)
        self.kit = Path(kit) if kit else None
        self.layouts = {}

    def cell(self, name):
        path = (self.kit or kit_gds()) if name.startswith(KIT_PREFIX) else self.gds_dir / f"{name}.gds"
        if path not in self.layouts:
            if not path.is_file():
                raise RowError(f"{path}: no GDS for {name}")
            layout = db.Layout()
            try:
                layout.read(str(path))
            except RuntimeError as error:
                raise RowError(f"{path}: {error}")
            self.layouts[path] = layout
        layout = self.layouts[path]
        if not layout.has_cell(name):
            raise RowError(f"{path}: no cell {name}")
        return layout.cell(name)


def boundary(cell):
    layout = cell.layout()
    index = layout.find_layer(*PR_BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(index)).bbox() if index is not None else db.Box()
    if box.empty():
        raise RowError(f"{cell.name}: no prBoundary (189/4)")
    return box.to_dtype(layout.dbu)


def place_row(entries, out, gds_dir="build/gds", top="row", kit=None):
    """Write the row to out and return the x of each placed cell's left edge, in um."""
    return place_rows([entries], out, gds_dir, top, kit)[0]


def place_rows(rows, out, gds_dir="build/gds", top="block", kit=None):
    """Write rows stacked from y 0 up, as a placer puts them, and return each row's places.

    Every other row is flipped about x, so that neighbouring rows share a rail and, with it, an
    NWell or a substrate stripe. Stacked rows take cells of the first cell's height only.
    """
    sources = Sources(gds_dir, kit)
    layout = db.Layout()
    layout.dbu = DBU
    block = layout.create_cell(top)
    copies = {}
    height = None
    placed = []
    for number, entries in enumerate(rows):
        x = 0
        places = []
        for entry in entries:
            if isinstance(entry, dict):
                x += gap_dbu(entry)
                continue
            if not isinstance(entry, str):
                raise RowError(f"entry {entry!r}: expected a cell name or {{ gap = UM }}")
            source = sources.cell(entry)
            if entry not in copies:
                if layout.has_cell(entry):
                    raise RowError(f"{entry}: clashes with a cell already copied into the row")
                copies[entry] = layout.create_cell(entry)
                copies[entry].copy_tree(source)
            edge = boundary(copies[entry])
            left, bottom = round(edge.left / DBU), round(edge.bottom / DBU)
            size = round(edge.height() / DBU)
            height = height or size
            if size != height and len(rows) > 1:
                raise RowError(f"{entry}: {edge.height():.3f} um high, and the rows are {height * DBU:.3f} um")

            # flipped rows put the cell's top edge on the row's bottom rail
            if number % 2:
                trans = db.Trans(db.Trans.M0, db.Vector(x - left, (number + 1) * height + bottom))
            else:
                trans = db.Trans(db.Vector(x - left, number * height - bottom))
            block.insert(db.CellInstArray(copies[entry].cell_index(), trans))
            places.append((entry, x * DBU))
            x += round(edge.width() / DBU)
        placed.append(places)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(description="place a row of cells and write it as GDS")
    parser.add_argument("row", help="row description (TOML)")
    parser.add_argument("out", help="GDS to write")
    parser.add_argument("--gds-dir", default="build/gds", help="where the ub_ cells' GDS are")
    parser.add_argument("--kit-gds", help="the kit's cell GDS (default under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        top, entries = read_row(args.row)
        place_row(entries, args.out, args.gds_dir, top, args.kit_gds)
    except RowError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
