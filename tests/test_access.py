import argparse
import os
from pathlib import Path

import klayout.db as db
import pytest

from ubrik.access import (MIN_POINTS, Grid, Placement, access_command, count, enclosures, kit_tracks,
                          period, platform_placements, platform_tracks, read_macros, routing_layers, survey)
from ubrik.build import library
from ubrik.cli import main
from ubrik.errors import UbrikError
from ubrik.rules import Row, RuleTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "access"
UB_LEFS = sorted((ROOT / "lef").glob("ub_*.lef"))
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
CELL_LEF = KIT_LEF / "sg13g2_stdcell.lef"
TECH_LEF = KIT_LEF / "sg13g2_tech.lef"
KIT_CELLS = ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_dfrbp_1"]


@pytest.fixture(scope="module")
def shapes():
    return enclosures()


@pytest.fixture(scope="module")
def kit():
    return kit_tracks()


@pytest.fixture(scope="module")
def platform():
    return platform_tracks()


@pytest.fixture(scope="module")
def kit_macros():
    return {macro.name: macro for macro in read_macros(CELL_LEF)}


def macro_of(path, name=None):
    macros = read_macros(path)
    return macros[0] if name is None else next(macro for macro in macros if macro.name == name)


def pin_of(macro, name):
    return next(pin for pin in macro.pins if pin.name == name)


def counts(macro, tracks, shapes):
    return {pin.name: count(macro, pin, tracks, shapes) for pin in macro.signal_pins()}


def run(capsys, lefs, tracks="kit", cell=None, **paths):
    args = argparse.Namespace(lefs=[str(path) for path in lefs], cell=cell, tracks=tracks, **paths)
    code = access_command(args)
    return code, capsys.readouterr().out


# tracks and via

def test_kit_tracks_come_from_the_technology_lef(kit):
    assert kit.x == Grid("Metal2", 0, 480)
    assert kit.y == Grid("Metal1", 0, 420)


def test_platform_tracks_are_the_kit_pitches_swapped(kit, platform):
    assert platform.x == Grid("Metal2", 0, 420)
    assert platform.y == Grid("Metal1", 0, 480)
    assert (platform.x.pitch, platform.y.pitch) == (kit.y.pitch, kit.x.pitch)


def test_enclosure_is_the_cut_with_its_endcap_either_way(shapes):
    rules = RuleTable.load()
    long = rules.nm("V1.a") + 2 * rules.nm("V1.c1")
    short = rules.nm("V1.a") + 2 * rules.nm("V1.c")
    assert sorted((2 * half_x, 2 * half_y) for half_x, half_y in shapes) == [(short, long), (long, short)]
    assert (long, short) == (290, 210)


def test_platform_period_covers_both_grids(platform):
    row = Row.load()
    sites, rows = period(platform, row)
    assert (sites, rows) == (7, 8)
    assert (sites * row.site) % platform.x.pitch == 0
    assert (rows * row.height) % platform.y.pitch == 0

    placements = platform_placements(platform, row)
    assert len(placements) == sites * rows * 2
    for placement in placements:
        assert (placement.x, placement.y) == (placement.site * row.site, placement.row * row.height)
        assert placement.orientation in (("N", "FN") if placement.row % 2 == 0 else ("FS", "S"))


def test_kit_tracks_repeat_every_site_and_row(kit):
    # Odd rows flip, so one row of 9 Metal1 pitches comes round as two.
    assert period(kit) == (1, 2)


# via fit, on kit tracks with the cell at the origin

@pytest.mark.parametrize("name, expected", [
    ("fit_exact", 1),           # 0.21 by 0.29 um, centred on a crossing
    ("narrow_x", 0),            # 5 nm narrower in x
    ("narrow_y", 0),            # 5 nm shorter in y
    ("turned", 1),              # 0.29 by 0.21 um
    ("turned_narrow_x", 0),
    ("turned_narrow_y", 0),
    ("off_track", 0),           # 5 nm right of the Metal2 track
    ("split_ports", 1),         # the fit_exact pin as two PORTs
    ("half_port", 0),           # the lower of those PORTs alone
    ("shifted_origin", 1),      # fit_exact drawn with ORIGIN 0.1 0.2
    ("polygon_l", 2),           # a POLYGON, see the case file
])
def test_via_fit(name, expected, kit, shapes):
    macro = macro_of(CASES / "via_fit.lef", name)
    assert counts(macro, kit, shapes) == {"A": expected}


def test_power_and_ground_pins_are_skipped():
    macro = macro_of(CASES / "via_fit.lef", "fit_exact")
    assert [pin.name for pin in macro.pins] == ["A", "VDD", "VSS"]
    assert [pin.name for pin in macro.signal_pins()] == ["A"]


# least over placements

def test_least_of_two_placements_in_either_order(platform, shapes):
    macro = macro_of(CASES / "two_pins_pq.lef")
    pin = pin_of(macro, "P")
    row = Row.load()
    on_centre = Placement(0, 0, "N", 0, 0)
    one_site_on = Placement(row.site, 0, "N", 1, 0)
    assert count(macro, pin, platform, shapes, on_centre) == 1
    assert count(macro, pin, platform, shapes, one_site_on) == 0
    for order in ([on_centre, one_site_on], [one_site_on, on_centre]):
        assert survey(macro, pin, platform, shapes, order) == (0, 1, one_site_on)


@pytest.mark.parametrize("case", ["two_pins_pq.lef", "two_pins_qp.lef"])
def test_least_of_two_pins_in_either_order(case, platform, shapes):
    # P: at site 0, row 0, N both tracks pass through its centre (0.84, 1.44). Flipped to FN the
    # Metal2 tracks cross the cell at x = 1.92 - k * 0.42 um, never at 0.84, so FN is its least.
    # Q: at N the Metal2 track in its window is x = 1.26, too far from either window edge for a
    # second via with its endcap along y, so Q takes one there.
    macro = macro_of(CASES / case)
    placements = platform_placements(platform)
    results = {pin.name: survey(macro, pin, platform, shapes, placements) for pin in macro.signal_pins()}
    assert results["P"] == (0, 1, Placement(0, 0, "FN", 0, 0))
    assert results["Q"] == (1, 2, Placement(0, 0, "N", 0, 0))


def test_table_keeps_each_pin_with_its_own_least(capsys):
    tables = {}
    for case in ("two_pins_pq.lef", "two_pins_qp.lef"):
        code, out = run(capsys, [CASES / case], tracks="platform")
        assert code == 0
        rows = [line.split() for line in out.splitlines() if line.startswith("two_pins ")]
        tables[case] = sorted(rows)
    assert tables["two_pins_pq.lef"] == tables["two_pins_qp.lef"] == [
        ["two_pins", "P", "0", "1", "0", "0", "FN"],
        ["two_pins", "Q", "1", "2", "0", "0", "N"],
    ]


# kit cells on kit tracks

def test_kit_nand2_1(kit_macros, kit, shapes):
    # Counted apart from this code: A 1, B 1, Y 5.
    assert counts(kit_macros["sg13g2_nand2_1"], kit, shapes) == {"Y": 5, "A": 1, "B": 1}


# sg13g2_buf_1 pin X by hand. Metal1 is x 1.41..1.6 from y 0.55 to 3.18, widened to x 1.31 below
# y 1.29 and to x 1.3 above y 2.02. Only the Metal2 track at x = 1.44 passes through it. A via with
# its endcap along x needs x 1.295..1.585, which no part of the pin holds, so each crossing
# below is judged for the endcap along y (x 1.335..1.545, y centre -/+ 0.145).
BUF_1_X = [
    # x, y (nm), counts, why
    (1440, 840, True, "y 0.695..0.985 lies in the lower part, x 1.31..1.6"),
    (1440, 1260, False, "y 1.115..1.405 crosses 1.29, where only x 1.41..1.6 is left"),
    (1440, 1680, False, "only the strip x 1.41..1.6"),
    (1440, 2100, False, "y 1.955..2.245 reaches below 2.02, into the strip"),
    (1440, 2520, True, "y 2.375..2.665 lies in the upper part, x 1.3..1.6"),
    (1440, 2940, True, "y 2.795..3.085 ends below the top at 3.18"),
]


def check_hand_count(macro, name, table, kit, shapes):
    pin = pin_of(macro, name)
    box = pin.region.bbox()
    crossings = [(x, y) for x in kit.x.between(box.left, box.right) for y in kit.y.between(box.bottom, box.top)]
    assert crossings == [(x, y) for x, y, _, _ in table]
    for x, y, fits, why in table:
        assert pin.fits(x, y, shapes) == fits, why
    assert count(macro, pin, kit, shapes) == sum(fits for _, _, fits, _ in table)


def test_hand_count_buf_1_x(kit_macros, kit, shapes):
    check_hand_count(kit_macros["sg13g2_buf_1"], "X", BUF_1_X, kit, shapes)
    assert sum(fits for _, _, fits, _ in BUF_1_X) == 3


# orientation and offset

def invariance_cases():
    cases = [(CELL_LEF, name) for name in KIT_CELLS]
    cases += [(path, path.stem) for path in UB_LEFS]
    return cases


@pytest.mark.parametrize("path, name", invariance_cases(), ids=lambda value: getattr(value, "name", value))
def test_kit_count_ignores_orientation_and_offset(path, name, kit, shapes):
    # The site is one Metal2 pitch and the row nine Metal1 pitches, so every placement sees the
    # same tracks. The rails are kept in here to give the ub_ cells without signal pins a count.
    row = Row.load()
    macro = macro_of(path, name)
    for pin in macro.pins:
        origin = count(macro, pin, kit, shapes)
        for site in range(4):
            for row_index in range(4):
                for orientation in ("N", "FN", "FS", "S"):
                    placement = Placement(site * row.site, row_index * row.height, orientation)
                    assert count(macro, pin, kit, shapes, placement) == origin, (pin.name, placement)


PLACED = {
    "N": lambda macro, x, y: db.Trans(0, False, x, y),
    "FN": lambda macro, x, y: db.Trans(db.Trans.M90, x + macro.width, y),
    "FS": lambda macro, x, y: db.Trans(db.Trans.M0, x, y + macro.height),
    "S": lambda macro, x, y: db.Trans(db.Trans.R180, x + macro.width, y + macro.height),
}


def placed_count(macro, pin, tracks, shapes, placement):
    """Count on a placed copy of the pin, on the tracks as laid over the block."""
    region = pin.region.transformed(PLACED[placement.orientation](macro, placement.x, placement.y))
    box = region.bbox()
    found = 0
    first_x = box.left - (box.left - tracks.x.offset) % tracks.x.pitch
    first_y = box.bottom - (box.bottom - tracks.y.offset) % tracks.y.pitch
    for x in range(first_x, box.right + 1, tracks.x.pitch):
        for y in range(first_y, box.top + 1, tracks.y.pitch):
            found += any((db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - region).is_empty()
                         for half_x, half_y in shapes)
    return found


@pytest.mark.parametrize("path, name", [(CELL_LEF, "sg13g2_nand2_1"), (CELL_LEF, "sg13g2_buf_1"),
                                        (ROOT / "lef" / "ub_spare_nand2.lef", "ub_spare_nand2")],
                         ids=lambda value: getattr(value, "name", value))
def test_count_agrees_with_a_placed_copy(path, name, platform, shapes):
    macro = macro_of(path, name)
    for pin in macro.signal_pins():
        for placement in platform_placements(platform):
            assert count(macro, pin, platform, shapes, placement) == \
                placed_count(macro, pin, platform, shapes, placement), (pin.name, placement)


# command

def test_command_prints_table_and_misses(capsys):
    code, out = run(capsys, [CASES / "via_fit.lef"])
    assert code == 0
    lines = out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.split() == ["cell", "pin", "count"])
    assert lines[header + 1].split() == ["fit_exact", "A", "1"]
    misses = lines[lines.index("Pins with fewer than 2 access points:") + 1:-2]
    assert misses[0].split() == ["cell", "pin", "points", "verdict"]
    assert [line.split()[0] for line in misses[1:]] == [
        "fit_exact", "narrow_x", "narrow_y", "turned", "turned_narrow_x", "turned_narrow_y",
        "off_track", "split_ports", "half_port", "shifted_origin"]


def test_command_one_cell_on_platform_tracks(capsys):
    code, out = run(capsys, [CELL_LEF], tracks="platform", cell="sg13g2_nand2_1")
    assert code == 0
    lines = out.splitlines()
    header = lines.index(next(line for line in lines if line.startswith("cell ")))
    assert lines[header].split() == ["cell", "pin", "least", "most", "site", "row", "orient"]
    assert [line.split()[1] for line in lines[header + 1:header + 4]] == ["Y", "A", "B"]
    assert lines[header + 4] == ""


def test_cli_access_on_committed_lefs(capsys):
    assert main(["access", *map(str, UB_LEFS)]) == 0
    out = capsys.readouterr().out
    pinless = sorted(name for name, entry in library().items() if entry["drawn"] not in ("logic", "antenna"))
    assert "ub_decap_8" in pinless and "ub_filltap_1" in pinless
    assert f"No signal pins: {' '.join(pinless)}" in out
    assert out.splitlines()[-1].startswith("access: pass, all ")


def test_cli_stops_on_a_garbled_lef(capsys):
    assert main(["access", str(CASES / "rect_three_numbers.lef")]) == 1
    assert "rect_three_numbers.lef:17:" in capsys.readouterr().err


# the bar of two on the kit's tracks

def test_bar_cases_sit_either_side_of_the_bar(kit, shapes):
    found = {name: counts(macro_of(CASES / f"{name}.lef"), kit, shapes)["A"]
             for name in ("ub_two", "ub_one", "ub_zero", "kit_one")}
    assert found == {"ub_two": MIN_POINTS, "ub_one": MIN_POINTS - 1, "ub_zero": 0, "kit_one": MIN_POINTS - 1}


@pytest.mark.parametrize("names, code", [
    (["ub_two"], 0),
    (["ub_one"], 1),
    (["ub_zero"], 1),
    (["kit_one"], 0),
    (["ub_two", "ub_one"], 1),
    (["ub_one", "ub_two"], 1),
    (["ub_two", "kit_one"], 0),
])
def test_bar_on_kit_tracks(names, code, capsys):
    result, out = run(capsys, [CASES / f"{name}.lef" for name in names])
    assert result == code, out
    verdict = out.splitlines()[-1]
    assert verdict.startswith("access: FAIL" if code else "access: pass")
    for name in names:
        assert (f"{name} A" in verdict) == (name in ("ub_one", "ub_zero")), verdict


def test_bar_names_every_failing_pin(capsys):
    code, out = run(capsys, [CASES / "ub_zero.lef", CASES / "ub_two.lef", CASES / "ub_one.lef"])
    assert code == 1
    assert out.splitlines()[-1].endswith("(ub_zero A 0, ub_one A 1)")


@pytest.mark.parametrize("names", [["ub_one"], ["ub_zero", "ub_two"]])
def test_platform_tracks_are_reported_only(names, capsys):
    code, out = run(capsys, [CASES / f"{name}.lef" for name in names], tracks="platform")
    assert code == 0, out
    assert out.splitlines()[-1].startswith("access: report only")


def test_cli_bar(capsys):
    assert main(["access", str(CASES / "ub_one.lef")]) == 1
    assert main(["access", str(CASES / "ub_two.lef")]) == 0
    assert main(["access", str(CASES / "ub_one.lef"), "--tracks", "platform"]) == 0


def test_kit_cell_with_one_landing_passes(capsys):
    # sg13g2_nand2_1 has one landing on A and B
    assert main(["access", str(CELL_LEF), "--cell", "sg13g2_nand2_1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    misses = lines[lines.index("Pins with fewer than 2 access points:") + 2:-2]
    assert [line.split() for line in misses] == [["sg13g2_nand2_1", "A", "1", "reported"],
                                                 ["sg13g2_nand2_1", "B", "1", "reported"]]
    assert lines[-1] == "access: pass, no signal pin of a ub_ cell to judge"


@pytest.mark.parametrize("text", ["", "VERSION 5.8 ;\nEND LIBRARY\n"])
def test_cli_lef_without_macros_fails(text, tmp_path, capsys):
    path = tmp_path / "empty.lef"
    path.write_text(text)
    assert main(["access", str(path)]) == 1
    assert capsys.readouterr().err == f"ubrik: {path}: no MACRO in this LEF\n"


def test_cli_binary_lef_fails(tmp_path, capsys):
    path = tmp_path / "binary.lef"
    path.write_bytes(bytes(range(256)))
    assert main(["access", str(path)]) == 1
    assert capsys.readouterr().err == f"ubrik: {path}:1: holds a NUL byte, which no LEF text has\n"


def test_cli_lef_that_is_not_utf8_fails(tmp_path, capsys):
    path = tmp_path / "latin.lef"
    path.write_bytes((CASES / "ub_two.lef").read_bytes().replace(b"MACRO ub_two", b"MACRO ub_tw\xf6"))
    assert main(["access", str(path)]) == 1
    assert capsys.readouterr().err == f"ubrik: {path}:6: byte 0xf6 is not UTF-8\n"


def test_cli_missing_lef_fails(tmp_path, capsys):
    assert main(["access", str(tmp_path / "nokit.lef")]) == 1
    assert "no such LEF file" in capsys.readouterr().err


def test_macro_in_two_lefs(capsys):
    with pytest.raises(UbrikError, match=r"ub_tap_gr\.lef:6: MACRO ub_tap_gr is also in"):
        run(capsys, UB_LEFS + [ROOT / "lef" / "ub_tap_gr.lef"])


def test_unknown_cell(capsys):
    with pytest.raises(UbrikError, match="no MACRO nokit_nand2"):
        run(capsys, [CELL_LEF], cell="nokit_nand2")


# inputs that can't be read

def test_missing_lef(tmp_path):
    with pytest.raises(UbrikError, match=r"nokit\.lef: no such LEF file"):
        read_macros(tmp_path / "nokit.lef")


def test_truncated_macro():
    with pytest.raises(UbrikError, match=r"truncated_macro\.lef:6: MACRO cut_off is cut off"):
        read_macros(CASES / "truncated_macro.lef")


def test_rect_with_three_numbers():
    with pytest.raises(UbrikError, match=r"rect_three_numbers\.lef:17: RECT .* has 3 numbers, not 4"):
        read_macros(CASES / "rect_three_numbers.lef")


def test_end_of_another_name(tmp_path):
    path = tmp_path / "wrong_end.lef"
    text = (CASES / "via_fit.lef").read_text().replace("END narrow_x", "END narrow_y", 1)
    path.write_text(text)
    with pytest.raises(UbrikError, match=r"wrong_end\.lef:\d+: END narrow_y inside MACRO narrow_x"):
        read_macros(path)


def test_off_grid_value(tmp_path):
    path = tmp_path / "off_grid.lef"
    path.write_text((CASES / "via_fit.lef").read_text().replace("1.065 1.405", "1.0655 1.405", 1))
    with pytest.raises(UbrikError, match=r"1\.0655 um is off the 1 nm grid"):
        read_macros(path)


def test_tech_lef_without_metal2_pitch(tmp_path):
    lines = TECH_LEF.read_text().splitlines()
    start = lines.index("LAYER Metal2")
    pitch = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == ["PITCH"])
    path = tmp_path / "no_metal2_pitch.lef"
    path.write_text("\n".join(lines[:pitch] + lines[pitch + 1:]) + "\n")
    assert "Metal2" in routing_layers(TECH_LEF)
    with pytest.raises(UbrikError, match=rf"no_metal2_pitch\.lef:{start + 1}: routing layer Metal2 has no PITCH"):
        kit_tracks(path)


def test_lef_without_macros():
    with pytest.raises(UbrikError, match=r"sg13g2_tech\.lef: no MACRO"):
        read_macros(TECH_LEF)


def test_tech_lef_with_a_property_over_several_lines(tmp_path):
    # A quoted END Metal2 must not close the layer before its PITCH.
    text = TECH_LEF.read_text().replace(
        "LAYER Metal2\n", 'LAYER Metal2\n  PROPERTY LEF58_NOTE "\n    SPACING 0.21 ;\n    END Metal2\n  " ;\n', 1)
    path = tmp_path / "lef58.lef"
    path.write_text(text)
    def tracks(lef):
        return [(layer.name, layer.direction, layer.pitch, layer.offset) for layer in routing_layers(lef).values()]

    assert tracks(path) == tracks(TECH_LEF)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UbrikError, match="PDK_ROOT is not set"):
        kit_tracks()


def test_missing_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(UbrikError, match="FLOW_HOME is not set"):
        platform_tracks(tech_lef=TECH_LEF)


def test_track_script_without_metal2(tmp_path):
    script = Path(os.environ.get("FLOW_HOME", "")) / "platforms/ihp-sg13g2/make_tracks.tcl"
    lines = [line for line in script.read_text().splitlines() if not line.startswith("make_tracks Metal2 ")]
    path = tmp_path / "make_tracks.tcl"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(UbrikError, match=r"make_tracks\.tcl: no make_tracks line for Metal2"):
        platform_tracks(path, TECH_LEF)


def test_track_script_with_tcl_expression(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch [expr 0.48]\n")
    with pytest.raises(UbrikError, match=r"make_tracks\.tcl:1: .*Tcl substitution"):
        platform_tracks(path, TECH_LEF)


# ub_spare_nand2 as committed, counted by hand from its LEF rectangles. A landing is 0.21 um wide
# and 0.29 um tall (V) or the other way round (H), centred on the crossing.
NAND2 = {
    "A": [(960, 1680, True, "V 0.855..1.065 x 1.535..1.825 lies in the bar 0.855..1.065 x 1.535..2.245"),
          (960, 2100, True, "V 1.955..2.245 ends at the bar's top")],
    "B": [(1920, 1260, True, "V 1.815..2.025 x 1.115..1.405 starts at the bar's foot"),
          (1920, 1680, True, "V 1.535..1.825 ends at the bar's top")],
    "Y": [(960, 840, True, "V 0.695..0.985 lies in the left column, 0.53..1.13"),
          (960, 1260, False, "V reaches 1.405, the left column stops at 1.13; H starts at 0.815, left of 0.855"),
          (960, 1680, False, "no Metal1 of Y at x 0.96 above 1.13"),
          (960, 2100, False, "as above"),
          (960, 2520, False, "as above"),
          (960, 2940, False, "as above"),
          (1440, 840, True, "V 1.335..1.545 x 0.695..0.985 is covered by the tab, the trunk and the bar"),
          (1440, 1260, True, "V 1.115..1.405 lies in the bar 1.335..1.575 x 0.945..1.405"),
          (1440, 1680, False, "the strap above is 1.365..1.575, V needs 1.335 and H 1.295"),
          (1440, 2100, False, "as above"),
          (1440, 2520, False, "as above"),
          (1440, 2940, False, "as above")],
}


@pytest.mark.parametrize("name", sorted(NAND2))
def test_hand_count_ub_spare_nand2(name, kit, shapes):
    check_hand_count(macro_of(ROOT / "lef" / "ub_spare_nand2.lef"), name, NAND2[name], kit, shapes)


@pytest.mark.parametrize("path", UB_LEFS, ids=lambda path: path.stem)
def test_committed_cells_give_every_signal_pin_two_landings(path, kit, shapes):
    macro = macro_of(path)
    for pin in macro.signal_pins():
        assert count(macro, pin, kit, shapes) >= MIN_POINTS, pin.name
