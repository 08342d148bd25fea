import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ubrik import kitlvs
from ubrik.cli import main
from ubrik.errors import UbrikError
from ubrik.magic import run_magic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kitlvs"
TIES = ROOT / "cells" / "ub_tap_gr" / "ub_tap_gr_ties.cdl"
FAULT = ROOT / "tests" / "faults" / "tap_gr_ptap_contacts.patch"
CONTACT, SUBSTRATE = (6, 0), (40, 0)
MISSING_VSS = "does not match: pin VSS missing from the layout"


def kit_lvs(gds, schematic, run_dir, capsys):
    return kit_lvs_cell(gds, schematic, "ub_tap_gr", run_dir, capsys)


def kit_lvs_cell(gds, schematic, cell, run_dir, capsys):
    code = main(["kitlvs", str(gds), str(schematic), "--cell", cell, "--run-dir", str(run_dir)])
    return code, capsys.readouterr()


def small_gds(path, *names):
    """A GDS of empty cells, enough for the checks that come before the deck."""
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def ptap_contacts(gds):
    """The layout and its contact shapes, with those over the Substrate marker."""
    layout = db.Layout()
    layout.read(str(gds))
    # the tap is flat, so every contact is a shape of the top cell
    assert layout.cells() == 1
    top = layout.top_cell()
    substrate = db.Region(top.begin_shapes_rec(layout.layer(*SUBSTRATE)))
    contacts = top.shapes(layout.layer(*CONTACT))
    over = [shape for shape in contacts.each() if not (db.Region(shape.polygon) & substrate).is_empty()]
    return layout, contacts, over


def without_ptap_contacts(gds, out):
    layout, contacts, over = ptap_contacts(gds)
    for shape in over:
        contacts.erase(shape)
    layout.write(str(out))
    return len(over)


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap")
    return run_magic(ROOT / "layout" / "ub_tap_gr.tcl", folder / "ub_tap_gr.gds", folder / "magic.log")


# deck runs

def test_clean_tap_matches(tap_gds, tmp_path, capsys):
    code, out = kit_lvs(tap_gds, TIES, tmp_path / "run", capsys)
    assert code == 0, out.out + out.err
    lines = out.out.splitlines()
    assert "ptap1: 1 in the layout, A 1.0246 um2, P 5.06 um" in lines
    assert "ntap1: 1 in the layout, A 1.2392 um2, P 5.8 um" in lines
    assert lines[-1] == "kitlvs: ub_tap_gr matches"


def test_tap_without_ptap_contacts_loses_vss(tap_gds, tmp_path, capsys):
    assert len(ptap_contacts(tap_gds)[2]) == 5
    gds = tmp_path / "ub_tap_gr.gds"
    assert without_ptap_contacts(tap_gds, gds) == 5
    assert ptap_contacts(gds)[2] == []

    code, out = kit_lvs(gds, TIES, tmp_path / "run", capsys)
    assert code == 1
    assert out.out.splitlines()[-1] == f"kitlvs: ub_tap_gr {MISSING_VSS}"


def test_ptap_area_off_fails(tap_gds, tmp_path, capsys):
    # A is 2e-6 off; the deck takes 1e-6 (A=1.024601p still matches)
    code, out = kit_lvs(tap_gds, CASES / "ptap_area.cdl", tmp_path / "run", capsys)
    assert code == 1
    assert "mismatch: device PTAP1 (A 1.024602, P 5.06) of the schematic unmatched" in out.out
    assert "kitlvs: ub_tap_gr does not match: device PTAP1 (A 1.024602, P 5.06)" in out.out

    # a match line over that lvsdb is a report that contradicts itself
    with pytest.raises(UbrikError, match="says the netlists match, but its lvsdb lists"):
        kitlvs.judge(CASES / "match.out", tmp_path / "run" / "ub_tap_gr.lvsdb", "ub_tap_gr")


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("ubrik", "cells", "rules", "layout"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # the fault's own build line, from the copy's root
    env = dict(os.environ, PYTHONPATH=str(copy))
    for command in (["build", "ub_tap_gr", "--out", "."], ["magic", "ub_tap_gr"]):
        result = subprocess.run([sys.executable, "-m", "ubrik.cli", *command], cwd=copy, env=env,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert result.returncode == 0, result.stdout + result.stderr
    assert "ptapc" not in (copy / "layout" / "ub_tap_gr.tcl").read_text()
    gds = copy / "build" / "gds" / "ub_tap_gr.gds"
    assert ptap_contacts(gds)[2] == []

    result = subprocess.run([sys.executable, "-m", "ubrik.cli", "kitlvs", "build/gds/ub_tap_gr.gds",
                             "cells/ub_tap_gr/ub_tap_gr_ties.cdl", "--cell", "ub_tap_gr"],
                            cwd=copy, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 1, result.stdout + result.stderr
    assert MISSING_VSS in result.stdout


# errors before the deck runs

def test_missing_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "pdk").mkdir()
    gds = tmp_path / "ub_tap_gr.gds"
    gds.write_bytes(b"\0")
    code, out = kit_lvs(gds, TIES, tmp_path / "run", capsys)
    assert code == 1
    assert out.out == ""
    assert out.err.startswith("ubrik: ") and "the kit's LVS deck is missing" in out.err


def test_missing_gds(tmp_path, capsys):
    code, out = kit_lvs(tmp_path / "none.gds", TIES, tmp_path / "run", capsys)
    assert code == 1
    assert out.err == f"ubrik: {tmp_path / 'none.gds'}: no GDS\n"


def test_missing_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UbrikError, match="klayout is not on PATH"):
        kitlvs.run_deck(TIES, TIES, "ub_tap_gr", tmp_path / "run")


def fake_deck(tmp_path, monkeypatch, case):
    deck = tmp_path / "pdk" / kitlvs.DECK
    deck.parent.mkdir(parents=True)
    shutil.copy(CASES / case, deck)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_deck_exit_is_an_error(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "failing_run_lvs.py")
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    with pytest.raises(UbrikError, match=r"deck exited with 3 \(output in "):
        kitlvs.run_deck(gds, TIES, "ub_tap_gr", tmp_path / "run")


def test_deck_exit_quotes_klayout(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "erroring_run_lvs.py")
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    with pytest.raises(UbrikError, match=r"deck exited with 1: 'source': Cell name ub_tap_gr not found "
                                         r"in input layout \(output in "):
        kitlvs.run_deck(gds, TIES, "ub_tap_gr", tmp_path / "run")


# the cell in both inputs

def test_cell_missing_from_both_is_named(tmp_path, capsys):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    code, out = kit_lvs_cell(gds, TIES, "nosuch", tmp_path / "run", capsys)
    assert code == 1
    assert out.err == (f"ubrik: no cell nosuch in {gds} (its top cells: ub_tap_gr), "
                       f"and no subcircuit nosuch in {TIES}\n")
    assert not (tmp_path / "run").exists()


def test_cell_missing_from_the_gds_is_named(tmp_path, capsys):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_decap_4", "ub_tielo")
    code, out = kit_lvs_cell(gds, TIES, "ub_tap_gr", tmp_path / "run", capsys)
    assert code == 1
    assert out.err == f"ubrik: {gds}: no cell ub_tap_gr (its top cells: ub_decap_4, ub_tielo)\n"
    assert not (tmp_path / "run").exists()


def test_cell_missing_from_the_schematic_is_named(tmp_path, capsys):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    schematic = tmp_path / "other.cdl"
    schematic.write_text(TIES.read_text().replace("ub_tap_gr", "ub_other"))
    code, out = kit_lvs_cell(gds, schematic, "ub_tap_gr", tmp_path / "run", capsys)
    assert code == 1
    assert out.err == f"ubrik: {schematic}: no subcircuit ub_tap_gr\n"
    assert not (tmp_path / "run").exists()


def test_cell_of_a_placed_cell_is_found(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("ub_row")
    child = layout.create_cell("ub_tap_gr")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "row.gds"))
    kitlvs.check_cell(tmp_path / "row.gds", TIES, "ub_tap_gr")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "ub_tap_gr.gds"
    gds.write_bytes(b"\0")
    with pytest.raises(UbrikError, match=r"ub_tap_gr\.gds: can't read the GDS"):
        kitlvs.check_cell(gds, TIES, "ub_tap_gr")


@pytest.mark.parametrize("text", [
    ".subckt UB_TAP_GR VDD VSS\n.ends\n",                             # names are not case-sensitive
    "* a comment\n.SUBCKT\n+ ub_tap_gr VDD VSS\n.ENDS\n",                # name on a continuation line
    '.include "ties.cdl"\n',
    ".INCLUDE ties.cdl\n",
])
def test_subcircuit_found(text, tmp_path):
    (tmp_path / "ties.cdl").write_text(TIES.read_text())
    schematic = tmp_path / "top.cdl"
    schematic.write_text(text)
    assert "UB_TAP_GR" in kitlvs.subcircuits(schematic)


@pytest.mark.parametrize("text, cause", [
    ("X1 a b ub_tap_gr\n", r"top\.cdl: no subcircuit ub_tap_gr"),
    ("* .SUBCKT ub_tap_gr VDD VSS\n", r"top\.cdl: no subcircuit ub_tap_gr"),
    (".include absent.cdl\n", r"top\.cdl:1: the included \S*absent\.cdl is missing"),
    (".include top.cdl\n", r"top\.cdl:1: top\.cdl includes itself"),
    (".SUBCKT\n", r"top\.cdl:1: \.SUBCKT names no subcircuit"),
])
def test_subcircuit_not_found(text, cause, tmp_path):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    schematic = tmp_path / "top.cdl"
    schematic.write_text(text)
    with pytest.raises(UbrikError, match=cause):
        kitlvs.check_cell(gds, schematic, "ub_tap_gr")


# the run folder

@pytest.mark.parametrize("under", ["file", "proc"])
def test_run_folder_that_cannot_be_made(under, tmp_path, capsys):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    if under == "file":
        blocker = tmp_path / "some.cdl"
        blocker.write_text(TIES.read_text())
        run_dir = blocker / "sub"
        cause = f"{blocker} is a file, not a folder"
    else:
        run_dir = Path("/proc") / "ubrik_kitlvs" / "sub"
        cause = "can't make the run folder in /proc"
    before = sorted(tmp_path.rglob("*"))
    code, out = kit_lvs(gds, TIES, run_dir, capsys)
    assert code == 1, out
    assert out.out == ""
    assert out.err.startswith(f"ubrik: {run_dir}: {cause}") and out.err.count("\n") == 1, out.err
    assert sorted(tmp_path.rglob("*")) == before
    assert not run_dir.parent.exists() or under == "file"


def test_proc_is_not_emptied(tmp_path, capsys):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    code, out = kit_lvs(gds, TIES, "/proc", capsys)
    assert code == 1
    assert out.err == ("ubrik: /proc: holds files of its own and no deck.out of an earlier run, "
                       "so it is not emptied\n")


def test_folder_of_an_earlier_run_is_emptied(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "failing_run_lvs.py")
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "deck.out").write_text("")
    (run_dir / "ub_tap_gr.lvsdb").write_text("stale\n")
    with pytest.raises(UbrikError, match="deck exited with 3"):
        kitlvs.run_deck(gds, TIES, "ub_tap_gr", run_dir)
    assert sorted(path.name for path in run_dir.iterdir()) == ["deck.out"]


def test_folder_of_other_files_is_not_emptied(tmp_path, capsys):
    gds = small_gds(tmp_path / "ub_tap_gr.gds", "ub_tap_gr")
    run_dir = tmp_path / "notes"
    (run_dir / "keep").mkdir(parents=True)
    (run_dir / "keep" / "plan.txt").write_text("kept\n")
    code, out = kit_lvs(gds, TIES, run_dir, capsys)
    assert code == 1
    assert out.err == (f"ubrik: {run_dir}: holds files of its own and no deck.out of an earlier run, "
                       f"so it is not emptied\n")
    assert (run_dir / "keep" / "plan.txt").read_text() == "kept\n"


def test_run_folder_holding_the_inputs_is_refused(tmp_path):
    gds = tmp_path / "ub_tap_gr.gds"
    gds.write_bytes(b"\0")
    with pytest.raises(UbrikError, match="emptied first"):
        kitlvs.run_deck(gds, TIES, "ub_tap_gr", tmp_path)
    assert gds.is_file()


# the log and the lvsdb

@pytest.mark.parametrize("log, verdict", [("match.out", True), ("mismatch.out", False)])
def test_verdict(log, verdict):
    assert kitlvs.read_verdict(CASES / log) is verdict


@pytest.mark.parametrize("log, cause", [
    ("no_verdict.out", "has no verdict line"),
    ("both.out", "has 2 verdict lines, expected one"),
    ("absent.out", "can't read the deck's log"),
])
def test_unread_verdict(log, cause):
    with pytest.raises(UbrikError, match=cause):
        kitlvs.read_verdict(CASES / log)


def test_unread_lvsdb(tmp_path):
    # KLayout reads these without an error, so the empty cross-reference must stop us
    with pytest.raises(UbrikError, match="holds no cross-reference"):
        kitlvs.read_report(CASES / "garbled.lvsdb", "ub_tap_gr")
    (tmp_path / "empty.lvsdb").write_text("")
    with pytest.raises(UbrikError, match="holds no cross-reference"):
        kitlvs.read_report(tmp_path / "empty.lvsdb", "ub_tap_gr")
    with pytest.raises(UbrikError, match="can't read the lvsdb"):
        kitlvs.read_report(CASES / "truncated.lvsdb", "ub_tap_gr")
    with pytest.raises(UbrikError, match="the deck wrote no lvsdb"):
        kitlvs.read_report(tmp_path / "absent.lvsdb", "ub_tap_gr")
