import json
import re
import shutil
from pathlib import Path

import pytest

from ubrik.cli import main
from ubrik.compare import PAIRS, chosen_cells, compare, largest_gap
from ubrik.errors import UbrikError

CASES = Path(__file__).parent / "cases" / "compare"
KIT_RESULT = Path("char_kit") / "tt" / "sg13g2_nand2_1.json"
OUR_RESULT = Path("char") / "tt" / "ub_spare_nand2.json"
LIBERTY = Path("lib") / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "compare"
    shutil.copytree(CASES, folder)
    return folder


def run(folder):
    return compare(["ub_spare_nand2"], ["tt"], folder / "char", folder / "char_kit", folder / "lib")


def rows(text):
    """Table rows by cell column and arc, each with its six figures."""
    found = {}
    for line in text.splitlines():
        parts = re.split(r"\s{2,}", line.strip())
        if len(parts) == 8 and parts[1].endswith(" to Y"):
            found[parts[0], parts[1]] = parts[2:]
    return found


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# the three columns at the Verilog models' point

def test_three_columns_at_the_second_slew_and_first_load(cases):
    text = run(cases)
    table = rows(text)
    assert table["``ub_spare_nand2``", "A to Y"] == ["120.0", "160.0", "100.0", "150.0", "3.00", "70.0"]
    assert table["``sg13g2_nand2_1``, own runs", "A to Y"] == ["125.0", "150.0", "100.0", "150.0", "3.00", "80.0"]
    assert table["``sg13g2_nand2_1``, Liberty", "A to Y"] == ["140.0", "170.0", "110.0", "180.0", "2.60", "90.0"]
    # the Liberty's B arc without a when condition, not the conditioned one before it
    assert table["``sg13g2_nand2_1``, Liberty", "B to Y"] == ["150.0", "180.0", "120.0", "190.0", "2.80", "90.0"]
    assert len(table) == 6
    assert "largest gap of ub_spare_nand2 from sg13g2_nand2_1's own runs: -12.5 % (A to Y, leakage)" in text
    assert "largest gap of sg13g2_nand2_1's Liberty from its own runs: +20.0 % (A to Y, slew fall)" in text


def test_command_line(cases, capsys):
    code = main(["compare", "ub_spare_nand2", "--corner", "tt", "--char", str(cases / "char"),
                 "--kit-char", str(cases / "char_kit"), "--kit-lib", str(cases / "lib")])
    assert code == 0
    assert rows(capsys.readouterr().out)["``ub_spare_nand2``", "B to Y"][1] == "170.0"


# the largest gap

@pytest.mark.parametrize("first, second, expected", [
    ((110, 100), (95, 100), ("A to Y", "delay rise", 10.0)),
    ((105, 100), (88, 100), ("B to Y", "delay rise", -12.0)),
    ((75, 100), (125, 100), ("A to Y", "delay rise", -25.0)),
    ((125, 100), (75, 100), ("A to Y", "delay rise", 25.0)),
])
def test_largest_gap_in_both_orders(first, second, expected):
    table = {"A to Y": {"delay rise": {"ours": first[0], "own": first[1], "liberty": 0}},
             "B to Y": {"delay rise": {"ours": second[0], "own": second[1], "liberty": 0}}}
    label, figure, percent = largest_gap(table, "ours")
    assert (label, figure) == expected[:2] and percent == pytest.approx(expected[2])


def test_largest_gap_within_one_arc_in_both_orders():
    for order in ((("delay rise", 101), ("slew fall", 130)), (("slew fall", 130), ("delay rise", 101))):
        table = {"A to Y": {figure: {"ours": 0, "own": 100, "liberty": value} for figure, value in order}}
        assert largest_gap(table, "liberty")[1:] == ("slew fall", pytest.approx(30.0))


def test_a_zero_reference_is_no_gap():
    table = {"A to Y": {"leakage": {"ours": 5, "own": 0, "liberty": 5},
                        "delay rise": {"ours": 101, "own": 100, "liberty": 100}}}
    assert largest_gap(table, "ours")[1] == "delay rise"


# inputs that must fail

def test_missing_arc_in_the_kit_runs(cases):
    def drop(data):
        data["arcs"] = [arc for arc in data["arcs"] if arc["related"] != "B"]
        data["pins"]["Y"]["function"] = "!A"

    edit(cases / KIT_RESULT, drop)
    with pytest.raises(UbrikError, match=r"sg13g2_nand2_1's own runs has no arc B to Y, which ub_spare_nand2 has"):
        run(cases)


def test_missing_arc_in_our_runs(cases):
    def drop(data):
        data["arcs"] = [arc for arc in data["arcs"] if arc["related"] != "A"]
        data["pins"]["Y"]["function"] = "!B"

    edit(cases / OUR_RESULT, drop)
    with pytest.raises(UbrikError, match=r"own runs has an arc A to Y, which ub_spare_nand2 lacks"):
        run(cases)


def test_missing_arc_in_the_liberty(cases):
    path = cases / LIBERTY
    text = path.read_text()
    start = text.index('      timing () {\n        related_pin : "B";\n        timing_sense : negative_unate;\n'
                       '        cell_rise')
    end = text.index("    pin (A)")
    path.write_text(text[:start] + "    }\n" + text[end:])
    with pytest.raises(UbrikError, match=r"sg13g2_nand2_1's Liberty has no arc B to Y"):
        run(cases)


def test_missing_table_in_the_liberty(cases):
    path = cases / LIBERTY
    text = path.read_text()
    start = text.index("        fall_transition (TIMING_DELAY_2x2) {\n          index_1")
    end = text.index("      }\n      timing () {")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(UbrikError, match=r"sg13g2_nand2_1 A to Y: no fall_transition"):
        run(cases)


@pytest.mark.parametrize("which", [OUR_RESULT, KIT_RESULT, LIBERTY])
def test_missing_file(cases, which):
    (cases / which).unlink()
    with pytest.raises(UbrikError, match=re.escape(str(cases / which))):
        run(cases)


@pytest.mark.parametrize("which, text, problem", [
    (OUR_RESULT, '{"cell": "ub_spare_nand2", ', "not a readable result"),
    (KIT_RESULT, "[]", "not a JSON object"),
    (LIBERTY, "library (x) {\n  cell (sg13g2_nand2_1) {\n", "not closed"),
])
def test_garbled_file(cases, which, text, problem):
    (cases / which).write_text(text)
    with pytest.raises(UbrikError, match=problem):
        run(cases)


@pytest.mark.parametrize("field, value, problem", [
    ("cell", "sg13g2_nor2_1", "holds sg13g2_nor2_1 at corner tt, not sg13g2_nand2_1 at tt"),
    ("corner", "ss", "holds sg13g2_nand2_1 at corner ss, not sg13g2_nand2_1 at tt"),
])
def test_result_of_another_cell_or_corner(cases, field, value, problem):
    edit(cases / KIT_RESULT, lambda data: data.update({field: value}))
    with pytest.raises(UbrikError, match=problem):
        run(cases)


def test_point_off_the_grid(cases):
    edit(cases / KIT_RESULT, lambda data: data.update(index_1=[0.0186, 0.0967]))
    with pytest.raises(UbrikError, match=r"slew 0.0966 is not on the table's index"):
        run(cases)


@pytest.mark.parametrize("old, new, problem", [
    ("nom_temperature : 25;", "nom_temperature : 125;", "nom_temperature is 125 but"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;",
     "slew_upper_threshold_pct_rise is 90 but"),
    ('time_unit : "1ns";', 'time_unit : "1 furlong";', "no s unit"),
])
def test_liberty_of_another_corner_or_unit(cases, old, new, problem):
    path = cases / LIBERTY
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(UbrikError, match=problem):
        run(cases)


def test_results_of_two_corners(cases):
    edit(cases / KIT_RESULT, lambda data: data.update(temp=125))
    with pytest.raises(UbrikError, match=r"temp is 125 but .* has 25"):
        run(cases)


def test_liberty_in_picoseconds_and_femtofarads(cases):
    # The same Liberty written in ps and fF, its indices too, must give the same figures.
    path = cases / LIBERTY
    text = path.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    text = re.sub(r'"(0\.\d+), (0\.\d+)"', lambda found: f'"{float(found[1]) * 1000:g}, {float(found[2]) * 1000:g}"',
                  text)
    text = text.replace("capacitance : 0.0026;", "capacitance : 2.6;").replace("capacitance : 0.0028;",
                                                                               "capacitance : 2.8;")
    path.write_text(text)
    assert "23.4" in text and "96.6" in text
    assert rows(run(cases)) == rows(run(CASES))


# which cells

def test_cells_default_to_the_paired_ones_in_the_cell_list():
    table = {"ub_tap_gr": {}, "ub_spare_nand2": {}, "ub_tielo": {}}
    assert chosen_cells([], table) == (["ub_spare_nand2", "ub_tielo"],
                                       ["ub_spare_aoi21", "ub_spare_nor2", "ub_spare_inv_2"])
    assert chosen_cells(["ub_tielo"], table) == (["ub_tielo"], [])
    with pytest.raises(UbrikError, match="ub_tap_gr has no kit counterpart"):
        chosen_cells(["ub_tap_gr"], table)
    assert PAIRS["ub_spare_nor2"] == "sg13g2_nor2_1" and PAIRS["ub_spare_inv_2"] == "sg13g2_inv_2"


def test_command_line_names_a_missing_result(tmp_path, capsys):
    code = main(["compare", "ub_spare_nand2", "--corner", "tt", "--char", str(tmp_path / "none")])
    assert code == 1
    assert "ubrik: " in capsys.readouterr().err


# the kit's Liberty on other index values

def kit_cell_rise_index(cases, index):
    path = cases / LIBERTY
    text = path.read_text()
    old = '        cell_rise (TIMING_DELAY_2x2) {\n          values ("0.05, 0.07", "0.14, 0.196");'
    assert text.count(old) == 1
    path.write_text(text.replace(old, '        cell_rise (TIMING_DELAY_2x2) {\n          index_2 ("' + index
                                 + '");\n          values ("0.05, 0.07", "0.14, 0.196");'))


def test_liberty_between_its_loads_is_read_linearly(cases):
    # 0.0234 pF lies a third of the way from 0.0156 to 0.039: 140 + (196 - 140) / 3 ps
    kit_cell_rise_index(cases, "0.0156, 0.039")
    assert rows(run(cases))["``sg13g2_nand2_1``, Liberty", "A to Y"][0] == "158.7"


def test_liberty_on_its_load_needs_no_reading_between(cases):
    kit_cell_rise_index(cases, "0.0234, 0.05")
    assert rows(run(cases))["``sg13g2_nand2_1``, Liberty", "A to Y"][0] == "140.0"


def test_liberty_whose_loads_miss_the_point_fails(cases):
    kit_cell_rise_index(cases, "0.03, 0.039")
    with pytest.raises(UbrikError, match=r"load 0.0234 lies outside the table's index"):
        run(cases)
