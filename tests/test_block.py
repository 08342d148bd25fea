import fnmatch
import importlib.util
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ubrik.errors import UbrikError

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "flow" / "block"
CONFIG = ROOT / "signoff" / "ubrik.toml"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
TECH_LEF = PLATFORM / "lef" / "sg13g2_tech.lef"
KIT_LEF = PLATFORM / "lef" / "sg13g2_stdcell.lef"
KIT_SS_LIB = PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"

spec = importlib.util.spec_from_file_location("row_cells", BLOCK / "row_cells.py")
row_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(row_cells)


def listed_cells():
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


def config_mk(name):
    match = re.search(rf"^export {name} = (.*)$", (BLOCK / "config.mk").read_text(), re.M)
    assert match, name
    return match.group(1).split()


def write_config(tmp_path, cells, extra=""):
    path = tmp_path / "ubrik.toml"
    path.write_text(f'[library]\ncells = {cells!r}\nlayout = "build/gds/{{cell}}.gds"\n'
                    f'lef = ["lef/{{cell}}.lef"]\nverilog = "verilog/{{cell}}.v"\n{extra}'.replace("'", '"'))
    return path


# kept instances

def test_one_kept_instance_of_every_listed_cell():
    kept = re.findall(r"^\s*\(\* keep \*\) (\w+) keep_(\w+) ", row_cells.spares_verilog(CONFIG), re.M)
    assert [master for master, _ in kept] == listed_cells()
    assert all(master == name for master, name in kept)


def test_the_tie_cells_drive_every_spare_input_in_turn():
    text = row_cells.spares_verilog(CONFIG)
    assert re.search(r"ub_tielo keep_ub_tielo \(\.L_LO\(tie_low\)\);", text)
    assert re.search(r"ub_tiehi keep_ub_tiehi \(\.L_HI\(tie_high\)\);", text)
    wires, used = [], set()
    for cell in listed_cells():
        model = (ROOT / "verilog" / f"{cell}.v").read_text()
        inputs = re.findall(r"^\s*input (\w+);", model, re.M)
        line = re.search(rf"^.*keep_{cell} \((.*)\);$", text, re.M).group(1)
        if cell in ("ub_tielo", "ub_tiehi"):
            continue
        found = re.findall(r"\.(\w+)\((\w+)\)", line)
        assert [name for name, _ in found] == inputs, cell
        wires += [wire for _, wire in found]
    assert wires == [("tie_low", "tie_high")[index % 2] for index in range(len(wires))]
    assert len(wires) >= 2


def test_a_list_without_the_tie_high_cell_ties_every_input_low(tmp_path):
    path = write_config(tmp_path, ["ub_tielo", "ub_spare_nand2"])
    text = row_cells.spares_verilog(path)
    assert "keep_ub_spare_nand2 (.A(tie_low), .B(tie_low));" in text


def test_cells_without_pins_have_no_connections():
    text = row_cells.spares_verilog(CONFIG)
    for cell in ("ub_tap_gr", "ub_decap_4", "ub_filltap_1", "ub_filltap_2", "ub_filltap_4"):
        assert f"{cell} keep_{cell} ();" in text


def test_a_cell_marked_as_no_row_cell_is_left_out(tmp_path):
    path = write_config(tmp_path, ["ub_tielo", "ub_spare_nand2"],
                        '[[cell]]\nname = "ub_spare_nand2"\nrow = false\n')
    assert row_cells.row_cells(path)[0] == ["ub_tielo"]


def test_a_cell_named_only_in_a_cell_table_is_kept(tmp_path):
    path = write_config(tmp_path, ["ub_tielo"], '[[cell]]\nname = "ub_spare_nand2"\n')
    assert row_cells.row_cells(path)[0] == ["ub_tielo", "ub_spare_nand2"]


def test_included_files_add_up(tmp_path):
    (tmp_path / "limits.toml").write_text('[[cell]]\nname = "ub_spare_aoi21"\n')
    path = write_config(tmp_path, ["ub_tielo"])
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n' + path.read_text())
    assert row_cells.row_cells(path)[0] == ["ub_tielo", "ub_spare_aoi21"]


def test_ports_declared_together_are_each_read(tmp_path):
    model = tmp_path / "ub_nokit_gate.v"
    model.write_text("module ub_nokit_gate (Y, A, B, VDD);\n  output Y;\n  input A, B;\n  inout VDD;\nendmodule\n")
    assert row_cells._ports(model, "ub_nokit_gate") == [("output", "Y"), ("input", "A"), ("input", "B")]
    with pytest.raises(UbrikError, match="no module ub_other"):
        row_cells._ports(model, "ub_other")


def test_a_list_without_the_tie_cell_fails(tmp_path):
    path = write_config(tmp_path, ["ub_spare_nand2", "ub_tap_gr"])
    with pytest.raises(UbrikError, match="ub_tielo, which drives the spare inputs, is not listed"):
        row_cells.spares_verilog(path)


def test_a_cell_without_its_views_fails(tmp_path):
    path = write_config(tmp_path, ["ub_tielo", "ub_nokit_cell"])
    with pytest.raises(UbrikError, match="build/gds/ub_nokit_cell.gds: ub_nokit_cell has no such layout"):
        row_cells.spares_verilog(path)


def test_an_unreadable_config_fails(tmp_path):
    path = tmp_path / "ubrik.toml"
    path.write_text("[library]\ncells = [\"ub_tielo\"\n")
    with pytest.raises(UbrikError, match="ubrik.toml: the signoff configuration file is not valid TOML"):
        row_cells.row_cells(path)
    with pytest.raises(UbrikError, match="can't read"):
        row_cells.row_cells(tmp_path / "missing.toml")


def test_a_config_without_cells_fails(tmp_path):
    path = tmp_path / "ubrik.toml"
    path.write_text('[library]\ncells = "ub_tielo"\n')
    with pytest.raises(UbrikError, match="library.cells is not a list of cell names"):
        row_cells.row_cells(path)


def test_the_command_line_names_the_fault(tmp_path):
    path = write_config(tmp_path, ["ub_spare_nand2"])
    result = subprocess.run([str(ROOT / "build/venv/bin/python"), str(BLOCK / "row_cells.py"), str(path),
                             "--verilog", str(tmp_path / "spares.v")], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("row_cells: ") and "ub_tielo" in result.stderr
    assert not (tmp_path / "spares.v").exists()


# flow settings

def test_every_listed_cell_is_dont_use():
    patterns = config_mk("DONT_USE_CELLS")
    for cell in listed_cells():
        assert any(fnmatch.fnmatchcase(cell, pattern) for pattern in patterns), cell
    assert not any(fnmatch.fnmatchcase("sg13g2_nand2_1", pattern) for pattern in patterns)


def test_fillers_are_the_spacer_cells_widest_first():
    library = tomllib.loads((ROOT / "cells" / "library.toml").read_text())
    spacers = [name for name, cell in library.items() if cell["class"] == "CORE SPACER"]
    spacers.sort(key=lambda name: -library[name]["sites"])
    assert config_mk("FILL_CELLS") == spacers


# the hooks in OpenROAD

def openroad(tmp_path, netlist, script, **environment):
    lefs = [TECH_LEF, KIT_LEF] + sorted((ROOT / "lef").glob("*.lef"))
    (tmp_path / "top.v").write_text(netlist)
    (tmp_path / "run.tcl").write_text("".join(f"read_lef {lef}\n" for lef in lefs)
                                      + f"read_verilog {tmp_path / 'top.v'}\nlink_design top\n" + script)
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                          capture_output=True, text=True, cwd=tmp_path, env=dict(os.environ, **environment),
                          stdin=subprocess.DEVNULL)


def block_netlist(leave_out=None):
    body = row_cells.spares_verilog(CONFIG).replace("module ub_spares ();", "module top ();")
    if leave_out:
        body = "\n".join(line for line in body.splitlines() if f" keep_{leave_out} " not in line)
    return body


def test_a_block_with_every_row_cell_passes(tmp_path):
    result = openroad(tmp_path, block_netlist(), f"source {BLOCK / 'post_floorplan.tcl'}\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "top holds every row cell: " + " ".join(listed_cells()) in result.stdout


@pytest.mark.parametrize("cell", listed_cells())
def test_a_block_lacking_one_row_cell_stops(tmp_path, cell):
    result = openroad(tmp_path, block_netlist(leave_out=cell), f"source {BLOCK / 'pre_floorplan.tcl'}\n")
    assert result.returncode != 0
    assert f"top has no instance of {cell}, a row cell listed in signoff/ubrik.toml" in result.stdout + result.stderr


def test_a_block_lacking_two_row_cells_names_both(tmp_path):
    netlist = block_netlist(leave_out="ub_decap_4").replace("  (* keep *) ub_spare_aoi21 ", "  // ")
    result = openroad(tmp_path, netlist, f"source {BLOCK / 'post_floorplan.tcl'}\n")
    assert result.returncode != 0
    assert ("top has no instance of ub_decap_4, ub_spare_aoi21, row cells listed in signoff/ubrik.toml"
            in result.stdout + result.stderr)


def test_dont_touch_is_cleared_for_the_power_grid_only(tmp_path):
    report = ("puts \"$label [lsort [lmap inst [[ord::get_db_block] getInsts] "
              "{expr {[$inst isDoNotTouch] ? [[$inst getMaster] getName] : [continue]}}]]\"\n")
    script = "".join(f"source {BLOCK / hook}\nset label {hook}\n{report}"
                     for hook in ("pre_floorplan.tcl", "pre_pdn.tcl", "post_pdn.tcl"))
    result = openroad(tmp_path, block_netlist(), script)
    assert result.returncode == 0, result.stdout + result.stderr
    every = " ".join(sorted(listed_cells()))
    assert f"pre_floorplan.tcl {every}\n" in result.stdout
    assert "pre_pdn.tcl \n" in result.stdout
    assert f"post_pdn.tcl {every}\n" in result.stdout


RAILS = """add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
foreach inst [[ord::get_db_block] getInsts] {
  foreach pin {VDD VSS} {
    set term [$inst findITerm $pin]
    if { $term != "NULL" && [$term getNet] == "NULL" } { puts "open [[$inst getMaster] getName] $pin" }
  }
}
"""


def test_the_power_grid_step_ties_the_kept_rails(tmp_path):
    script = (f"source {BLOCK / 'pre_floorplan.tcl'}\nsource {BLOCK / 'pre_pdn.tcl'}\n"
              f"{RAILS}source {BLOCK / 'post_pdn.tcl'}\n")
    result = openroad(tmp_path, block_netlist(), script)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "open " not in result.stdout


def test_global_connect_leaves_dont_touch_rails_open(tmp_path):
    # the reason for pre_pdn.tcl: without it, every kept instance keeps open rails
    result = openroad(tmp_path, block_netlist(), f"source {BLOCK / 'pre_floorplan.tcl'}\n{RAILS}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ODB-0383" in result.stdout
    assert {line.split()[1] for line in result.stdout.splitlines() if line.startswith("open ")} == set(listed_cells())


def test_every_row_starts_and_ends_with_the_tap_cell(tmp_path):
    script = f"""initialize_floorplan -die_area "0 0 80 40" -core_area "10.08 7.56 70.08 32.13" -site CoreSite
source {BLOCK / 'tapcell.tcl'}
foreach row [[ord::get_db_block] getRows] {{
  set box [$row getBBox]
  set taps {{}}
  foreach inst [[ord::get_db_block] getInsts] {{
    lassign [$inst getLocation] x y
    if {{ [[$inst getMaster] getName] == "ub_tap_gr" && $y == [$box yMin] }} {{
      lappend taps [expr {{$x - [$box xMin]}}]
    }}
  }}
  puts "row [expr {{[$box xMax] - [$box xMin]}}] [lsort -integer $taps]"
}}
"""
    result = openroad(tmp_path, block_netlist(), script, TAP_CELL_NAME="ub_tap_gr")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("row ")]
    assert len(rows) == 6
    for width, *taps in rows:
        taps = [int(tap) for tap in taps]
        assert taps[0] == 0 and taps[-1] == int(width) - 960
        assert max(b - a for a, b in zip(taps, taps[1:])) <= 19200


# setup slack at ss

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "0"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET b 0.002
*CONN
*I one:Y O
*I two:A I
*CAP
1 one:Y 0.001
2 two:A 0.001
*RES
1 one:Y two:A 10
*END
"""

CHAIN = """module top (clk, d, q);
  input clk, d;
  output q;
  wire a, b, c;
  sg13g2_dfrbpq_1 first (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(a));
  sg13g2_inv_1 one (.A(a), .Y(b));
  sg13g2_inv_1 two (.A(b), .Y(c));
  sg13g2_dfrbpq_1 last (.CLK(clk), .D(c), .RESET_B(1'b1), .Q(q));
endmodule
"""


def timing_ss(tmp_path, period):
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.sdc").write_text(f"create_clock -name clk -period {period} [get_ports clk]\n")
    (results / "6_final.spef").write_text(SPEF)
    made = openroad(tmp_path, CHAIN, f"write_db {results / '6_final.odb'}\n")
    assert made.returncode == 0, made.stdout + made.stderr
    environment = dict(os.environ, UB_RESULTS=str(results),
                       UB_SS_LIBS=f"{KIT_SS_LIB} {ROOT / 'lib' / 'ubrik_ss_1p08V_125C.lib'}")
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(BLOCK / "timing_ss.tcl")],
                          capture_output=True, text=True, cwd=tmp_path, env=environment,
                          stdin=subprocess.DEVNULL)


def test_a_period_met_at_ss_passes(tmp_path):
    result = timing_ss(tmp_path, 10.0)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"ss corner: worst setup slack 9\.\d{3} ns", result.stdout)


def test_a_period_missed_at_ss_stops(tmp_path):
    result = timing_ss(tmp_path, 0.2)
    assert result.returncode != 0
    assert re.search(r"the ss corner misses setup by \d+\.\d{3} ns", result.stdout + result.stderr)


def test_a_missing_database_stops(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    environment = dict(os.environ, UB_RESULTS=str(results), UB_SS_LIBS=str(KIT_SS_LIB))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(BLOCK / "timing_ss.tcl")],
                            capture_output=True, text=True, cwd=tmp_path, env=environment,
                            stdin=subprocess.DEVNULL)
    assert result.returncode != 0

