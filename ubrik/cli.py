"""The ubrik command."""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubrik")
    commands = parser.add_subparsers(dest="command", required=True)

    graph = commands.add_parser("graph", help="diffusion graphs, Euler path and tracks of one subcircuit")
    graph.add_argument("cdl")
    graph.add_argument("--subckt")
    graph.add_argument("--pairing", choices=["thesis", "exact"], default="thesis")
    graph.add_argument("--json", action="store_true")

    build = commands.add_parser("build", help="generate the Magic Tcl of cells")
    build.add_argument("cells", nargs="*")
    build.add_argument("--out", default="build")

    magic = commands.add_parser("magic", help="run Magic on a layout script and write GDS")
    magic.add_argument("cells", nargs="*")
    magic.add_argument("--out", default="build")

    lef = commands.add_parser("lef", help="write the LEF abstract of cells from their GDS")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--out", default="build")

    args = parser.parse_args(argv)
    try:
        if args.command == "graph":
            from ubrik.report import graph_command
            return graph_command(args)
        from ubrik.build import build_command, magic_command, lef_command
        return {"build": build_command, "magic": magic_command, "lef": lef_command}[args.command](args)
    except Exception as error:  # every failure ends with a named message and a non-zero exit
        from ubrik.errors import UbrikError
        if isinstance(error, UbrikError):
            print(f"ubrik: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
