import os
import subprocess
from pathlib import Path

import pytest

from ubrik.access import Placement, enclosures, kit_tracks
from ubrik.blockaccess import (LEF_DIR, NAMED, Component, Count, block_tracks, count_block, default_kit_lef,
                               masters, read_def, verdict)
from ubrik.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_access"
ACCESS_CASES = ROOT / "tests" / "cases" / "access"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
TECH_LEF = KIT_LEF / "sg13g2_tech.lef"
ROWS = (CASES / "rows.def").read_text()

NAND2 = {"A": 1, "B": 1, "Y": 5}
SPARE_NAND2 = {"A": 2, "B": 2, "Y": 3}


def counts_of(path, lef_dir=LEF_DIR):
    design = read_def(path)
    library = masters(design, lef_dir, [default_kit_lef()])
    found = count_block(design, library, block_tracks(design, TECH_LEF), kit_tracks(TECH_LEF), enclosures())
    return {(entry.component.name, entry.pin): entry.points for entry in found}


def run(capsys, path, *options):
    code = main(["block-access", str(path), *options])
    out, err = capsys.readouterr()
    return code, out, err


def written(tmp_path, text, name="block.def"):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(tmp_path, old, new):
    assert ROWS.count(old) >= 1, old
    return written(tmp_path, ROWS.replace(old, new, 1))


# hand counts

def test_both_rows_give_the_hand_counts():
    found = counts_of(CASES / "rows.def")
    expected = {}
    for name, pins in (("kit_n", NAND2), ("kit_fs", NAND2), ("spare_n", SPARE_NAND2), ("spare_fs", SPARE_NAND2)):
        expected.update({(name, pin): points for pin, points in pins.items()})
    # power pins, and the tap and filltap with no signal pin, are not counted
    assert found == expected


def test_rows_pass_with_kit_pins_reported(capsys):
    code, out, _ = run(capsys, CASES / "rows.def")
    assert code == 0
    misses = out.split("Pins with fewer than 2 access points:")[1].splitlines()
    listed = [line.split() for line in misses if "outside the library" in line]
    assert sorted(words[:4] for words in listed) == [["kit_fs", "sg13g2_nand2_1", "A", "1"],
                                                      ["kit_fs", "sg13g2_nand2_1", "B", "1"],
                                                      ["kit_n", "sg13g2_nand2_1", "A", "1"],
                                                      ["kit_n", "sg13g2_nand2_1", "B", "1"]]
    assert out.count("agrees") == 6 and "differs" not in out
    assert out.rstrip().endswith("4 of 6 kit pins short of 2, reported")


def test_flipped_row_meets_the_tracks_elsewhere():
    found = counts_of(CASES / "flipped.def")
    assert found["kit_n", "A"] == 1
    assert found["kit_fs", "A"] == 0


def test_the_tracks_come_from_the_def(capsys):
    # Only the tracks differ from rows.def.
    found = counts_of(CASES / "platform_tracks.def")
    assert found["spare_n", "A"] == found["spare_fs", "A"] == 0
    code, out, _ = run(capsys, CASES / "platform_tracks.def")
    assert code == 1
    assert "Metal2 at x = 0.42 + k * 0.42 um" in out
    assert "6 of 6 signal pins of ub_ cells" in out


# verdicts

def test_a_spare_off_the_site_grid_fails(capsys):
    code, out, _ = run(capsys, CASES / "off_site.def")
    assert code == 1
    assert "spare_on" not in out.splitlines()[-1]
    assert "spare_off A 0 against 2" in out.splitlines()[-1]


def test_a_disagreement_above_the_bar_fails(capsys):
    code, out, _ = run(capsys, CASES / "off_site_wide.def", "--lef-dir", str(CASES / "lef"))
    assert code == 1
    assert "Pins with fewer than 2 access points:\n  none" in out
    assert out.splitlines()[-1].endswith("(wide_off A 2 against 4)")


@pytest.mark.parametrize("cell, code", [("ub_two", 0), ("ub_one", 1)])
def test_the_bar_of_two(capsys, cell, code):
    result, out, _ = run(capsys, CASES / f"{cell}.def", "--lef-dir", str(ACCESS_CASES))
    assert result == code
    assert ("pin_bar A 1" in out) == (code == 1)


@pytest.mark.parametrize("old, new, code", [
    ("TRACKS Y 420 DO 35", "TRACKS Y 420 DO 13", 0),
    ("TRACKS Y 420 DO 35", "TRACKS Y 420 DO 12", 1),
    ("TRACKS Y 420 DO 35", "TRACKS Y 5040 DO 5", 0),
    ("TRACKS Y 420 DO 35", "TRACKS Y 5460 DO 5", 1),
])
def test_the_track_pattern_ends(capsys, tmp_path, old, new, code):
    # ub_two's landings are on the tracks at 5.04 and 5.46 um.
    path = written(tmp_path, (CASES / "ub_two.def").read_text().replace(old, new))
    assert run(capsys, path, "--lef-dir", str(ACCESS_CASES))[0] == code


@pytest.mark.parametrize("order", [("1920", "3840"), ("3840", "1920")])
def test_least_and_most_in_either_order(capsys, tmp_path, order):
    # The instance at 3.88 um is 40 nm off the site grid, where Y has no landing.
    placed = [f"    - kit_{index} sg13g2_nand2_1 + PLACED ( {x if x == '1920' else '3880'} 3780 ) N ;"
              for index, x in enumerate(order)]
    text = (CASES / "ub_two.def").read_text().replace("COMPONENTS 1 ;", "COMPONENTS 2 ;")
    text = text.replace("    - pin_bar ub_two + FIXED ( 1920 3780 ) N ;", "\n".join(placed))
    code, out, _ = run(capsys, written(tmp_path, text))
    assert code == 0
    assert ["sg13g2_nand2_1", "Y", "2", "0", "5", "1"] in [line.split() for line in out.splitlines()]


def test_finer_database_units_give_the_same_counts(tmp_path):
    text = (CASES / "ub_two.def").read_text()
    for old, new in (("MICRONS 1000", "MICRONS 2000"), ("420 DO 35 STEP 420", "840 DO 35 STEP 840"),
                     ("480 DO 41 STEP 480", "960 DO 41 STEP 960"), ("( 1920 3780 )", "( 3840 7560 )")):
        text = text.replace(old, new)
    assert counts_of(written(tmp_path, text), ACCESS_CASES) == {("pin_bar", "A"): 2}


def test_half_a_nanometre_fails(capsys, tmp_path):
    text = (CASES / "ub_two.def").read_text().replace("MICRONS 1000", "MICRONS 2000")
    code, _, err = run(capsys, written(tmp_path, text.replace("( 1920 3780 )", "( 3841 7560 )")))
    assert code == 1 and "3841 at 2000 units per um is off the 1 nm grid" in err


# inputs that can't be counted

@pytest.mark.parametrize("old, new, message", [
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "a coordinate comes before UNITS"),
    ("COMPONENTS 6 ;", "COMPONENTS 7 ;", "COMPONENTS 7 holds 6 components"),
    ("( 1920 3780 ) N ;", "( 1920 3780 ) E ;", "component kit_n is placed E"),
    ("+ PLACED ( 1920 3780 ) N ;", "+ UNPLACED ;", "component kit_n (sg13g2_nand2_1) is not placed"),
    ("+ PLACED ( 1920 3780 ) N ;", "+ PLACED ( 1920 3780 N ;", "PLACED of component kit_n is not"),
    ("( 1920 3780 ) N ;", "( 1920 37.8 ) N ;", "'37.8' is not a whole number"),
    ("- kit_fs", "- kit_n", "component kit_n is also on line"),
    ("+ PLACED ( 1920 3780 ) N ;", "+ PLACED ( 1920 3780 ) N + ;", "ends in '+'"),
    ("TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;", "", "no TRACKS X pattern for Metal2"),
    ("TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;",
     "TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;\nTRACKS Y 210 DO 35 STEP 420 LAYER Metal1 ;",
     "a second TRACKS Y pattern for Metal1"),
    ("TRACKS Y 420 DO 35 STEP 420", "TRACKS Y 420 DO 35 STEP 0", "STEP 0 is not positive"),
    ("TRACKS Y 420 DO 35 STEP 420", "TRACKS Y 420 DO 0 STEP 420", "DO 0 is not a positive"),
    ("END COMPONENTS", "END COMPONENT", "END COMPONENT inside the COMPONENTS section"),
    ("sg13g2_nand2_1 + PLACED ( 1920 3780 )", "sg13g2_nocell + PLACED ( 1920 3780 )",
     "component kit_n places sg13g2_nocell, which no kit LEF holds"),
])
def test_garbled_def_fails(capsys, tmp_path, old, new, message):
    code, _, err = run(capsys, changed(tmp_path, old, new))
    assert code == 1
    assert message in err


def test_a_truncated_def_fails(capsys):
    code, _, err = run(capsys, CASES / "truncated.def")
    assert code == 1
    assert "truncated.def:21: the COMPONENTS section is cut off, the file ends at line 27" in err


def test_a_cut_anywhere_fails(capsys, tmp_path):
    lines = ROWS.splitlines(keepends=True)
    for end in range(len(lines)):
        code, _, err = run(capsys, written(tmp_path, "".join(lines[:end])))
        assert code == 1, (end, err)


def test_no_components_fails(capsys, tmp_path):
    text = (CASES / "ub_two.def").read_text()
    text = text.replace("COMPONENTS 1 ;", "COMPONENTS 0 ;").replace("    - pin_bar ub_two + FIXED ( 1920 3780 ) N ;\n", "")
    code, _, err = run(capsys, written(tmp_path, text))
    assert code == 1 and "COMPONENTS is empty" in err
    code, _, err = run(capsys, written(tmp_path, text.split("COMPONENTS")[0] + "END DESIGN\n"))
    assert code == 1 and "no COMPONENTS section" in err


def test_a_database_is_not_a_def(capsys, tmp_path):
    path = tmp_path / "6_final.odb"
    path.write_bytes(b"\x1f\x8b\x08\x00" + bytes(range(256)))
    code, _, err = run(capsys, path)
    assert code == 1
    assert "6_final.odb:1: holds a NUL byte, which no DEF text has" in err


@pytest.mark.parametrize("name, message", [("absent.def", "no such DEF file"), (".", "can't read the DEF file")])
def test_an_unreadable_def_fails(capsys, tmp_path, name, message):
    code, _, err = run(capsys, tmp_path / name)
    assert code == 1 and message in err


def test_a_missing_lef_fails(capsys):
    code, _, err = run(capsys, CASES / "missing_lef.def")
    assert code == 1
    assert f"missing_lef.def:9: component lost places ub_nocell, and {LEF_DIR / 'ub_nocell.lef'} is missing" in err


def test_a_lef_without_its_macro_fails(capsys, tmp_path):
    (tmp_path / "ub_two.lef").write_text((ACCESS_CASES / "ub_one.lef").read_text())
    code, _, err = run(capsys, CASES / "ub_two.def", "--lef-dir", str(tmp_path))
    assert code == 1 and "has no MACRO ub_two" in err


# OpenROAD's own DEF

OPENROAD_SCRIPT = """\
read_lef {tech}
read_lef {cells}
read_lef {spare}
read_verilog {netlist}
link_design top
initialize_floorplan -die_area "0 0 20.16 15.12" -core_area "0.96 3.78 19.2 11.34" -site CoreSite
source {tracks}
set block [ord::get_db_block]
foreach {{name x y orient}} {{kit_n 1920 3780 R0 spare_n 4800 3780 R0 kit_fs 1920 7560 MX spare_fs 4800 7560 MX}} {{
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
}}
write_def {out}
"""


def test_openroad_def_gives_the_hand_counts(tmp_path):
    netlist = written(tmp_path, "module top (a, b, y, z);\n  input a, b;\n  output y, z;\n"
                                "  sg13g2_nand2_1 kit_n (.A(a), .B(b), .Y(y));\n"
                                "  sg13g2_nand2_1 kit_fs (.A(a), .B(b));\n"
                                "  ub_spare_nand2 spare_n (.A(a), .B(b), .Y(z));\n"
                                "  ub_spare_nand2 spare_fs (.A(a), .B(b));\nendmodule\n", "top.v")
    out = tmp_path / "top.def"
    script = written(tmp_path, OPENROAD_SCRIPT.format(
        tech=TECH_LEF, cells=KIT_LEF / "sg13g2_stdcell.lef", spare=LEF_DIR / "ub_spare_nand2.lef",
        netlist=netlist, tracks=ROOT / "flow" / "tracks.tcl", out=out), "write.tcl")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=tmp_path, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    assert " FS ;" in out.read_text()
    assert counts_of(out) == counts_of(CASES / "rows.def")


@pytest.mark.parametrize("short, more", [(10, None), (11, "and 1 more)")])
def test_the_closing_line_names_ten(short, more):
    placed = Component("spare", "ub_spare_nand2", 1, Placement(0, 0))
    counts = [Count(placed, f"P{index}", 1, 1) for index in range(short)]
    line, code = verdict(counts)
    assert code == 1
    assert line.count(" 1,") + line.count(" 1 and") + line.count(" 1)") == min(short, NAMED)
    assert (more is None and "more" not in line) or line.endswith(more)
