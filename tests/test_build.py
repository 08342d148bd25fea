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
