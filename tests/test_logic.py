from pathlib import Path

import pytest

from ubrik.build import generate
from ubrik.cli import main
from ubrik.errors import UbrikError
from ubrik.layout import Context

CASES = Path(__file__).parent / "cases" / "logic"
LOGIC = {"drawn": "logic"}


@pytest.fixture(scope="module")
def ctx():
    return Context()


def build(ctx, case):
    return generate(case, LOGIC, ctx, CASES / f"{case}.cdl")


def activ(cell, *layers):
    boxes = cell.shapes(*layers)
    return min(box.y1 for box in boxes), max(box.y2 for box in boxes)


# nMOS band top

def test_widest_nmos_builds_at_hr_np(ctx):
    cell = build(ctx, "nand2_widest_nmos")
    _, ntop = activ(cell, "ndiff", "nmos")
    pbottom, _ = activ(cell, "pdiff", "pmos")
    assert ntop == ctx.bands.nmos_top == 1420
    assert pbottom - ntop == ctx.hardening.np_min == 1000


@pytest.mark.parametrize("case, width", [("nand2_nmos_past_band", "0.945"), ("nand2_095_087", "0.95")])
def test_nmos_past_the_guard_tap_stops_before_placement(ctx, monkeypatch, case, width):
    import ubrik.euler

    def placed(*args, **kwargs):
        raise AssertionError("placement ran before the band check")

    monkeypatch.setattr(ubrik.euler, "place", placed)
    with pytest.raises(UbrikError) as caught:
        build(ctx, case)
    message = str(caught.value)
    assert message.startswith(f"{CASES / case}.cdl:6: MN0 is {width} um wide per finger")
    assert "nmos device band of 0.94 um" in message and "substrate guard tap's top" in message


# breaks and single-row columns

@pytest.mark.parametrize("case", ["apart", "single_row_column"])
def test_breaks_and_single_row_columns_stop_by_name(ctx, case):
    with pytest.raises(UbrikError, match="diffusion gaps and single-row columns are not drawn"):
        build(ctx, case)


# rails

def test_lowercase_rails_keep_their_spelling(ctx):
    cell = build(ctx, "nand2_lower_rails")
    ports = {label.text: label.port for label in cell.labels if label.port is not None}
    assert ports == {"Y": 0, "A": 1, "B": 2, "vdd": 3, "vss": 4}


def test_other_rail_names_stop(ctx):
    with pytest.raises(UbrikError, match=r"nand2_other_rails\.cdl:2: nand2_other_rails has no port VDD or VSS"):
        build(ctx, "nand2_other_rails")


def test_lowercase_rails_through_the_command(tmp_path, capsys):
    folder = tmp_path / "cells"
    (folder / "nand2_lower_rails").mkdir(parents=True)
    (folder / "nand2_lower_rails" / "nand2_lower_rails.cdl").write_text((CASES / "nand2_lower_rails.cdl").read_text())
    (folder / "nand2_other_rails").mkdir()
    (folder / "nand2_other_rails" / "nand2_other_rails.cdl").write_text((CASES / "nand2_other_rails.cdl").read_text())
    (folder / "library.toml").write_text('[nand2_lower_rails]\ndrawn = "logic"\n\n[nand2_other_rails]\ndrawn = "logic"\n')
    arguments = ["build", "--library", str(folder / "library.toml"), "--out", str(tmp_path / "out")]
    assert main(arguments + ["nand2_lower_rails"]) == 0
    assert "label vdd c metal1" in (tmp_path / "out" / "layout" / "nand2_lower_rails.tcl").read_text()
    assert main(arguments + ["nand2_other_rails"]) == 1
    assert "has no port VDD or VSS" in capsys.readouterr().err


# sizes off the grid

def test_off_grid_width_stops_with_file_and_line(ctx):
    with pytest.raises(UbrikError, match=r"nand2_off_grid\.cdl:6: MN0: w gives 702\.5 nm, off the 5 nm layout grid"):
        build(ctx, "nand2_off_grid")
