"""Cell cases for ubrik harden, made from the committed layout scripts by Magic and klayout.db."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
# Take ubrik from this tree, whichever copy of it is installed
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ubrik.errors import UbrikError  # noqa: E402
from ubrik.magic import run_magic  # noqa: E402

LAYOUT = ROOT / "layout"
NAND2 = "ub_spare_nand2"

ACTIV, PSD, NWELL, CONT, METAL1, PR_BOUNDARY = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0), (189, 4)
GUARD_ONLY_LAYERS = [ACTIV, PSD, NWELL, CONT, METAL1, PR_BOUNDARY]

# ub_spare_nand2 as drawn, in um
NMOS_ACTIV = (0.81, 0.48, 2.13, 1.18)
NMOS_ENDS = (0.81, 1.15), (1.79, 2.13)     # diffusion left and right of the two gates
LEFT_PTAP = (0.19, 0.15, 0.49, 1.42)
LEFT_NTAP_CONTACTS = (0.26, 0.42), (2.28, 2.62, 2.96, 3.30)
LEFT_NTAP_TOP = 3.63                       # where the guard tap meets the VDD strip
CONTACT_SIZE = 0.16
PSD_GROW = 0.03                            # Magic's output rules grow pSD past P+ Activ
LEFT_EDGE_GAP = 0.19
STRETCH_AT = 0.10                          # between the left edge and the first guard tap

# single paint deletions that survived the random draw at review
SURVIVORS = {"no_nsc": ("nsc", 0.26, 2.54), "no_psc": ("psc", 0.26, 1.065)}


class CaseError(Exception):
    pass


# Magic runs

def magic(script, folder, name=None):
    script, folder = Path(script), Path(folder)
    name = name or script.stem
    return run_magic(script, folder / f"{name}.gds", folder / f"{name}.log")


def library(folder):
    return {script.stem: magic(script, folder) for script in sorted(LAYOUT.glob("*.tcl"))}


BOX_LINE = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um$")


def without_paint(text, layer, x, y):
    """The script text with the one box at lower-left (x, y) painted as layer taken out."""
    lines = text.splitlines(keepends=True)
    found = []
    for number, line in enumerate(lines[:-1]):
        match = BOX_LINE.match(line.strip())
        if not match or lines[number + 1].strip() != f"paint {layer}":
            continue
        if abs(float(match.group(1)) - x) < 1e-6 and abs(float(match.group(2)) - y) < 1e-6:
            found.append(number)
    if len(found) != 1:
        raise CaseError(f"{len(found)} '{layer}' boxes at ({x}, {y}) in the script, expected exactly one")
    del lines[found[0]:found[0] + 2]
    return "".join(lines)


def survivor(folder, case):
    layer, x, y = SURVIVORS[case]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{NAND2}_{case}.tcl"
    script.write_text(without_paint((LAYOUT / f"{NAND2}.tcl").read_text(), layer, x, y))
    return renamed(magic(script, folder), folder, script.stem)


# klayout.db edits of a flat cell

def edit(source, out, change, name=None):
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CaseError(f"{source}: {len(tops)} top cells, expected one")
    change(layout, tops[0])
    if name:
        tops[0].name = name
    layout.write(str(out))
    return Path(out)


def box(layout, x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def replace(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    texts = [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes.merged())
    for text in texts:
        cell.shapes(index).insert(text)


def expect(layout, cell, layer, *corners):
    wanted = db.Region(box(layout, *corners))
    if not (wanted - region(layout, cell, layer)).is_empty():
        raise CaseError(f"{cell.name}: layer {layer} doesn't cover {corners}; has the layout moved?")


def raise_nmos(layout, cell, pieces):
    expect(layout, cell, ACTIV, *NMOS_ACTIV)
    left, _, right, top = NMOS_ACTIV
    activ = region(layout, cell, ACTIV)
    if not (activ & db.Region(box(layout, left, top, right, top + 0.005))).is_empty():
        raise CaseError(f"{cell.name}: nMOS Activ doesn't end at y {top}")
    for (x1, x2), edge in pieces:
        if edge > top:
            activ.insert(box(layout, x1, top, x2, edge))
    replace(layout, cell, ACTIV, activ)


def np_spacing(source, folder, edge):
    """ub_spare_nand2 with its nMOS Activ top edge at edge (1.18 as drawn)."""
    name = f"{NAND2}_np{round(edge * 1000)}"
    whole = (NMOS_ACTIV[0], NMOS_ACTIV[2])
    return edit(source, Path(folder) / f"{name}.gds", lambda layout, cell: raise_nmos(layout, cell, [(whole, edge)]),
                name=name)


def np_pair(source, folder, left, right):
    """The nMOS diffusion left of the gates raised to left, right of them to right."""
    name = f"{NAND2}_np{round(left * 1000)}_{round(right * 1000)}"
    pieces = list(zip(NMOS_ENDS, (left, right)))
    return edit(source, Path(folder) / f"{name}.gds", lambda layout, cell: raise_nmos(layout, cell, pieces),
                name=name)


def narrow_ptap(source, folder, width):
    """The left ptap guard tap cut to width from its inner side, with its pSD."""
    name = f"{NAND2}_gr_width{round(width * 1000)}"
    x1, y1, x2, y2 = LEFT_PTAP

    def change(layout, cell):
        expect(layout, cell, ACTIV, *LEFT_PTAP)
        if x1 + width < x2:
            replace(layout, cell, ACTIV, region(layout, cell, ACTIV) - db.Region(box(layout, x1 + width, y1, x2, y2)))
            cut = db.Region(box(layout, x1 + width + PSD_GROW, y1 + PSD_GROW, x2 + PSD_GROW, y2 + PSD_GROW))
            replace(layout, cell, PSD, region(layout, cell, PSD) - cut)

    return edit(source, Path(folder) / f"{name}.gds", change, name=name)


def ntap_pitch(source, folder, pitch):
    """The left ntap guard tap's upper three contacts moved up, so the first two are pitch apart."""
    name = f"{NAND2}_gr_pitch{round(pitch * 1000)}"
    (x1, x2), centres = LEFT_NTAP_CONTACTS
    half = CONTACT_SIZE / 2
    shift = pitch - (centres[1] - centres[0])

    def change(layout, cell):
        contacts = region(layout, cell, CONT)
        drawn = db.Region()
        for centre in centres:
            drawn.insert(box(layout, x1, centre - half, x2, centre + half))
        if not (drawn - contacts).is_empty() or centres[-1] + shift + half > LEFT_NTAP_TOP:
            raise CaseError(f"{cell.name}: the left ntap guard tap's contacts have moved")
        upper = drawn.interacting(db.Region(box(layout, x1, centres[1] - half, x2, centres[-1] + half)))
        replace(layout, cell, CONT, (contacts - upper) + upper.moved(0, round(shift / layout.dbu)))

    return edit(source, Path(folder) / f"{name}.gds", change, name=name)


def stretch(layout, cell, cut, shift):
    """Move everything right of x = cut by shift, and draw across the gap whatever crossed the cut."""
    cut_dbu, shift_dbu = round(cut / layout.dbu), round(shift / layout.dbu)
    far = 10 ** 9
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        polygons = db.Region(shapes)
        left = polygons & db.Region(db.Box(-far, -far, cut_dbu, far))
        right = polygons & db.Region(db.Box(cut_dbu, -far, far, far))
        crossing = polygons & db.Region(db.Box(cut_dbu, -far, cut_dbu + 1, far))
        bridges = db.Region()
        for piece in crossing.each():
            bridges.insert(db.Box(cut_dbu, piece.bbox().bottom, cut_dbu + shift_dbu, piece.bbox().top))
        shapes.clear()
        shapes.insert((left + right.moved(shift_dbu, 0) + bridges).merged())
        for text in texts:
            shapes.insert(text.moved(shift_dbu, 0) if text.x >= cut_dbu else text)


def edge_gap(source, folder, gap):
    """The cell widened at its left edge, so its left guard taps lie gap from that edge."""
    name = f"{NAND2}_gr_edge{round(gap * 1000)}"

    def change(layout, cell):
        expect(layout, cell, ACTIV, *LEFT_PTAP)
        edge = region(layout, cell, PR_BOUNDARY).bbox().to_dtype(layout.dbu)
        if abs(LEFT_PTAP[0] - edge.left - LEFT_EDGE_GAP) > 1e-6:
            raise CaseError(f"{cell.name}: the left ptap guard tap is not {LEFT_EDGE_GAP} um from the edge")
        stretch(layout, cell, STRETCH_AT, gap - LEFT_EDGE_GAP)

    return edit(source, Path(folder) / f"{name}.gds", change, name=name)


def guard_only(tap, folder, name="guard_only"):
    """The guard taps, strips, rails and NWell of ub_tap_gr, in a cell that is not a ub_ cell."""
    source = db.Layout()
    source.read(str(tap))
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(name)
    for layer in GUARD_ONLY_LAYERS:
        index = source.find_layer(*layer)
        if index is None:
            raise CaseError(f"{tap}: no layer {layer}")
        cell.shapes(layout.layer(*layer)).insert(db.Region(source.top_cell().begin_shapes_rec(index)))
    out = Path(folder) / f"{name}.gds"
    layout.write(str(out))
    return out


def without_layer(source, folder, layer, label):
    name = f"{NAND2}_no_{label}"

    def change(layout, cell):
        index = layout.find_layer(*layer)
        if index is None:
            raise CaseError(f"{source}: no layer {layer} to take out")
        layout.delete_layer(index)

    return edit(source, Path(folder) / f"{name}.gds", change, name=name)


def renamed(source, folder, name):
    return edit(source, Path(folder) / f"{name}.gds", lambda layout, cell: None, name=name)


def two_tops(first, second, out):
    layout = db.Layout()
    for source in (first, second):
        other = db.Layout()
        other.read(str(source))
        top = other.top_cell()
        layout.create_cell(top.name).copy_tree(top)
    layout.write(str(out))
    return Path(out)


def truncated(source, out):
    data = Path(source).read_bytes()
    Path(out).write_bytes(data[:len(data) // 2])
    return Path(out)


# every case

def all_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = library(folder)
    nand2, tap = cases[NAND2], cases["ub_tap_gr"]
    for case in SURVIVORS:
        cases[f"{NAND2}_{case}"] = survivor(folder, case)
    made = [np_spacing(nand2, folder, edge) for edge in (1.18, 1.185)]
    made += [np_pair(nand2, folder, *tops) for tops in ((1.185, 1.19), (1.19, 1.185))]
    made += [narrow_ptap(nand2, folder, width) for width in (0.295, 0.30)]
    made += [ntap_pitch(nand2, folder, pitch) for pitch in (0.485, 0.48)]
    made += [edge_gap(nand2, folder, gap) for gap in (0.505, 0.50)]
    made += [without_layer(nand2, folder, ACTIV, "activ"), without_layer(nand2, folder, PR_BOUNDARY, "prboundary")]
    made.append(guard_only(tap, folder))
    made.append(two_tops(nand2, tap, folder / "two_tops.gds"))
    made.append(truncated(nand2, folder / "truncated.gds"))
    cases.update({path.stem: path for path in made})
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the cell cases of ubrik harden")
    parser.add_argument("out", help="folder for the GDS")
    args = parser.parse_args(argv)
    try:
        cases = all_cases(args.out)
    except (CaseError, UbrikError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    for name, path in cases.items():
        print(f"{name:40} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
