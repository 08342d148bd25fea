import shutil
from pathlib import Path

import pytest

from ubrik.build import generate, library, schematic
from ubrik.errors import UbrikError
from ubrik.layout import Context
from ubrik.magic import MAGICRC, run_magic, write_tcl

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ctx():
    return Context()


# the cell list

@pytest.mark.parametrize("case, cause", [
    ("absent.toml", "can't read the cell list"),
    ("garbled.toml", "not valid TOML"),
    ("unknown_drawing.toml", "ub_odd has no known drawing"),
    ("decap_without_sites.toml", "ub_decap_4 is a decap, so it needs its sites"),
    ("fractional_sites.toml", "sites = 1.5, not a whole number"),
    ("no_cells.toml", "names no cell"),
])
def test_bad_cell_list(case, cause):
    with pytest.raises(UbrikError, match=cause):
        library(CASES / "library" / case)


def test_schematic_sits_beside_the_cell_list(tmp_path):
    assert schematic("ub_x", tmp_path / "library.toml") == tmp_path / "ub_x" / "ub_x.cdl"


# templates with a width of their own

@pytest.mark.parametrize("sites", [5, 7])
def test_decap_sites_must_give_its_gate_length(ctx, sites):
    with pytest.raises(UbrikError, match=rf"{sites} sites give \d+ nm gates, the netlist asks 800 nm"):
        generate("ub_decap_4", {"drawn": "decap", "sites": sites}, ctx)


def test_decap_at_its_own_sites_builds(ctx):
    cell = generate("ub_decap_4", library()["ub_decap_4"], ctx)
    assert cell.width == 6 * ctx.row.site


def test_tap_of_one_site_stops(ctx):
    with pytest.raises(UbrikError, match="needs at least two sites"):
        generate("ub_tap_gr", {"drawn": "tap", "sites": 1}, ctx)


# the Magic step

@pytest.fixture
def earlier(tmp_path, ctx):
    """A GDS from a clean run, to see what a failed run leaves behind."""
    script = write_tcl(generate("ub_tap_gr", library()["ub_tap_gr"], ctx), tmp_path / "ub_tap_gr.tcl")
    gds = run_magic(script, tmp_path / "gds" / "ub_tap_gr.gds", tmp_path / "ub_tap_gr.log")
    return script, gds, gds.read_bytes()


def test_missing_magic_setup_stops_before_magic(tmp_path, monkeypatch, earlier):
    script, gds, before = earlier
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(UbrikError, match=rf"{MAGICRC}: the kit's Magic setup file is missing"):
        run_magic(script, gds, tmp_path / "again.log")
    assert not (tmp_path / "again.log").exists()
    assert gds.read_bytes() == before
    assert sorted(path.name for path in gds.parent.iterdir()) == ["ub_tap_gr.gds"]


def test_failed_run_leaves_the_earlier_gds(tmp_path, earlier):
    _, gds, before = earlier
    bad = tmp_path / "ub_tap_gr_bad.tcl"
    shutil.copy(CASES / "magic" / "bad_layer.tcl", bad)
    with pytest.raises(UbrikError, match="(?i)unrecognized layer"):
        run_magic(bad, gds, tmp_path / "bad.log")
    assert gds.read_bytes() == before
    assert sorted(path.name for path in gds.parent.iterdir()) == ["ub_tap_gr.gds"]


def test_failed_first_run_leaves_no_gds(tmp_path):
    gds = tmp_path / "gds" / "bad.gds"
    with pytest.raises(UbrikError, match="(?i)unrecognized layer"):
        run_magic(CASES / "magic" / "bad_layer.tcl", gds, tmp_path / "bad.log")
    assert list(gds.parent.iterdir()) == []


def test_internal_fault_ends_in_one_line(monkeypatch, capsys):
    import ubrik.build
    from ubrik.cli import main

    def broken(path=None):
        return {}["VDD"]

    monkeypatch.setattr(ubrik.build, "library", broken)
    assert main(["build", "--out", "unused"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ubrik: internal error KeyError: 'VDD' (test_build.py:")
    assert error.count("\n") == 1


# devices the builder can't draw

BUILDER = CASES / "bands" / "builder"


@pytest.mark.parametrize("cell, line, cause", [
    ("ub_hv_nmos", 4, "MN0: model sg13_hv_nmos"),
    ("ub_hv_pmos", 3, "MP0: model sg13_hv_pmos"),
    ("ub_short_gate", 3, "MP0: l=0.1 um is under the 0.13 um minimum gate length of sg13_lv_pmos (Gat.a2)"),
    ("ub_narrow", 4, "MN0: 0.15 um wide per finger, under the 0.3 um"),
    ("ub_antenna", 5, "DD0: model dantenna is not drawn"),
    ("ub_narrow_decap", 3, "MN0: 0.3 um wide, and the decap needs 0.37 um"),
])
def test_build_names_the_card_it_cant_draw(tmp_path, capsys, cell, line, cause):
    from ubrik.cli import main

    assert main(["build", cell, "--library", str(BUILDER / "library.toml"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"ubrik: {BUILDER / cell / f'{cell}.cdl'}:{line}: {cause}")
    assert not (tmp_path / "layout").exists()


def inverter(tmp_path, pmos, nmos):
    folder = tmp_path / "ub_inverter"
    folder.mkdir(exist_ok=True)
    (folder / "ub_inverter.cdl").write_text(
        f".SUBCKT ub_inverter Y A VDD VSS\nMP0 Y A VDD VDD {pmos}\nMN0 Y A VSS VSS {nmos}\n.ENDS\n")
    return folder / "ub_inverter.cdl"


@pytest.mark.parametrize("fingers", [1, 2])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_least_contacted_finger_and_least_gate_build(ctx, tmp_path, polarity, fingers):
    rules = ctx.rules
    width = (rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")) * fingers / 1000
    length = {"nmos": rules.nm("Gat.a1"), "pmos": rules.nm("Gat.a2")}
    assert length["nmos"] == length["pmos"], "one column takes one gate length"
    widths = {"nmos": "0.70u", "pmos": "1.00u"}
    cards = {other: f"sg13_lv_{other} w={widths[other]} l={length[other] / 1000:g}u" for other in widths}
    cards[polarity] = f"sg13_lv_{polarity} w={width:g}u l={length[polarity] / 1000:g}u ng={fingers}"
    path = inverter(tmp_path, cards["pmos"], cards["nmos"])
    cell = generate("ub_inverter", {"drawn": "logic"}, ctx, path)
    channels = cell.shapes(polarity)
    assert len(channels) == fingers
    assert {(box.x2 - box.x1, box.y2 - box.y1) for box in channels} == {
        (length[polarity], rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c"))}


def decap_message(tmp_path, width, polarity="nmos"):
    folder = tmp_path / "ub_narrow_decap"
    folder.mkdir(exist_ok=True)
    text = (BUILDER / "ub_narrow_decap" / "ub_narrow_decap.cdl").read_text()
    if polarity == "pmos":
        text = text.replace("w=0.30u", "w=0.50u").replace("w=1.24u", "w=0.30u")
    (folder / "ub_narrow_decap.cdl").write_text(text.replace("w=0.30u", f"w={width / 1000:g}u"))
    try:
        generate("ub_narrow_decap", {"drawn": "decap", "sites": 6}, Context(), folder / "ub_narrow_decap.cdl")
    except UbrikError as error:
        return str(error)
    return None


@pytest.mark.parametrize("polarity, line", [("nmos", 3), ("pmos", 4)])
def test_decap_names_its_least_contacted_width(tmp_path, polarity, line):
    import re

    message = decap_message(tmp_path, 300, polarity)
    path = tmp_path / "ub_narrow_decap" / "ub_narrow_decap.cdl"
    name = {"nmos": "MN0", "pmos": "MP0"}[polarity]
    assert message.startswith(f"{path}:{line}: {name}: 0.3 um wide")
    assert "M1.b" in message
    least = round(float(re.search(r"needs (\d+\.?\d*) um", message).group(1)) * 1000)
    assert decap_message(tmp_path, least, polarity) is None
    assert decap_message(tmp_path, least - 5, polarity).startswith(f"{path}:{line}: {name}: ")
