from pathlib import Path

import pytest

from ubrik.build import schematic
from ubrik.characterise import (arc_point, arc_run, dc_run, directions, execute, expression, parse_results,
                                read_cell, sense, setup, truth_table)
from ubrik.errors import UbrikError
from ubrik.netlist import read_subckt

CASES = Path(__file__).parent / "cases" / "characterise"


@pytest.fixture(scope="module")
def typical():
    return setup("tt")


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    # The schematic's devices as kit subcircuit calls stand in for the extracted netlist, so
    # these tests need no layout build.
    subckt = read_subckt(schematic("ub_spare_nand2"))
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        lines.append(f"X{device.name} {' '.join(device.terminals)} {device.model} w={device.w:.4g} l={device.l:.4g}")
    lines.append(f".ends {subckt.name}")
    netlist = tmp_path_factory.mktemp("nand2") / "ub_spare_nand2.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return read_cell("ub_spare_nand2", "logic", schematic("ub_spare_nand2"), netlist, 0.0)


# switch-level functions

@pytest.mark.parametrize("name, functions", [
    ("ub_spare_nand2", {"Y": "!(A&B)"}),
    ("ub_spare_aoi21", {"Y": "!((A1&A2)|B1)"}),
    ("ub_tielo", {"L_LO": "0"}),
])
def test_function_from_the_transistors(name, functions):
    subckt = read_subckt(schematic(name), name)
    inputs, outputs = directions(subckt)
    table = truth_table(subckt, inputs, outputs)
    assert {output: expression(inputs, values) for output, values in table.items()} == functions


def test_aoi21_b1_side_states():
    subckt = read_subckt(schematic("ub_spare_aoi21"), "ub_spare_aoi21")
    inputs, outputs = directions(subckt)
    values = truth_table(subckt, inputs, outputs)["Y"]
    assert sense(inputs, values, "B1") == ("negative_unate", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1},
                                                             {"A1": 1, "A2": 0}])
    assert sense(inputs, values, "A1") == ("negative_unate", [{"A2": 1, "B1": 0}])


# one arc point against a 1 ps step

def test_arc_point_against_a_fine_step(typical, nand2, tmp_path):
    points = []
    for step in (None, 1e-12):
        run = arc_run(nand2, typical, "Y", "A", {"B": 1}, 1, tmp_path / f"step_{step}", step=step)
        assert run.slew == 0.0966
        points.append(arc_point(run, execute(run), 1))
    normal, fine = points
    for edge in ("rise", "fall"):
        for figure in ("delay", "slew"):
            assert normal[edge][figure] == pytest.approx(fine[edge][figure], rel=0.02), (edge, figure)
    # The falling output's energy is a small difference of two charges, so energy is judged as
    # rise plus fall, as the sign-off compares it.
    energy = lambda point: point["rise"]["energy"] + point["fall"]["energy"]
    assert energy(normal) == pytest.approx(energy(fine), rel=0.02)


# broken ngspice output

@pytest.mark.parametrize("case, problem", [
    ("arc_garbled.out", "garbled result on log line 184"),
    ("arc_truncated.out", "the ngspice output is truncated"),
    ("arc_missing.out", "measurement delay1_3 failed"),
])
def test_broken_output_names_cell_arc_and_corner(typical, nand2, tmp_path, case, problem):
    run = arc_run(nand2, typical, "Y", "A", {"B": 1}, 1, tmp_path)
    parse_results((CASES / "arc_good.out").read_text(), run)
    with pytest.raises(UbrikError, match=r"ub_spare_nand2 A->Y at tt \(run folder .*\): " + problem):
        parse_results((CASES / case).read_text(), run)


def test_deck_that_does_not_converge(typical, nand2, tmp_path):
    run = dc_run(nand2, typical, tmp_path)
    run.arc = "A->Y"
    run.body = (CASES / "no_convergence.sp").read_text().splitlines()
    run.lines = ["tran 1p 2n", "meas tran top max v(x)", "echo ubrik top $&top"]
    run.names = ["top"]
    with pytest.raises(UbrikError, match=r"ub_spare_nand2 A->Y at tt \(run folder .*\): ngspice did not converge"):
        execute(run)


# internal energy by a second integration

def test_energy_against_a_whole_edge_integration(typical, nand2, tmp_path):
    # The characteriser integrates the supply in ngspice over its window. Here one copy of the
    # cell is run on its own, its supply current written out and integrated by the trapezoid rule
    # over a longer window, with leakage taken from the quiet current before the edge.
    import subprocess

    run = arc_run(nand2, typical, "Y", "A", {"B": 1}, 1, tmp_path / "characteriser")
    point = arc_point(run, execute(run), 1)

    vdd, load = typical.corner.vdd, typical.grid.index_2[1]
    ramp = typical.grid.index_1[1] / (typical.grid.slew_upper["rise"] - typical.grid.slew_lower["rise"])
    start, window = 1.0, 4.0                                  # ns
    falls = start + ramp + window
    wave = f"PWL(0 0 {start}n 0 {start + ramp}n {vdd} {falls}n {vdd} {falls + ramp}n 0)"
    folder = tmp_path / "second"
    folder.mkdir()
    table = folder / "supply.txt"
    deck = "\n".join([
        "* second integration of the supply energy, ub_spare_nand2 A->Y",
        f'.lib "{typical.models}" {typical.section}',
        f'.include "{nand2.netlist.resolve()}"',
        f".temp {typical.corner.temp:g}",
        f"Vdd vdd 0 {vdd}", f"Vin a 0 {wave}", f"Vb b 0 {vdd}",
        "X1 y a b vdd 0 ub_spare_nand2", f"Cload y 0 {load}p",
        ".control", *(f"pre_osdi {module}" for module in typical.osdi), "set num_threads=1",
        f"tran 1p {falls + ramp + window}n", f"wrdata {table} i(Vdd)", ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    samples = [tuple(map(float, line.split()[:2])) for line in table.read_text().splitlines() if line.strip()]

    def energy(begin, end):
        inside = [(time, current) for time, current in samples if begin <= time <= end]
        quiet = next(current for time, current in reversed(samples) if time < begin)
        total = sum((t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(inside, inside[1:]))
        return (-total + quiet * (inside[-1][0] - inside[0][0])) * vdd

    # The input falls at the second edge and the output rises, charging the load through VDD.
    rise = energy(falls * 1e-9, (falls + ramp + window) * 1e-9) - load * 1e-12 * vdd * vdd
    print(f"rise energy: characteriser {point['rise']['energy']:.5g} pJ, whole edge {rise * 1e12:.5g} pJ")
    assert rise * 1e12 == pytest.approx(point["rise"]["energy"], rel=0.10)


# the kit's grid

def test_kit_grid_is_the_kit_libertys():
    from ubrik.characterise import kit_grid

    grid = kit_grid()
    assert grid.index_1[1] == 0.0966 and grid.index_2[1] == 0.0234 and len(grid.index_1) == len(grid.index_2) == 7
    assert grid.slew_lower == {"rise": 0.2, "fall": 0.2} and grid.output_threshold["fall"] == 0.5


@pytest.mark.parametrize("text, cause", [
    ("library (x) {\n  slew_lower_threshold_pct_rise : 20;\n}\n", "no lu_table_template TIMING_DELAY_7x7ds1"),
    ('library (x) {\n  lu_table_template (TIMING_DELAY_7x7ds1) {\n    index_1 ("0.1, 0.2");\n  }\n}\n',
     "has no index_2"),
    ('library (x) {\n  lu_table_template (TIMING_DELAY_7x7ds1) {\n    index_1 ("0.1");\n    index_2 ("1");\n'
     '  }\n}\n', "no usable input_threshold_pct_rise"),
    ("library (x) {\n  lu_table_template (TIMING_DELAY_7x7ds1) {\n", "not closed"),
])
def test_kit_grid_from_a_broken_liberty_fails(tmp_path, text, cause):
    from ubrik.characterise import kit_grid

    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(UbrikError, match=cause):
        kit_grid(path)


# the kit's cells, from the sign-off configuration that lists them

KIT_CONFIG = Path(__file__).parent.parent / "signoff" / "kit.toml"


@pytest.fixture(scope="module")
def kit_extracted(tmp_path_factory):
    import subprocess

    folder = tmp_path_factory.mktemp("kit")
    done = subprocess.run(["signoff", "extract", str(KIT_CONFIG), "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_tielo",
                           "--to", str(folder / "extracted"), "--out", str(folder / "log")],
                          cwd=KIT_CONFIG.parent.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "extracted"


def kit_cell(name, extracted):
    from ubrik.characterise import kit_cells, load_kit_cell

    return load_kit_cell(name, kit_cells(KIT_CONFIG)[name], extracted, KIT_CONFIG)


def test_kit_cells_take_the_kit_libertys_area_and_function(kit_extracted):
    from ubrik.characterise import KIT_LIBERTY
    from ubrik.liberty import read_liberty
    from ubrik.rules import pdk_root

    library = read_liberty(pdk_root() / KIT_LIBERTY)
    for name, functions in (("sg13g2_nand2_1", {"Y": "!(A&B)"}), ("sg13g2_a21oi_1", {"Y": "!((A1&A2)|B1)"}),
                            ("sg13g2_tielo", {"L_LO": "0"})):
        cell = kit_cell(name, kit_extracted)
        assert cell.area == pytest.approx(float(library.one("cell", name).attributes["area"]), abs=1e-6)
        assert {output: expression(cell.inputs, values) for output, values in cell.functions.items()} == functions
        assert cell.kind == ("tie" if name == "sg13g2_tielo" else "logic")
        assert cell.netlist.parent == kit_extracted


def test_kit_nand2_delays_against_a_direct_deck(typical, kit_extracted, tmp_path):
    # The characteriser's tt delays of sg13g2_nand2_1 A->Y (B high) at 0.0966 ns and 0.0234 pF,
    # against a deck of one cell, one load and two measures written here, at a 1 ps step.
    import re
    import subprocess

    cell = kit_cell("sg13g2_nand2_1", kit_extracted)
    run = arc_run(cell, typical, "Y", "A", {"B": 1}, 1, tmp_path / "characteriser")
    point = arc_point(run, execute(run), 1)

    vdd, load = typical.corner.vdd, typical.grid.index_2[1]
    assert (typical.grid.index_1[1], load) == (0.0966, 0.0234)
    ramp = 0.0966 / 0.6                                       # ns, 0 to 100 % of a 20 to 80 % slew
    rises, falls, stop = 0.5, 3.0, 5.5                        # ns
    wave = f"PWL(0 0 {rises}n 0 {rises + ramp}n {vdd} {falls}n {vdd} {falls + ramp}n 0)"
    folder = tmp_path / "direct"
    folder.mkdir()
    deck = "\n".join([
        "* direct delays of sg13g2_nand2_1 A->Y",
        f'.lib "{typical.models}" {typical.section}',
        f'.include "{cell.netlist.resolve()}"',
        f".temp {typical.corner.temp:g}",
        f"Vdd vdd 0 {vdd}", f"Va a 0 {wave}", f"Vb b 0 {vdd}",
        "X1 y a b vdd 0 sg13g2_nand2_1", f"Cload y 0 {load}p",
        ".control", *(f"pre_osdi {module}" for module in typical.osdi), "set num_threads=1",
        f"tran 1p {stop}n",
        f"meas tran fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
        f"meas tran rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
        'echo "direct $&fall $&rise"', ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    found = re.search(r"^direct (\S+) (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    fall, rise = (float(value) * 1e9 for value in found.groups())
    print(f"fall {point['fall']['delay']:.4f} / {fall:.4f} ns, rise {point['rise']['delay']:.4f} / {rise:.4f} ns")
    assert point["fall"]["delay"] == pytest.approx(fall, rel=0.02)
    assert point["rise"]["delay"] == pytest.approx(rise, rel=0.02)
    # The edges differ by far more than the tolerance, so a swap would show.
    assert abs(fall - rise) > 0.1 * rise


def test_characterise_writes_a_kit_tie_into_its_own_folder(kit_extracted, tmp_path):
    import json

    from ubrik.characterise import characterise

    records = characterise(["sg13g2_tielo"], "tt", 1, tmp_path / "char_kit", KIT_CONFIG, kit_extracted)
    written = json.loads((tmp_path / "char_kit" / "tt" / "sg13g2_tielo.json").read_text())
    assert written == records["sg13g2_tielo"]
    assert written["kind"] == "tie" and written["area"] == pytest.approx(7.2576) and written["arcs"] == []
    assert written["pins"] == {"L_LO": {"direction": "output", "function": "0"}}


@pytest.mark.parametrize("text, problem", [
    ('[library]\nschematic = "x.cdl"\nlayout = "x.gds"\n', "library.cells must list the cells"),
    ('[library]\ncells = ["sg13g2_inv_1"]\nlayout = "x.gds"\n', "library.schematic must name one file"),
    ('[library]\ncells = ["sg13g2_inv_1"]\nschematic = "$HOME/x.cdl"\nlayout = "x.gds"\n',
     "holds a variable other than \\$PDK_ROOT"),
    ('[library]\ncells = ["sg13g2_inv_1"]\nschematic = "x.cdl"\nlayout = "x.gds"\n[[cell]]\nname = "x"\n',
     r"\[\[cell\]\] entries are not read here"),
    ('[library\n', "not valid TOML"),
])
def test_broken_kit_configuration_fails(tmp_path, text, problem):
    from ubrik.characterise import kit_cells

    path = tmp_path / "kit.toml"
    path.write_text(text)
    with pytest.raises(UbrikError, match=problem):
        kit_cells(path)


def test_kit_cell_without_its_netlist_names_the_extraction(tmp_path):
    from ubrik.characterise import kit_cells, load_kit_cell

    with pytest.raises(UbrikError, match=r"sg13g2_nand2_1.spice: missing, so sg13g2_nand2_1 can't be characterised "
                                         r"\(run signoff extract .*kit.toml --to "):
        load_kit_cell("sg13g2_nand2_1", kit_cells(KIT_CONFIG)["sg13g2_nand2_1"], tmp_path, KIT_CONFIG)


def test_extracted_folder_needs_the_kit(capsys):
    from ubrik.cli import main

    assert main(["characterise", "--corner", "tt", "--extracted", "build/extracted"]) == 1
    assert "--extracted names the kit's netlists, so it needs --kit" in capsys.readouterr().err
