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
FILLTAP_FAULT = ROOT / "tests" / "faults" / "filltap_1_ptap_contacts.patch"
FILLTAPS = ("ub_filltap_1", "ub_filltap_2", "ub_filltap_4")
CONTACT, SUBSTRATE = (6, 0), (40, 0)
ACTIVE, NWELL, PSD = (1, 0), (31, 0), (14, 0)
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


@pytest.fixture(scope="module")
def filltap_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filltap")
    return {cell: run_magic(ROOT / "layout" / f"{cell}.tcl", folder / f"{cell}.gds", folder / f"{cell}.log")
            for cell in FILLTAPS}


def ties_of(cell):
    return ROOT / "cells" / cell / f"{cell}_ties.cdl"


def tie_sizes(gds):
    """A and P of the drawn tie diffusion, measured apart from the deck: pSD Activ under the
    Substrate marker for the ptap1, Activ in NWell outside pSD for the ntap1."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    active, psd = region(ACTIVE), region(PSD)
    ties = {"ptap1": active & psd & region(SUBSTRATE), "ntap1": (active & region(NWELL)) - psd}
    return {kind: (tie.area() / 1e6, tie.perimeter() / 1e3) for kind, tie in ties.items()}


def copy_project(copy, *files):
    for folder in ("ubrik", "cells", "rules", "layout"):
        shutil.copytree(ROOT / folder, copy / folder)
    for name in files:
        shutil.copy2(ROOT / name, copy / name)


def plant(copy, patch):
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def ubrik_in(copy, *command):
    env = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "ubrik.cli", *command], cwd=copy, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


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
    copy_project(copy)
    plant(copy, FAULT)

    # the fault's own build line, from the copy's root
    for command in (["build", "ub_tap_gr", "--out", "."], ["magic", "ub_tap_gr"]):
        result = ubrik_in(copy, *command)
        assert result.returncode == 0, result.stdout + result.stderr
    assert "ptapc" not in (copy / "layout" / "ub_tap_gr.tcl").read_text()
    gds = copy / "build" / "gds" / "ub_tap_gr.gds"
    assert ptap_contacts(gds)[2] == []

    result = ubrik_in(copy, "kitlvs", "build/gds/ub_tap_gr.gds", "cells/ub_tap_gr/ub_tap_gr_ties.cdl",
                      "--cell", "ub_tap_gr")
    assert result.returncode == 1, result.stdout + result.stderr
    assert MISSING_VSS in result.stdout


# the filltaps

@pytest.mark.parametrize("cell", FILLTAPS)
def test_filltap_matches(cell, filltap_gds, tmp_path, capsys):
    code, out = kit_lvs_cell(filltap_gds[cell], ties_of(cell), cell, tmp_path / "run", capsys)
    assert code == 0, out.out + out.err
    lines = out.out.splitlines()
    for kind, (area, perimeter) in tie_sizes(filltap_gds[cell]).items():
        assert area > 0
        assert f"{kind}: 1 in the layout, A {kitlvs.number(area)} um2, P {kitlvs.number(perimeter)} um" in lines
    assert lines[-1] == f"kitlvs: {cell} matches"


def test_filltap_1_ties_are_the_rail_strips(filltap_gds):
    # one site, so each tie is the 0.48 x 0.30 um strip under its rail
    sizes = tie_sizes(filltap_gds["ub_filltap_1"])
    assert sizes["ptap1"] == sizes["ntap1"] == pytest.approx((0.144, 1.56))


def test_filltap_ptap_area_off_fails(filltap_gds, tmp_path, capsys):
    code, out = kit_lvs_cell(filltap_gds["ub_filltap_1"], CASES / "filltap_1_ptap_area.cdl", "ub_filltap_1",
                             tmp_path / "run", capsys)
    assert code == 1
    assert "mismatch: device PTAP1 (A 0.144001, P 1.56) of the schematic unmatched" in out.out
    assert out.out.splitlines()[-1].startswith(
        "kitlvs: ub_filltap_1 does not match: device PTAP1 (A 0.144001, P 1.56) of the schematic unmatched")


def test_filltap_planted_fault_fails(filltap_gds, tmp_path):
    assert len(ptap_contacts(filltap_gds["ub_filltap_1"])[2]) == 1
    copy = tmp_path / "copy"
    copy_project(copy, "Makefile", "pyproject.toml")
    plant(copy, FILLTAP_FAULT)

    # the fault's own build line, from the copy's root
    for command in (["build", "ub_filltap_1", "--out", "."], ["magic", "ub_filltap_1"]):
        result = ubrik_in(copy, *command)
        assert result.returncode == 0, result.stdout + result.stderr
    assert "ptapc" not in (copy / "layout" / "ub_filltap_1.tcl").read_text()
    assert ptap_contacts(copy / "build" / "gds" / "ub_filltap_1.gds")[2] == []

    # make kitlvs with this interpreter; the copy's ubrik comes first on the path
    (copy / "build" / ".installed").touch()
    env = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run(["make", "kitlvs", f"PYTHON={sys.executable}"], cwd=copy, env=env,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert f"kitlvs: ub_filltap_1 {MISSING_VSS}" in lines
    for cell in ("ub_tap_gr", "ub_filltap_2", "ub_filltap_4"):
        assert f"kitlvs: {cell} matches" in lines


@pytest.mark.parametrize("failing, judged", [
    (None, ["ub_tap_gr", *FILLTAPS, "ub_antenna"]),
    ("magic ub_tap_gr", [*FILLTAPS, "ub_antenna"]),
    ("kitlvs build/gds/ub_filltap_4.gds", ["ub_tap_gr", *FILLTAPS, "ub_antenna"]),
])
def test_make_kitlvs_runs_every_cell(failing, judged, tmp_path):
    folder = tmp_path / "project"
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, folder / name)
    (folder / "build").mkdir()
    (folder / "build" / ".installed").touch()

    # a stand-in for ubrik that logs its calls and fails the one named
    calls = tmp_path / "calls.log"
    fake = tmp_path / "fake_ubrik"
    script = f'#!/bin/sh\necho "$*" >> {calls}\n'
    if failing:
        script += f'case "$*" in "{failing}"*) exit 1;; esac\n'
    fake.write_text(script)
    fake.chmod(0o755)

    result = subprocess.run(["make", "kitlvs", f"UBRIK={fake}"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert (result.returncode == 0) == (failing is None), result.stdout + result.stderr
    logged = calls.read_text().splitlines()
    assert [line.split()[1] for line in logged if line.startswith("magic")] == ["ub_tap_gr", *FILLTAPS, "ub_antenna"]
    assert [line for line in logged if line.startswith("kitlvs")] == [
        f"kitlvs build/gds/{cell}.gds cells/{cell}/{cell}_ties.cdl --cell {cell}" for cell in judged]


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
