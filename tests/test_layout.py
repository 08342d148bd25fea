import klayout.db as db
import pytest

from ubrik.build import generate, library
from ubrik.layout import Context
from ubrik.magic import run_magic, write_tcl

# Magic types that give each GDS layer, as the kit's Magic output rules write them
ACTIV = {"ndiff", "pdiff", "nmos", "pmos", "ndc", "pdc", "psd", "psc", "nsd", "nsc", "ptap", "ptapc", "ndiode",
         "ndiodec"}
GATPOLY = {"poly", "nmos", "pmos", "pc"}
METAL1 = {"metal1", "ndc", "pdc", "psc", "nsc", "ptapc", "pc", "ndiodec"}
LAYERS = {"Activ": ((1, 0), ACTIV), "GatPoly": ((5, 0), GATPOLY), "Metal1": ((8, 0), METAL1)}
PSD, SUBSTRATE, TEXT = (14, 0), (40, 0), (63, 0)

# cells with ties and no transistor (the antenna's diode sits in its tie ring), each drawn with the
# Substrate marker and the deck's texts
TIE_DRAWINGS = ("tap", "fill", "antenna")
TIE_CELLS = [name for name, entry in library().items() if entry["drawn"] in TIE_DRAWINGS]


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
    if not (library()[name]["drawn"] in TIE_DRAWINGS and layer == "GatPoly"):
        assert not meant.is_empty()
    assert (drawn ^ meant.merged()).is_empty(), f"{name} {layer} differs at {(drawn ^ meant).bbox()}"


@pytest.mark.parametrize("name", list(library()))
def test_no_buried_layer(built, name):
    # Magic's ntap type would write nBuLay under the whole NWell
    assert region(built[name][1], (32, 0)).is_empty()


@pytest.mark.parametrize("name", TIE_CELLS)
def test_tap_carries_substrate_marker_and_text(built, name):
    layout = built[name][1]
    marker = region(layout, (40, 0))
    ptap = region(layout, (1, 0)) & region(layout, PSD) & db.Region(db.Box(-1000, -1000, 3000, 1750))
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


def test_only_the_tie_cells_have_a_substrate_marker(built):
    assert TIE_CELLS == ["ub_tap_gr", "ub_filltap_1", "ub_filltap_2", "ub_filltap_4", "ub_antenna"]
    for name, (_, layout) in built.items():
        if name not in TIE_CELLS:
            assert region(layout, SUBSTRATE).is_empty(), name


# shapes that the GDS step adds after Magic

def test_filler_psd_is_in_the_gds(built):
    ctx = Context()
    cell, layout = built["ub_filltap_1"]
    assert [layer for layer, _ in cell.gds_only] == ["pSD"]
    box = cell.gds_only[0][1]
    band = db.Region(db.Box(box.x1, box.y1, box.x2, box.y2))
    psd = region(layout, PSD)

    # the band's pSD exactly as meant; the rest is what Magic grows around the substrate strip
    span = db.Region(db.Box(-cell.width, box.y1, 2 * cell.width, box.y2))
    assert ((psd & span) ^ band).is_empty()
    assert (psd - band).bbox().top == ctx.row.tie_half + ctx.rules.nm("pSD.c1")


def test_filler_psd_band_reaches_the_pmos_band_and_stops_below_the_well_tie(built):
    ctx = Context()
    cell, _ = built["ub_filltap_1"]
    box = cell.gds_only[0][1]
    assert box.y1 == ctx.bands.pmos_bottom - ctx.rules.nm("pSD.i")
    assert box.y2 == ctx.row.height - ctx.row.tie_half - ctx.rules.nm("pSD.d1")
    assert (box.x1, box.x2) == (-ctx.rules.nm("pSD.c1"), cell.width + ctx.rules.nm("pSD.c1"))


@pytest.mark.parametrize("name", [name for name in library() if name != "ub_filltap_1"])
def test_other_cells_have_no_gds_only_shapes(built, name):
    assert built[name][0].gds_only == []
