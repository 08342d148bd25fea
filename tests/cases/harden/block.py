"""A block of kit logic in flipped rows, tapped by ub_tap_gr and filled by the filltaps, for ubrik harden.

Every row starts and ends with ub_tap_gr and holds more of them every tap distance, half a
distance along in odd rows, so the taps form a checkerboard as a placer's tap step leaves them.
Between the taps, kit cells are taken in turn from LOGIC, starting further along in each row,
and a filltap follows every FILL_EVERY of them, where the filler step would fill the gaps that a
placer leaves. Filltaps also close every segment, so the rows have no gap and their NWell stays
one stripe. Each ub_ cell of SPARES is placed once, in the first rows.
"""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rows  # noqa: E402

ROW_SPEC = Path(__file__).resolve().parents[3] / "rules" / "row.toml"
SITE = tomllib.loads(ROW_SPEC.read_text())["site"]["width"]
TAP = "ub_tap_gr"
FILLTAPS = ["ub_filltap_1", "ub_filltap_2", "ub_filltap_4"]
SPARES = ["ub_spare_nand2", "ub_spare_aoi21", "ub_tielo", "ub_decap_4"]
LOGIC = ["sg13g2_dfrbp_1", "sg13g2_xor2_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_a21oi_1",
         "sg13g2_mux2_1", "sg13g2_nor2_1", "sg13g2_buf_1", "sg13g2_and2_1", "sg13g2_o21ai_1",
         "sg13g2_inv_2", "sg13g2_buf_4"]
FILL_EVERY = 2


def sites(sources, name):
    return round(rows.boundary(sources.cell(name)).width() / SITE)


def segment(sources, length, start, spares, logic=LOGIC):
    """Cells that fill length sites exactly: spares first, then logic from logic[start] on."""
    entries, used, taken = [], 0, 0

    def put(name):
        nonlocal used
        if used + sites(sources, name) > length:
            return False
        entries.append(name)
        used += sites(sources, name)
        return True

    while spares and put(spares[0]):
        spares.pop(0)

    # the next logic cell in turn that fits, until none does
    turn = start
    while True:
        fitting = next((index for index in range(turn, turn + len(logic)) if put(logic[index % len(logic)])), None)
        if fitting is None:
            break
        turn, taken = fitting + 1, taken + 1
        if taken % FILL_EVERY == 0:
            put(FILLTAPS[(taken // FILL_EVERY) % len(FILLTAPS)])

    # the rest with the widest filltaps that fit
    for filltap in sorted(FILLTAPS, key=lambda name: -sites(sources, name)):
        while put(filltap):
            pass
    if used != length:
        raise rows.RowError(f"{length} sites can't be filled exactly with the filltaps")
    return entries


def block_rows(count, width, tap_distance, gds_dir, kit=None, logic=LOGIC, spares=SPARES):
    """The entries of count rows, each width um long, with inner taps every tap_distance um (0 for none)."""
    sources = rows.Sources(gds_dir, kit)
    tap = sites(sources, TAP)
    length = round(width / SITE)
    step = round(tap_distance / SITE)
    if abs(width / SITE - length) > 1e-6:
        raise rows.RowError(f"a row of {width} um is no whole number of {SITE} um sites")
    if length < 2 * tap:
        raise rows.RowError(f"a row of {width} um can't hold a {TAP} at both ends")
    if count < 1 or step < 0 or 0 < step < tap:
        raise rows.RowError(f"{count} rows with a tap every {tap_distance} um: expected a row or more, "
                            f"and taps no closer than the {TAP}'s width")
    spares = list(spares)
    made = []
    for number in range(count):
        starts = [0]
        if step:
            inner = step // 2 if number % 2 else step
            starts += list(range(inner, length - 2 * tap + 1, step))
        starts.append(length - tap)
        entries = []
        for left, right in zip(starts, starts[1:]):
            entries.append(TAP)
            if right - left > tap:
                entries += segment(sources, right - left - tap, number + len(entries), spares, logic)
        entries.append(TAP)
        made.append(entries)
    return made


def write(out, count, width, tap_distance, gds_dir="build/gds", kit=None, top="block"):
    """The block as GDS at out, and the number of placed cells."""
    made = block_rows(count, width, tap_distance, gds_dir, kit)
    rows.place_rows(made, out, gds_dir, top=top, kit=kit)
    return sum(len(entries) for entries in made)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a block of flipped rows for ubrik harden")
    parser.add_argument("out", help="GDS to write")
    parser.add_argument("--rows", type=int, required=True, help="number of rows")
    parser.add_argument("--width", type=float, required=True, help="row length, um")
    parser.add_argument("--tap-distance", type=float, default=20.0,
                        help="ub_tap_gr every so many um in a row, 0 for the row ends only (default 20)")
    parser.add_argument("--gds-dir", default="build/gds", help="where the ub_ cells' GDS are")
    parser.add_argument("--kit-gds", help="the kit's cell GDS (default under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        count = write(args.out, args.rows, args.width, args.tap_distance, args.gds_dir, args.kit_gds)
    except rows.RowError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {count} cells in {args.rows} rows of {args.width} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
