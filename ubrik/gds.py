"""Reading GDS files with klayout.db."""

from pathlib import Path

from ubrik.errors import UbrikError


def read_gds(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise UbrikError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UbrikError(f"{path}: can't read the GDS ({str(error).splitlines()[0]})")
    return layout
