"""A row that names a kit cell as a ub_ cell, for ubrik harden's scopes.

my_row places ub_tap_gr, a copy of the kit's sg13g2_inv_1 named ub_kit_inv_1, and ub_tap_gr. The
kit inverter keeps its nMOS 0.745 um from its pMOS, so HR_NP fails in block scope.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rows  # noqa: E402

KIT_CELL = "sg13g2_inv_1"
COPY = "ub_kit_inv_1"
ROW = ["ub_tap_gr", COPY, "ub_tap_gr"]


def kit_copy(folder, source=KIT_CELL, name=COPY, kit=None):
    """The kit cell, its hierarchy included, under a new name in folder/<name>.gds."""
    sources = rows.Sources(folder, kit)
    original = sources.cell(source)
    layout = db.Layout()
    layout.dbu = original.layout().dbu
    layout.create_cell(name).copy_tree(original)
    out = Path(folder) / f"{name}.gds"
    layout.write(str(out))
    return out


def my_row(folder, kit=None):
    """my_row.gds in folder, which must hold ub_tap_gr.gds."""
    kit_copy(folder, kit=kit)
    out = Path(folder) / "my_row.gds"
    rows.place_row(ROW, out, folder, top="my_row", kit=kit)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write my_row.gds for ubrik harden's scopes")
    parser.add_argument("folder", help="folder that holds ub_tap_gr.gds, and gets the row")
    parser.add_argument("--kit-gds", help="the kit's cell GDS (default under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        print(my_row(args.folder, args.kit_gds))
    except rows.RowError as error:
        print(f"scope: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
