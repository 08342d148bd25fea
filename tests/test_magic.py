import re
from pathlib import Path

import klayout.db as db
import pytest

import ubrik.magic
from ubrik.build import library
from ubrik.errors import UbrikError
from ubrik.magic import first_fault, run_magic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "magic"
SCRIPTS = sorted((ROOT / "layout").glob("*.tcl"))


def run(script, folder, name="out"):
    return run_magic(script, folder / "gds" / f"{name}.gds", folder / "magic" / f"{name}.log")


# clean runs

@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_committed_script_runs_clean(tmp_path, script):
    gds = run(script, tmp_path, script.stem)
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [script.stem]
    assert "ubrik: line" in (tmp_path / "magic" / f"{script.stem}.log").read_text()


def test_every_listed_cell_has_a_committed_script():
    assert [script.stem for script in SCRIPTS] == sorted(library())


def test_script_without_quit_runs_clean(tmp_path):
    assert run(CASES / "clean.tcl", tmp_path).is_file()


# every message Magic is known to print for a faulty script

@pytest.mark.parametrize("case, line, message", [
    ("bad_layer", 6, "Magic said: Unrecognized layer: Activ"),
    ("port_without_label", 7, "Magic said: Exactly one label may be present under the cursor box."),
    ("port_index_taken", 12, "Magic said: Port index 1 is already used by port A."),
    ("port_direction", 8, 'Magic said: "x" is not a valid direction or position.'),
    ("unknown_command", 6, 'Magic stopped: invalid command name "pant"'),
    ("bad_coordinate", 5, "Magic said: Coordinate value cannot be parsed"),
    ("bad_unit", 5, 'Magic said: Unknown coordinate type at "x"'),
    ("missing_cell", 3, 'Magic said: No such cell "nosuch"'),
    ("label_layer", 7, "Magic said: Unknown layer: Metal1"),
    ("label_position", 7, 'Magic said: Unknown vector outline font "q"'),
    ("label_without_paint", 6, 'Magic said: Adjusting size of label "A"'),
    ("paint_without_layer", 6, "Magic said: Usage: paint"),
    ("unnamed_cell", 5, 'Magic said: Error:  Cell has the default name "(UNNAMED)"'),
    ("load_other", 7, "Magic said: Cell other couldn't be read"),
    ("gds_folder", 7, "Magic said: Cannot open "),
    ("unknown_variable", 5, "Magic stopped: can't read \"width\": no such variable"),
    ("unclosed_brace", 6, "Magic stopped: the command does not end"),
    ("unknown_line", 7, "Magic said: all done"),
    ("not_utf8", 8, "Magic said: "),
])
def test_magic_message_fails(tmp_path, case, line, message):
    script = CASES / f"{case}.tcl"
    with pytest.raises(UbrikError, match="^" + re.escape(f"{script}:{line}: {message}")):
        run(script, tmp_path)
    assert not (tmp_path / "gds" / "out.gds").exists()


@pytest.mark.parametrize("pin", ["VDD", "VSS"])
def test_tap_without_a_label_fails(tmp_path, pin):
    rows = (ROOT / "layout" / "ub_tap_gr.tcl").read_text().splitlines(keepends=True)
    rows = [row for row in rows if row.strip() != f"label {pin} c metal1"]
    script = tmp_path / "ub_tap_gr.tcl"
    script.write_text("".join(rows))
    index = {"VDD": 1, "VSS": 2}[pin]
    line = rows.index(f"port make {index}\n") + 1
    with pytest.raises(UbrikError, match=rf":{line}: Magic said: Exactly one label may be present"):
        run(script, tmp_path)


def test_exit_status_fails(tmp_path):
    with pytest.raises(UbrikError, match="Magic exited with 3"):
        run(CASES / "exit_status.tcl", tmp_path)


# the log rule on its own

@pytest.fixture(scope="module")
def clean_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    run(CASES / "clean.tcl", folder)
    return (folder / "magic" / "out.log").read_text().splitlines()


def test_clean_log_has_no_fault(clean_log):
    assert first_fault("\n".join(clean_log)) is None


def test_new_line_at_startup_fails(clean_log):
    rows = list(clean_log)
    rows.insert(3, "Could not find the technology file")
    assert first_fault("\n".join(rows)) == (None, "Magic said: Could not find the technology file")


def test_startup_line_after_the_script_started_fails(clean_log):
    # an indented list is known only at startup, where it names the kit's non-electrical types
    rows = list(clean_log)
    at = rows.index("ubrik: line 6")
    rows.insert(at + 1, "    dnw or dnwell")
    assert first_fault("\n".join(rows)) == (6, "Magic said: dnw or dnwell")


def test_first_fault_is_reported(clean_log):
    rows = list(clean_log)
    rows.insert(rows.index("ubrik: line 7") + 1, "second")
    rows.insert(rows.index("ubrik: line 6") + 1, "first")
    assert first_fault("\n".join(rows)) == (6, "Magic said: first")


def test_run_with_no_output_wrote_no_gds(tmp_path):
    script = tmp_path / "empty.tcl"
    script.write_text("")
    with pytest.raises(UbrikError, match="Magic wrote no GDS"):
        run(script, tmp_path)


# what a failed run leaves

@pytest.mark.parametrize("case", ["port_without_label", "unknown_command", "exit_status"])
def test_failed_run_keeps_the_earlier_gds(tmp_path, case):
    gds = run(CASES / "clean.tcl", tmp_path)
    before = gds.read_bytes()
    with pytest.raises(UbrikError):
        run(CASES / f"{case}.tcl", tmp_path)
    assert gds.read_bytes() == before
    assert sorted(path.name for path in gds.parent.iterdir()) == ["out.gds"]


# missing inputs

def test_missing_script_says_how_to_get_it(tmp_path):
    with pytest.raises(UbrikError, match=r"ub_none\.tcl: no layout script \(run make views, "
                                         r"or copy ub_none\.tcl from build/layout\)"):
        run(tmp_path / "layout" / "ub_none.tcl", tmp_path)


def test_magic_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(UbrikError, match="magic is not on PATH"):
        run(CASES / "clean.tcl", tmp_path)


def test_magic_on_path_that_cannot_run(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "magic").write_text("")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(UbrikError, match="magic can't be started: Permission denied"):
        run(CASES / "clean.tcl", tmp_path)


# shapes that Magic has no type for, added to its GDS afterwards

def test_gds_only_shape_is_added(tmp_path):
    layout = db.Layout()
    layout.read(str(run(CASES / "gds_only_psd.tcl", tmp_path)))
    psd = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(14, 0)))
    assert [polygon.bbox() for polygon in psd.each()] == [db.Box(-30, 1760, 510, 3600)]


@pytest.mark.parametrize("case, message", [
    ("gds_only_unknown_layer", "no GDS layer Activ is known to the GDS step"),
    ("gds_only_garbled", "can't read the GDS shape line"),
    ("gds_only_empty", "the pSD shape is empty"),
])
def test_gds_only_faults_fail(tmp_path, case, message):
    with pytest.raises(UbrikError, match=f"{case}.tcl:7: {re.escape(message)}"):
        run(CASES / f"{case}.tcl", tmp_path)
    assert list((tmp_path / "gds").iterdir()) == []
