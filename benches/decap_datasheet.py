"""A decap's simulated capacitance against its datasheet value at the run's corner."""

import os
import re
import sys
from pathlib import Path

# the package of this checkout, installed or not
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ubrik.decap import datasheet_value
from ubrik.errors import UbrikError

FIGURE = re.compile(r"^cap_ff = (\S+)\s*$", re.M)


def main(arguments):
    if len(arguments) != 1:
        raise UbrikError("usage: decap_datasheet.py CELL, the decap whose datasheet value the run is judged against")
    cell = arguments[0]
    try:
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise UbrikError(f"{missing.args[0]} is not set, so this is not a signoff bench run")
    try:
        found = FIGURE.findall((folder / "run.log").read_text())
    except OSError as error:
        raise UbrikError(f"{folder / 'run.log'}: can't read the deck's output ({error.strerror})")
    if len(found) != 1:
        raise UbrikError(f"{folder / 'run.log'}: {len(found)} cap_ff lines, expected one")
    try:
        measured = float(found[0])
    except ValueError:
        raise UbrikError(f"{folder / 'run.log'}: can't read cap_ff = {found[0]}")

    expected = datasheet_value(cell, corner)
    print(f"datasheet_ff = {expected:g}")
    print(f"cap_vs_datasheet_pct = {100 * (measured / expected - 1):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except UbrikError as error:
        print(f"decap_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
