import os
import subprocess
from pathlib import Path

import pytest

from ubrik.access import (count, enclosures, kit_tracks, platform_placements, platform_tracks,
                          read_macros, read_make_tracks, routing_layers, survey)

ROOT = Path(__file__).resolve().parent.parent
TRACKS = ROOT / "flow" / "tracks.tcl"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
TECH_LEF = KIT_LEF / "sg13g2_tech.lef"
CELL_LEF = KIT_LEF / "sg13g2_stdcell.lef"


def test_first_line_says_what_it_states():
    first = TRACKS.read_text().splitlines()[0]
    assert first.startswith("# ") and "technology LEF" in first and "ub_" in first


def test_every_routing_layer_in_lef_order():
    assert list(read_make_tracks(TRACKS)) == list(routing_layers(TECH_LEF))


@pytest.mark.parametrize("name", list(routing_layers(TECH_LEF)) if TECH_LEF.is_file() else [])
def test_pitch_and_offset_match_the_technology_lef(name):
    layer = routing_layers(TECH_LEF)[name]
    values, _ = read_make_tracks(TRACKS)[name]
    assert (values["x_pitch"], values["y_pitch"]) == layer.pitch
    assert (values["x_offset"], values["y_offset"]) == layer.offset


def test_counts_on_these_tracks_are_the_kit_counts():
    # Laid by make_tracks, the kit's tracks give one count at every placement.
    shapes = enclosures()
    kit = kit_tracks(TECH_LEF)
    flow = platform_tracks(TRACKS, TECH_LEF)
    placements = platform_placements(flow)
    macros = [macro for macro in read_macros(CELL_LEF) if macro.name in ("sg13g2_nand2_1", "sg13g2_buf_1")]
    for path in sorted((ROOT / "lef").glob("ub_*.lef")):
        macros += read_macros(path)
    for macro in macros:
        for pin in macro.pins:
            expected = count(macro, pin, kit, shapes)
            least, most, _ = survey(macro, pin, flow, shapes, placements)
            assert least == most == expected, (macro.name, pin.name)


OPENROAD_SCRIPT = """\
read_lef {tech}
read_lef {cells}
read_verilog {netlist}
link_design top
initialize_floorplan -die_area "0 0 40 40" -core_area "4.8 3.78 35.04 34.02" -site CoreSite
{tracks}
foreach grid [[ord::get_db_block] getTrackGrids] {{
  puts "grid [[$grid getTechLayer] getName] [$grid getGridPatternX 0] [$grid getGridPatternY 0]"
}}
"""


def openroad_grids(tmp_path, tracks):
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                       "  sg13g2_nand2_1 cell (.A(a), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "grids.tcl"
    script.write_text(OPENROAD_SCRIPT.format(tech=TECH_LEF, cells=CELL_LEF, netlist=netlist, tracks=tracks))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=tmp_path, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if line.startswith("grid ")]


def test_openroad_lays_the_same_grids_as_its_lef_defaults(tmp_path):
    # make_tracks with no options takes every routing layer's pitch and offset from the LEF.
    defaults = openroad_grids(tmp_path, "make_tracks")
    ours = openroad_grids(tmp_path, f"source {TRACKS}")
    assert len(defaults) == len(routing_layers(TECH_LEF))
    assert ours == defaults
