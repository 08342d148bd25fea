import re
from pathlib import Path

import pytest

from ubrik.cli import main
from ubrik.euler import place
from ubrik.netlist import read_subckt
from ubrik.report import PAIRING_COLUMNS, SharedLine, pairing_study

ROOT = Path(__file__).resolve().parent
THESIS = ROOT / "fixtures" / "thesis_4_4.cdl"
CASES = ROOT / "cases" / "graph"
CELLS = ROOT.parent / "cells"
LOGIC_CELLS = [CELLS / name / f"{name}.cdl" for name in ("ub_spare_nand2", "ub_spare_aoi21", "ub_tielo")]


def run(capsys, *arguments):
    code = main(["pairing", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table(text):
    """Table rows after the heading, each split where two or more spaces stand."""
    lines = text.split("\n\n", 1)[1].splitlines()
    assert re.split(r"\s{2,}", lines[0]) == list(PAIRING_COLUMNS)
    return [re.split(r"\s{2,}", line.strip()) for line in lines[1:]]


def figures(rows, subckt, polarity, mode):
    found = [row[3:] for row in rows if row[:3] == [subckt, polarity, mode]]
    assert len(found) == 1, (subckt, polarity, mode)
    return found[0]


# thesis example

def test_thesis_example_table(capsys):
    code, out, err = run(capsys, THESIS)
    assert (code, err) == (0, "")
    rows = table(out)
    assert len(rows) == 2
    # pseudo-edges, gaps, tracks, thesis tracks, metal
    assert figures(rows, "thesis_4_4", "nmos", "thesis") == ["3-8", "1", "3", "2", "24"]
    assert figures(rows, "thesis_4_4", "nmos", "exact") == ["3-7", "1", "3", "3", "22"]


def test_heading_says_the_shared_search_places_its_own_breaks(capsys):
    _, out, _ = run(capsys, THESIS)
    heading = " ".join(out.split("\n\n")[0].split())
    assert "shared search, which places its own breaks" in heading
    assert "per-row figures are the rows taken alone" in heading


# both rows

def test_logic_cells_table(capsys):
    code, out, _ = run(capsys, *LOGIC_CELLS)
    assert code == 0
    rows = table(out)
    expected = {
        "ub_spare_nand2": {"nmos": ["none", "0", "0", "0", "0"], "pmos": ["none", "0", "1", "1", "2"]},
        "ub_spare_aoi21": {"nmos": ["none", "0", "1", "1", "3"], "pmos": ["none", "0", "1", "1", "2"]},
        "ub_tielo": {"nmos": ["none", "0", "0", "0", "0"], "pmos": ["none", "0", "0", "0", "0"]},
    }
    for subckt, by_row in expected.items():
        for polarity, values in by_row.items():
            for mode in ("thesis", "exact"):
                assert figures(rows, subckt, polarity, mode) == values
    shared = {row[0]: row[2] for row in rows if row[1] == "shared"}
    assert shared == {
        "ub_spare_nand2": "columns 2, gaps nmos 0 and pmos 0, tracks 1 (thesis steps 1), metal 2",
        "ub_spare_aoi21": "columns 3, gaps nmos 0 and pmos 0, tracks 2 (thesis steps 2), metal 5",
        "ub_tielo": "columns 3, gaps nmos 0 and pmos 0, tracks 0 (thesis steps 0), metal 0",
    }


@pytest.mark.parametrize("path", LOGIC_CELLS + [CASES / "nand2.cdl", CASES / "tie.cdl"])
def test_shared_line_is_the_placed_cell(path):
    subckt = read_subckt(path)
    line = pairing_study(subckt)[-1]
    assert isinstance(line, SharedLine) and not line.failure
    cell = place(subckt)
    assert line.columns == cell.columns
    assert line.gaps == {polarity: row.gaps for polarity, row in cell.rows.items()}
    assert line.tracks == sum(len(row.tracks) for row in cell.rows.values())
    assert line.metal_length == sum(row.metal_length for row in cell.rows.values())


def test_single_row_cells_have_no_shared_line(capsys):
    _, out, _ = run(capsys, THESIS, CASES / "cells.cdl", "--subckt", "pulldown", "--subckt", "thesis_4_4")
    assert [row[:3] for row in table(out)] == [["thesis_4_4", "nmos", "thesis"], ["thesis_4_4", "nmos", "exact"],
                                              ["pulldown", "nmos", "thesis"], ["pulldown", "nmos", "exact"]]


# modes that differ or fail

def test_thesis_rule_that_leaves_the_row_split(capsys):
    code, out, _ = run(capsys, CASES / "two_chains.cdl")
    assert code == 0
    rows = table(out)
    thesis = figures(rows, "two_chains", "nmos", "thesis")
    assert thesis[0] == "3-4" and len(thesis) == 2
    assert "2 unconnected parts" in thesis[1] and "no single path covers it" in thesis[1]
    assert figures(rows, "two_chains", "nmos", "exact") == ["2-4", "1", "0", "0", "0"]


def test_modes_differ_with_the_card_order(capsys):
    _, out, _ = run(capsys, CASES / "pairing.cdl")
    rows = table(out)
    assert figures(rows, "odd_four", "nmos", "thesis") == ["3-4", "1", "3", "2", "12"]
    assert figures(rows, "odd_four", "nmos", "exact") == ["2-3", "1", "2", "2", "8"]
    assert figures(rows, "odd_four_reversed", "nmos", "thesis") == ["1-3", "1", "2", "2", "8"]
    assert figures(rows, "odd_four_reversed", "nmos", "exact") == ["1-3", "1", "2", "2", "8"]


def test_cell_without_transistors_is_listed(capsys):
    code, out, _ = run(capsys, CASES / "no_mos.cdl")
    assert code == 0
    assert table(out) == [["antenna", "none", "no MOS transistors to place"]]


def test_subckt_names_are_matched_as_spice_matches_them(capsys):
    code, out, _ = run(capsys, CASES / "cells.cdl", "--subckt", "PullDown")
    assert code == 0
    assert {row[0] for row in table(out)} == {"pulldown"}


# bad input

@pytest.mark.parametrize("arguments, message", [
    ([THESIS, "--subckt", "nokit_cell"], f"subcircuit nokit_cell not found in {THESIS}"),
    ([CASES / "cells.cdl", THESIS, "--subckt", "inv", "--subckt", "nokit_cell"], "subcircuit nokit_cell not found"),
    ([CASES / "missing.cdl"], "missing.cdl:0: can't read the file"),
    ([THESIS, CASES / "missing.cdl"], "missing.cdl:0: can't read the file"),
    ([CASES / "truncated.cdl"], "truncated.cdl:3: MP0: truncated card"),
    ([CASES / "unclosed.cdl"], "unclosed.cdl:2: .SUBCKT open_inv has no .ENDS"),
])
def test_bad_input_stops_with_a_named_error(capsys, arguments, message):
    code, out, err = run(capsys, *arguments)
    assert code == 1
    assert out == ""
    assert err.startswith("ubrik: ") and message in err


def test_text_that_is_not_utf8_stops(capsys, tmp_path):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_bytes(b".SUBCKT inv Y A VDD VSS\n\xff\xfe\n.ENDS\n")
    code, out, err = run(capsys, garbled)
    assert (code, out) == (1, "")
    assert "garbled.cdl:2: the file is not UTF-8 text" in err


# limits

def test_search_limit_is_shown_in_place_of_figures():
    # With a limit of one expanded path or order, every search of the NAND stops at once.
    lines = pairing_study(read_subckt(CASES / "nand2.cdl"), limit=1)
    assert all("passed the search limit (EXPANSION_LIMIT) of 1 " in line.failure for line in lines)
    assert lines[-1].failure.startswith("shared column order search of nand2")
