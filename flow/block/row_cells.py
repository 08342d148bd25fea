"""The row cells that signoff's configuration lists, and the block's kept instance of each."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ubrik.errors import UbrikError  # noqa: E402
from ubrik.rules import load_toml  # noqa: E402

TIE_CELL = "ub_tielo"
TIE_PIN = "L_LO"
# the tie-high cell, where the list holds one, takes every other spare input
TIE_HIGH_CELL = "ub_tiehi"
TIE_HIGH_PIN = "L_HI"
MODULE = "ub_spares"


def _read(path, seen=()):
    path = Path(path)
    if path in seen:
        raise UbrikError(f"{path}: included twice")
    config = load_toml(path, "signoff configuration")

    # included files add up, as signoff reads them
    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [config]
    for include in includes:
        parts += _read(ROOT / include, seen + (path,))
    return parts


def row_cells(config_path):
    """The row cells of a signoff configuration in its order, and its [library] table."""
    library, extra = {}, []
    for part in _read(config_path):
        library.update(part.get("library", {}))
        extra += part.get("cell", [])
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise UbrikError(f"{config_path}: library.cells is not a list of cell names")
    cells = list(cells)
    for entry in extra:
        if not isinstance(entry.get("name"), str):
            raise UbrikError(f"{config_path}: a [[cell]] has no name")
        if entry["name"] not in cells:
            cells.append(entry["name"])
    blocks = {entry["name"] for entry in extra if entry.get("row") is False}
    return [cell for cell in cells if cell not in blocks], library


def _ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UbrikError(f"{path}: can't read the Verilog model of {cell}: {error.strerror}") from None
    module = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)^\s*endmodule",
                       text, re.S | re.M)
    if not module:
        raise UbrikError(f"{path}: no module {cell}")
    ports = []
    for direction, names in re.findall(r"^\s*(input|output)\s+([\w\s,]+);", module.group(2), re.M):
        ports += [(direction, name.strip()) for name in names.split(",")]
    return ports


def spares_verilog(config_path):
    """A module with one kept instance of each row cell; the tie cells drive every input, in turn."""
    cells, library = row_cells(config_path)
    if TIE_CELL not in cells:
        raise UbrikError(f"{config_path}: {TIE_CELL}, which drives the spare inputs, is not listed")
    pattern = library.get("verilog")
    if not pattern:
        raise UbrikError(f"{config_path}: library.verilog is not set")

    ties = {TIE_CELL: (TIE_PIN, "tie_low")}
    if TIE_HIGH_CELL in cells:
        ties[TIE_HIGH_CELL] = (TIE_HIGH_PIN, "tie_high")
    wires = [wire for _, wire in ties.values()]
    lines = [f"// Kept instances of the row cells of {Path(config_path).name}, written by flow/block/row_cells.py.",
             f"module {MODULE} ();", f"  wire {', '.join(wires)};", ""]
    taken = 0
    for cell in cells:
        for key in ("layout", "lef"):
            for view in [library.get(key)] if isinstance(library.get(key), str) else library.get(key, []):
                if not (ROOT / view.format(cell=cell)).is_file():
                    raise UbrikError(f"{view.format(cell=cell)}: {cell} has no such {key} view for the block")
        ports = _ports(ROOT / pattern.format(cell=cell), cell)
        if cell in ties:
            pin, wire = ties[cell]
            if ("output", pin) not in ports:
                raise UbrikError(f"{pattern.format(cell=cell)}: {cell} has no output {pin}")
            connections = [f".{pin}({wire})"]
        else:
            connections = []
            for direction, name in ports:
                if direction == "input":
                    connections.append(f".{name}({wires[taken % len(wires)]})")
                    taken += 1
        lines.append(f"  (* keep *) {cell} keep_{cell} ({', '.join(connections)});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, e.g. signoff/ubrik.toml")
    parser.add_argument("--verilog", metavar="OUT", help="write the module of kept instances here")
    args = parser.parse_args(argv)
    try:
        if args.verilog:
            text = spares_verilog(args.config)
            Path(args.verilog).parent.mkdir(parents=True, exist_ok=True)
            Path(args.verilog).write_text(text)
        else:
            print(" ".join(row_cells(args.config)[0]))
    except UbrikError as error:
        print(f"row_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
