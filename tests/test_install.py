import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NEUTRAL = "/"


def clone(folder):
    """The files that the install reads, as a fresh clone has them."""
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, folder / name)
    shutil.copytree(ROOT / "ubrik", folder / "ubrik", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def install(folder):
    env = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "VIRTUAL_ENV")}
    result = subprocess.run(["make", "--no-print-directory", "build/.installed"], cwd=folder, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return env


def usage_line(folder, env):
    """The first line that the folder's own ubrik command prints, run from elsewhere."""
    result = subprocess.run([str(folder / "build" / "venv" / "bin" / "ubrik"), "--help"], cwd=NEUTRAL, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()[0]


def test_two_clones_run_their_own_code(tmp_path):
    first, second = clone(tmp_path / "first"), clone(tmp_path / "second")
    cli = second / "ubrik" / "cli.py"
    cli.write_text(cli.read_text().replace('prog="ubrik"', 'prog="ubrik-second"'))

    # the second install must not take the first one's command over
    env = install(first)
    install(second)
    assert usage_line(first, env).startswith("usage: ubrik [")
    assert usage_line(second, env).startswith("usage: ubrik-second [")

    # the machine's interpreter gained no ubrik from either clone
    host = shutil.which("python3", path=env.get("PATH"))
    found = subprocess.run([host, "-c", "import ubrik; print(ubrik.__file__)"], cwd=NEUTRAL, env=env,
                           capture_output=True, text=True)
    assert str(tmp_path) not in found.stdout


def test_the_environment_sees_the_kits_klayout(tmp_path):
    folder = clone(tmp_path / "clone")
    env = install(folder)
    result = subprocess.run([str(folder / "build" / "venv" / "bin" / "python"), "-c",
                             "import klayout.db, ubrik.cli; print(ubrik.cli.__file__)"],
                            cwd=NEUTRAL, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(folder / "ubrik" / "cli.py")


def older_python():
    # pyenv's shim for python3.10 exists but refuses to run unless that version is selected
    candidates = [*sorted(Path("/root/.pyenv/versions").glob("3.10.*/bin/python")), Path("/usr/bin/python3.10")]
    found = [str(path) for path in candidates if path.is_file()]
    assert found, "no Python 3.10 on this machine to show why requires-python starts at 3.11"
    return found[0]


def test_python_before_3_11_fails_to_import_the_package():
    # requires-python starts at 3.11 because the rule loaders import tomllib, new in 3.11
    result = subprocess.run([older_python(), "-c", "import ubrik.rules"], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "PYTHONPATH"})
    assert result.returncode != 0
    assert "No module named 'tomllib'" in result.stderr
