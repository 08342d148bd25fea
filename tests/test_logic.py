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


# columns of one row, fingers of one gate

def test_single_row_column_shares_the_gate_poly(ctx):
    cell = build(ctx, "single_row_column")
    assert len([box for box in cell.shapes("pc")]) == 1
    nmos = [box for box in cell.shapes("nmos")]
    pmos = [box for box in cell.shapes("pmos")]
    assert len(nmos) == 2 and len(pmos) == 1


@pytest.mark.xfail(strict=True, reason="the layout search passes CELL_LIMIT before it finds a layout; every "
                                        "variant runs out of attempts at seven sites after about 1.3 million "
                                        "shape options, and the first attempt at eight sites draws it")
def test_breaks_in_both_rows_build(ctx, record_property):
    record_property("note", "listed miss: tests/cases/logic/apart.cdl (breaks in both rows) passes the "
                            "builder's CELL_LIMIT before a layout is found")
    cell = build(ctx, "apart")
    assert len(cell.shapes("ndiff")) == 2 and len(cell.shapes("pdiff")) == 2


def test_a_search_past_its_limit_stops_by_name(ctx, monkeypatch):
    import ubrik.logic

    monkeypatch.setattr(ubrik.logic, "SEARCH_LIMIT", 500)
    monkeypatch.setattr(ubrik.logic, "CELL_LIMIT", 2000)
    with pytest.raises(UbrikError, match=r"apart\.cdl: apart: the layout search passed CELL_LIMIT, 2000 shape options"):
        build(ctx, "apart")


def logged_draws(monkeypatch):
    """Every layout attempt as its plan, the shape options spent so far and its outcome."""
    import ubrik.logic

    drawn = []
    draw = ubrik.logic.Plan.draw

    def logged(plan, *args):
        try:
            cell = draw(plan, *args)
        except ubrik.logic.RoutingFailure as error:
            drawn.append((plan, plan.spent[0], str(error)))
            raise
        drawn.append((plan, plan.spent[0], "drawn"))
        return cell

    monkeypatch.setattr(ubrik.logic.Plan, "draw", logged)
    return drawn


def test_a_late_variant_is_reached_when_earlier_ones_use_their_whole_search(ctx, monkeypatch):
    import ubrik.logic

    # Each of the first five variants fails at SEARCH_LIMIT on its first attempt, and the first
    # two together pass CELL_LIMIT. Drawn one variant after the other, the first alone would
    # pass it before the sixth is tried.
    monkeypatch.setattr(ubrik.logic, "SEARCH_LIMIT", 500)
    monkeypatch.setattr(ubrik.logic, "CELL_LIMIT", 1000)
    drawn = logged_draws(monkeypatch)
    cell = build(ctx, "late_order")
    assert cell.width == 7 * ctx.row.site
    assert "another column order" in cell.note
    assert len({plan for plan, _, _ in drawn}) == 6
    assert [outcome for _, _, outcome in drawn] == ["the shape search passed 500 tries"] * 5 + ["drawn"]


def test_cell_limit_ends_the_search_between_rounds(ctx, monkeypatch):
    import ubrik.logic

    monkeypatch.setattr(ubrik.logic, "SEARCH_LIMIT", 500)
    drawn = logged_draws(monkeypatch)
    rounds = {}
    # the first round's shape options, then one fewer and exactly as many
    for case in ("none", "just under", "at"):
        limit = 0 if case == "none" else rounds["none"][-1][1] - (case == "just under")
        monkeypatch.setattr(ubrik.logic, "CELL_LIMIT", limit)
        with pytest.raises(UbrikError, match=rf"apart: the layout search passed CELL_LIMIT, {limit} shape options"):
            build(ctx, "apart")
        rounds[case] = list(drawn)
        drawn.clear()
    plans = {plan for plan, _, _ in rounds["none"]}
    assert len(rounds["none"]) == len(plans) > 1
    assert len(rounds["just under"]) == len(plans)
    assert len(rounds["at"]) > len(plans)


# signal pins

def pin_points(cell, net):
    import klayout.db as db
    from ubrik.access import enclosures, kit_tracks

    region = db.Region()
    for box in cell.shapes("metal1"):
        if box.net == net:
            region.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    region.merge()
    tracks, count = kit_tracks(), 0
    box = region.bbox()
    for x in tracks.x.between(box.left, box.right):
        for y in tracks.y.between(box.bottom, box.top):
            count += any((db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - region).is_empty()
                         for half_x, half_y in enclosures())
    return count


@pytest.mark.parametrize("case", ["nand2_widest_nmos", "nand2_lower_rails", "single_row_column"])
def test_every_signal_pin_has_two_landings(ctx, case):
    cell = build(ctx, case)
    ports = [label.text for label in cell.labels if label.port is not None and label.text.upper() not in ("VDD", "VSS")]
    assert ports
    for port in ports:
        assert pin_points(cell, port) >= 2, port


def test_pins_that_cannot_reach_two_landings_stop_by_name(ctx, monkeypatch):
    import ubrik.logic

    # The search's own orientation of the NAND2 needs seven sites; held to six, its pins can't fit.
    monkeypatch.setattr(ubrik.logic, "variants", lambda symbolic: [symbolic])
    monkeypatch.setattr(ubrik.logic, "EXTRA_SITES", 0)
    with pytest.raises(UbrikError, match=r"nand2_widest_nmos: no Metal1 routing with 2 access points on every "
                                         r"signal pin up to 6 sites"):
        build(ctx, "nand2_widest_nmos")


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


@pytest.mark.parametrize("name", ["ub_tielo", "ub_tiehi"])
def test_tie_cell_wires_each_gate_from_its_diffusion(name):
    import klayout.db as db
    from ubrik.build import library

    ctx = Context()
    cell = generate(name, library()[name], ctx)
    assert cell.width == 7 * ctx.row.site
    for net in ("net1", "net2", "net3"):
        metal = db.Region([db.Box(box.x1, box.y1, box.x2, box.y2) for box in cell.shapes("metal1") if box.net == net])
        contacts = {layer: [box for box in cell.shapes(layer) if box.net == net] for layer in ("pc", "ndc", "pdc")}
        assert len(contacts["pc"]) == 1, net
        assert contacts["ndc"] or contacts["pdc"], net
        # one piece of Metal1 holds the poly contact and the diffusion contacts
        assert metal.merged().count() == 1, net
        for box in contacts["pc"] + contacts["ndc"] + contacts["pdc"]:
            assert (db.Region(db.Box(box.x1, box.y1, box.x2, box.y2)) - metal).is_empty(), net
    assert not any(box.layer.startswith("metal2") for box in cell.boxes)


@pytest.mark.parametrize("turned_first", [False, True])
def test_the_narrower_of_two_orders_wins_in_either_order(ctx, monkeypatch, turned_first):
    import ubrik.logic

    # The search's own NAND2 orientation needs seven sites and the turned one six.
    found = ubrik.logic.variants
    monkeypatch.setattr(ubrik.logic, "variants",
                        lambda symbolic: found(symbolic)[::-1] if turned_first else found(symbolic))
    cell = build(ctx, "nand2_widest_nmos")
    assert cell.width == 6 * ctx.row.site
    assert "diffusion turned" in cell.note
