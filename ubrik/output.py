"""Output folders and all-or-none writes for the commands that write files."""

import os
from contextlib import suppress
from pathlib import Path

from ubrik.errors import UbrikError


def check_folder(path):
    """Stop before any work on an output folder that sits under a file."""
    path = Path(path)
    for folder in (path, *path.parents):
        if folder.exists() or folder.is_symlink():
            if not folder.is_dir():
                raise UbrikError(f"{path}: {folder} is a file, not a folder")
            break
    return path


def make_folder(folder):
    """Make a folder and the parents it lacks, and return those made, outermost first."""
    folder = check_folder(folder)
    missing = [parent for parent in (folder, *folder.parents) if not parent.is_dir()]
    missing.reverse()
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        remove_folders(missing)
        place = missing[0].parent if missing else folder
        raise UbrikError(f"{folder}: can't make a folder in {place} ({error.strerror or error})") from None
    return missing


def remove_folders(made):
    for folder in reversed(made):
        with suppress(OSError):
            folder.rmdir()


def output_folder(path):
    make_folder(path)
    return Path(path)


def write_files(items):
    """Write every file of a mapping from path to text, or to a writer taking a path, or none of them.

    Each file goes to a scratch name beside it and is renamed over it only once every scratch file
    is written, so a full disk or a bad folder leaves the old files as they were.
    """
    paths = [Path(path) for path in items]
    made = []
    try:
        for folder in dict.fromkeys(path.parent for path in paths):
            made += make_folder(folder)
    except UbrikError:
        remove_folders(made)
        raise

    scratch = []
    path = None
    try:
        for path, content in zip(paths, items.values()):
            scratch.append(path.with_name(f".{path.name}.partial"))
            if callable(content):
                content(scratch[-1])
            else:
                scratch[-1].write_text(content)
        for path, temporary in zip(paths, scratch):
            os.replace(temporary, path)
    except OSError as error:
        for temporary in scratch:
            with suppress(OSError):
                temporary.unlink(missing_ok=True)
        remove_folders(made)
        raise UbrikError(f"{path}: can't be written ({error.strerror or error})") from None
    return paths
