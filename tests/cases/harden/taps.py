"""Cases of the welltap cell for ubrik harden's guard-tap check, from the committed ub_tap_gr script.

Every case keeps the cell name ub_tap_gr, so the check finds its class in the cell list.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cells  # noqa: E402
from cells import ACTIV, CONT, CaseError, box, edit, expect, region, replace  # noqa: E402
from ubrik.errors import UbrikError  # noqa: E402

TAP = "ub_tap_gr"
SCRIPT = cells.LAYOUT / f"{TAP}.tcl"

# ub_tap_gr as drawn, in um: guard tap Activ, the lower-left y of each contact, and the contact column
GUARDS = {"ptap": (0.19, 0.15, 0.77, 1.42), "ntap": (0.19, 1.99, 0.77, 3.63)}
CONTACTS = {"ptap": (0.385, 0.725, 1.065), "ntap": (2.2, 2.54, 2.88, 3.22)}
PAINT = {"ptap": ("ptap", "ptapc"), "ntap": ("nsd", "nsc")}
COLUMN = (0.40, 0.56)
CONTACT_SIZE = 0.16
NARROW_LEFT = 0.335                 # a narrowed guard tap starts here and still holds the contact column
STRIP_EDGE = {"ptap": 0.15, "ntap": 3.63}


# from the script, through Magic

def scripted(folder, case, removals):
    """The tap cell drawn by its script with the listed (layer, x, y) boxes taken out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = SCRIPT.read_text()
    for layer, x, y in removals:
        text = cells.without_paint(text, layer, x, y)
    script = folder / f"{TAP}_{case}.tcl"
    script.write_text(text)
    return cells.magic(script, folder)


def without_contact(folder, kind, y):
    return scripted(folder, f"no_{PAINT[kind][1]}_{round(y * 1000)}", [(PAINT[kind][1], COLUMN[0], y)])


def without_guard(folder, kind):
    """The guard tap of one well taken out with its contacts; the rail strips stay."""
    diffusion, contact = PAINT[kind]
    x1, y1, _, _ = GUARDS[kind]
    removals = [(diffusion, x1, y1)] + [(contact, COLUMN[0], y) for y in CONTACTS[kind]]
    return scripted(folder, f"no_{kind}_guard", removals)


# klayout.db edits of the built cell

def contacts(layout, kind):
    shapes = db.Region()
    for y in CONTACTS[kind]:
        shapes.insert(box(layout, COLUMN[0], y, COLUMN[1], y + CONTACT_SIZE))
    return shapes


def check_drawn(layout, cell, kind):
    expect(layout, cell, ACTIV, *GUARDS[kind])
    if not (contacts(layout, kind) - region(layout, cell, CONT)).is_empty():
        raise CaseError(f"{cell.name}: the {kind} guard tap's contacts have moved")


def cut(layout, cell, kind, keep):
    """Cut the guard tap down to keep, and drop the contacts left outside it."""
    check_drawn(layout, cell, kind)
    guard = db.Region(box(layout, *GUARDS[kind]))
    kept = db.Region(box(layout, *keep))
    replace(layout, cell, ACTIV, region(layout, cell, ACTIV) - (guard - kept))
    drawn = contacts(layout, kind)
    replace(layout, cell, CONT, region(layout, cell, CONT) - drawn + drawn.inside(kept))


def narrow(kind, width):
    _, y1, _, y2 = GUARDS[kind]
    return lambda layout, cell: cut(layout, cell, kind, (NARROW_LEFT, y1, NARROW_LEFT + width, y2))


def short(kind, reach):
    x1, y1, x2, y2 = GUARDS[kind]
    keep = (x1, y1, x2, y1 + reach) if kind == "ptap" else (x1, y2 - reach, x2, y2)
    return lambda layout, cell: cut(layout, cell, kind, keep)


def lift(kind, gap):
    """The guard tap cut off its rail strip by gap."""
    x1, y1, x2, y2 = GUARDS[kind]
    keep = (x1, y1 + gap, x2, y2) if kind == "ptap" else (x1, y1, x2, y2 - gap)
    return lambda layout, cell: cut(layout, cell, kind, keep)


def spread(kind, pitch):
    """The contact farthest from the rail strip moved away from it, so its neighbour is pitch away."""
    ordered = sorted(CONTACTS[kind], key=lambda y: abs(y + CONTACT_SIZE / 2 - STRIP_EDGE[kind]))
    last, before = ordered[-1], ordered[-2]
    shift = (pitch - abs(last - before)) * (1 if kind == "ptap" else -1)

    def change(layout, cell):
        check_drawn(layout, cell, kind)
        moved = db.Region(box(layout, COLUMN[0], last, COLUMN[1], last + CONTACT_SIZE))
        shifted = moved.moved(0, round(shift / layout.dbu))
        if not (shifted - db.Region(box(layout, *GUARDS[kind]))).is_empty():
            raise CaseError(f"{cell.name}: a pitch of {pitch} um takes the contact off the {kind} guard tap")
        replace(layout, cell, CONT, region(layout, cell, CONT) - moved + shifted)

    return change


def edited(tap, folder, case, *changes):
    """The built tap cell with the changes made, written as ub_tap_gr_<case>.gds."""
    def change(layout, cell):
        for each in changes:
            each(layout, cell)

    return edit(tap, Path(folder) / f"{TAP}_{case}.gds", change)


# every case

def limit_cases(tap, folder):
    """Each condition of the guard-tap definition one grid step past its limit and on it."""
    made = {}
    for kind in GUARDS:
        for width in (0.295, 0.30):
            made[f"{kind}_width{round(width * 1000)}"] = edited(tap, folder, f"{kind}_width{round(width * 1000)}",
                                                                narrow(kind, width))
        for reach in (0.995, 1.00):
            made[f"{kind}_reach{round(reach * 1000)}"] = edited(tap, folder, f"{kind}_reach{round(reach * 1000)}",
                                                                short(kind, reach))
        for pitch in (0.485, 0.48):
            made[f"{kind}_pitch{round(pitch * 1000)}"] = edited(tap, folder, f"{kind}_pitch{round(pitch * 1000)}",
                                                                spread(kind, pitch))
    return made


def all_cases(folder):
    folder = Path(folder)
    tap = cells.magic(SCRIPT, folder)
    made = {TAP: tap, "no_nsc": without_contact(folder, "ntap", 2.54)}
    made.update({f"no_{kind}_guard": without_guard(folder, kind) for kind in GUARDS})
    made.update(limit_cases(tap, folder))
    made.update({f"{kind}_lifted": edited(tap, folder, f"{kind}_lifted", lift(kind, 0.05)) for kind in GUARDS})
    made["width290_pitch485"] = edited(tap, folder, "width290_pitch485", narrow("ptap", 0.29), spread("ntap", 0.485))
    made["width295_pitch490"] = edited(tap, folder, "width295_pitch490", narrow("ptap", 0.295), spread("ntap", 0.49))
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the welltap cases of ubrik harden")
    parser.add_argument("out", help="folder for the GDS")
    args = parser.parse_args(argv)
    try:
        made = all_cases(args.out)
    except (CaseError, UbrikError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for name, path in made.items():
        print(f"{name:24} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
