import klayout.db as db
import pytest

from ubrik.build import generate, library
from ubrik.layout import Context
from ubrik.magic import run_magic, write_tcl

# Magic types that give each GDS layer, as the kit's Magic output rules write them
ACTIV = {"ndiff", "pdiff", "nmos", "pmos", "ndc", "pdc", "psd", "psc", "nsd", "nsc", "ptap", "ptapc"}
GATPOLY = {"poly", "nmos", "pmos", "pc"}
METAL1 = {"metal1", "ndc", "pdc", "psc", "nsc", "ptapc", "pc"}
LAYERS = {"Activ": ((1, 0), ACTIV), "GatPoly": ((5, 0), GATPOLY), "Metal1": ((8, 0), METAL1)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    ctx = Context()
    cells = {}
    for name, entry in library().items():
        cell = generate(name, entry, ctx)
        script = write_tcl(cell, folder / f"{name}.tcl")
        gds = run_magic(script, folder / f"{name}.gds", folder / f"{name}.log")
        layout = db.Layout()
        layout.read(str(gds))
        cells[name] = (cell, layout)
    return cells


def region(layout, layer):
    top = layout.top_cells()[0]
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("name", list(library()))
@pytest.mark.parametrize("layer", list(LAYERS))
def test_gds_matches_builder(built, name, layer):
    cell, layout = built[name]
    gds_layer, types = LAYERS[layer]
    meant = db.Region()
    for box in cell.boxes:
        if box.layer in types:
            meant.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    drawn = region(layout, gds_layer)
    if not (name == "ub_tap_gr" and layer == "GatPoly"):
        assert not meant.is_empty()
    assert (drawn ^ meant.merged()).is_empty(), f"{name} {layer} differs at {(drawn ^ meant).bbox()}"


@pytest.mark.parametrize("name", list(library()))
def test_no_buried_layer(built, name):
    # Magic's ntap type would write nBuLay under the whole NWell
    assert region(built[name][1], (32, 0)).is_empty()


def test_tap_carries_substrate_marker_and_text(built):
    layout = built["ub_tap_gr"][1]
    marker = region(layout, (40, 0))
    ptap = region(layout, (1, 0)) & db.Region(db.Box(-1000, -1000, 2000, 1750))
    assert (ptap - marker).is_empty()
    texts = {shape.text.string: shape.text.trans.disp
             for shape in layout.top_cells()[0].shapes(layout.find_layer(63, 0)).each()}
    assert sorted(texts) == ["sub!", "well"]

    # the deck's ptap1 needs sub! over the marker, its ntap1 a well text inside the NWell
    def inside(layer, point):
        return not region(layout, layer).interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                                                       point.x + 1, point.y + 1))).is_empty()
    assert inside((40, 0), texts["sub!"]) and not inside((31, 0), texts["sub!"])
    assert inside((31, 0), texts["well"])


def test_only_the_tap_has_a_substrate_marker(built):
    for name, (_, layout) in built.items():
        if name != "ub_tap_gr":
            assert region(layout, (40, 0)).is_empty(), name
