import os
from pathlib import Path

import pytest

from ubrik.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    return code, capsys.readouterr().err


def assert_one_line(error, *names):
    assert error.startswith("ubrik: ") and error.count("\n") == 1, error
    assert "internal error" not in error, error
    for name in names:
        assert str(name) in error, error


def files(folder):
    return sorted(path.relative_to(folder) for path in Path(folder).rglob("*") if not path.is_dir())


# an output folder that can't be made

def commands(tmp_path):
    return {
        "build": ["build", "ub_tap_gr", "--out"],
        "magic": ["magic", "ub_tap_gr", "--out"],
        "lef": ["lef", "ub_tap_gr", "--out"],
        "characterise": ["characterise", "ub_tielo", "--corner", "tt", "--out"],
        "decap --out": ["decap", "--corner", "tt", "--runs", tmp_path / "runs", "--out"],
        "decap --runs": ["decap", "--corner", "tt", "--out", tmp_path / "datasheets", "--runs"],
    }


COMMANDS = ["build", "magic", "lef", "characterise", "decap --out", "decap --runs"]


@pytest.mark.parametrize("command", COMMANDS)
def test_output_folder_under_a_file(tmp_path, capsys, command):
    blocker = tmp_path / "some.cdl"
    blocker.write_text("* not a folder\n")
    code, error = run(capsys, *commands(tmp_path)[command], blocker / "sub")
    assert code == 1
    assert_one_line(error, f"{blocker} is a file, not a folder")
    assert sorted(tmp_path.iterdir()) == [blocker]
    assert blocker.read_text() == "* not a folder\n"


@pytest.mark.parametrize("command", COMMANDS)
def test_output_folder_under_proc(tmp_path, capsys, command):
    code, error = run(capsys, *commands(tmp_path)[command], "/proc/ubrik")
    assert code == 1
    assert_one_line(error, "/proc/ubrik")
    assert not os.path.exists("/proc/ubrik")
    assert files(tmp_path) == []


# the cell list and the hardening rules

LIBRARIES = {
    "garbled": (CASES / "library" / "garbled.toml", "not valid TOML"),
    "not UTF-8": (CASES / "library" / "not_utf8.toml", "not UTF-8"),
    "folder": (CASES / "library", "Is a directory"),
}


@pytest.mark.parametrize("case", LIBRARIES)
def test_unreadable_cell_list(tmp_path, capsys, case):
    path, cause = LIBRARIES[case]
    code, error = run(capsys, "build", "--library", path, "--out", tmp_path / "out")
    assert code == 1
    assert_one_line(error, path, cause)
    assert not (tmp_path / "out").exists()


def hardening_variant(tmp_path, value):
    text = (ROOT / "rules" / "hardening.toml").read_text()
    section = text.index("[HR_NP]")
    start = text.index("\nmin = ", section) + 1
    end = text.index("\n", start)
    path = tmp_path / "hardening.toml"
    path.write_text(text[:start] + f"min = {value}" + text[end:])
    return path


RULES = {
    "garbled": (lambda tmp_path: CASES / "rules" / "garbled.toml", "not valid TOML"),
    "not UTF-8": (lambda tmp_path: CASES / "rules" / "not_utf8.toml", "not UTF-8"),
    "folder": (lambda tmp_path: CASES / "rules", "Is a directory"),
    "string": (lambda tmp_path: hardening_variant(tmp_path, '"one"'), "HR_NP.min is 'one', not a positive length"),
    "negative": (lambda tmp_path: hardening_variant(tmp_path, "-1.0"), "HR_NP.min is -1.0, not a positive length"),
}


@pytest.mark.parametrize("case", RULES)
def test_bad_hardening_rules(tmp_path, capsys, case):
    make, cause = RULES[case]
    path = make(tmp_path)
    code, error = run(capsys, "harden", tmp_path / "cell.gds", "--rules", path)
    assert code == 1
    assert_one_line(error, path, cause)


# the build writes every script or none

def test_build_stops_before_writing_a_good_cell(tmp_path, capsys):
    library = CASES / "library" / "partial" / "library.toml"
    code, error = run(capsys, "build", "--library", library, "--out", tmp_path / "out")
    assert code == 1
    assert_one_line(error, "ub_bad.cdl", "no port VSS")
    assert not (tmp_path / "out").exists()


def test_write_failing_midway_leaves_the_earlier_set(tmp_path, capsys, monkeypatch):
    import ubrik.magic

    folder = tmp_path / "out" / "layout"
    folder.mkdir(parents=True)
    (folder / "ub_tap_gr.tcl").write_text("# earlier\n")
    written = []
    original = ubrik.magic.write_tcl

    def full_disk(cell, path):
        if written:
            raise OSError(28, "No space left on device", str(path))
        written.append(path)
        return original(cell, path)

    monkeypatch.setattr(ubrik.magic, "write_tcl", full_disk)
    code, error = run(capsys, "build", "ub_tap_gr", "ub_tielo", "--out", tmp_path / "out")
    assert code == 1
    assert_one_line(error, "No space left on device")
    assert files(tmp_path / "out") == [Path("layout/ub_tap_gr.tcl")]
    assert (folder / "ub_tap_gr.tcl").read_text() == "# earlier\n"


# the command line's net for operating system errors

def test_os_error_names_its_file(monkeypatch, capsys):
    import ubrik.build

    def denied(path=None):
        raise PermissionError(13, "Permission denied", "/srv/cells/library.toml")

    monkeypatch.setattr(ubrik.build, "library", denied)
    code, error = run(capsys, "build", "--out", "unused")
    assert (code, error) == (1, "ubrik: /srv/cells/library.toml: Permission denied\n")


def test_os_error_without_a_file_stays_internal(monkeypatch, capsys):
    import ubrik.build

    def broken(path=None):
        raise OSError("socket closed")

    monkeypatch.setattr(ubrik.build, "library", broken)
    code, error = run(capsys, "build", "--out", "unused")
    assert code == 2
    assert error.startswith("ubrik: internal error OSError: socket closed (test_errors.py:")


# the sign-off limits' corners

@pytest.mark.parametrize("text", ['[corner]\nname = "tt"\n', "corner = 3\n", 'corner = ["tt"]\n'])
def test_corners_not_an_array_of_tables(tmp_path, text):
    from ubrik.characterise import corner
    from ubrik.errors import UbrikError

    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(UbrikError, match=r"limits\.toml: corner must be an array of tables"):
        corner("tt", path)
