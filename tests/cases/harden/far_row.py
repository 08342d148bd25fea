"""Kit logic between two ub_tap_gr too far apart for HR_TAP, and the same row with ub_filltap_4 in its middle.

Each half of the logic is made at least REACH times HR_TAP's limit wide, so the transistors on
either side of the middle lie about that far from both end taps. The filltap goes into the middle
and the row grows by its four sites, so both rows hold the same kit cells in the same order.
"""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rows  # noqa: E402

RULES = Path(__file__).resolve().parents[3] / "rules" / "hardening.toml"
TAP, FILLTAP = "ub_tap_gr", "ub_filltap_4"
LOGIC = ["sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_buf_1", "sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand2_1"]
REACH = 1.25
NAMES = {"open": "far_row", "filled": "far_row_filltap"}


def tap_limit(rules=RULES):
    try:
        return float(tomllib.loads(Path(rules).read_text())["HR_TAP"]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise rows.RowError(f"{rules}: no HR_TAP max ({error})")


def half(sources, length):
    """Kit cells taken in turn from LOGIC until together they are at least length um wide."""
    cells, width = [], 0.0
    while width < length:
        name = LOGIC[len(cells) % len(LOGIC)]
        cells.append(name)
        width += rows.boundary(sources.cell(name)).width()
    return cells


def entries(gds_dir, kit=None, rules=RULES):
    """The entries of the row without and with the filltap, and the index of the middle."""
    left = half(rows.Sources(gds_dir, kit), REACH * tap_limit(rules))
    right = left[::-1]
    return {"open": [TAP, *left, *right, TAP], "filled": [TAP, *left, FILLTAP, *right, TAP]}, 1 + len(left)


def write(folder, gds_dir, kit=None, rules=RULES):
    """Both rows as GDS in folder; their paths and the left edge of every placed cell."""
    folder = Path(folder)
    made, _ = entries(gds_dir, kit, rules)
    written = {}
    for case, row in made.items():
        out = folder / f"{NAMES[case]}.gds"
        written[case] = out, rows.place_row(row, out, gds_dir, top=NAMES[case], kit=kit)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write far_row.gds and far_row_filltap.gds for HR_TAP")
    parser.add_argument("folder", help="folder to write both rows to")
    parser.add_argument("--gds-dir", default="build/gds", help="where the ub_ cells' GDS are")
    parser.add_argument("--kit-gds", help="the kit's cell GDS (default under $PDK_ROOT)")
    parser.add_argument("--rules", default=str(RULES), help="hardening rules, for HR_TAP's limit")
    args = parser.parse_args(argv)
    try:
        written = write(args.folder, args.gds_dir, args.kit_gds, args.rules)
    except rows.RowError as error:
        print(f"far_row: {error}", file=sys.stderr)
        return 1
    for out, places in written.values():
        print(f"{out}: " + ", ".join(f"{name} at {x:.2f}" for name, x in places))
    return 0


if __name__ == "__main__":
    sys.exit(main())
