"""The ubrik command."""

import argparse
import sys
import traceback
from pathlib import Path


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
    build.add_argument("--library", help="cell list, with each CDL in a folder of the cell's name beside it "
                                          "(default cells/library.toml)")

    magic = commands.add_parser("magic", help="run Magic on a layout script and write GDS")
    magic.add_argument("cells", nargs="*")
    magic.add_argument("--out", default="build")

    lef = commands.add_parser("lef", help="write the LEF abstract of cells from their GDS")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--out", default="build")

    access = commands.add_parser("access", help="on-grid Via1 access points of every signal pin of LEF macros")
    access.add_argument("lefs", nargs="+", metavar="LEF")
    access.add_argument("--cell", help="count this macro only")
    access.add_argument("--tracks", choices=["kit", "platform"], default="kit",
                        help="the technology LEF's tracks, or the flow platform's make_tracks.tcl")

    block_access = commands.add_parser("block-access",
                                       help="on-grid Via1 access points of every placed signal pin of a routed DEF")
    block_access.add_argument("def_file", metavar="DEF")
    block_access.add_argument("--lef-dir", help="where each ub_ master's LEF is, as <cell>.lef (default lef)")
    block_access.add_argument("--kit-lef", action="append", metavar="LEF",
                              help="LEF of the other masters (may be repeated, default the kit's cell LEF)")
    block_access.add_argument("--tech-lef", help="technology LEF (default the kit's)")

    pairing = commands.add_parser("pairing", help="the thesis's pairing rule beside the exact mode, row by row")
    pairing.add_argument("cdls", nargs="+", metavar="CDL")
    pairing.add_argument("--subckt", action="append", help="only these subcircuits (may be repeated)")

    widths = commands.add_parser("widths", help="the generator's widths on the kit's netlists beside the kit's")
    widths.add_argument("cells", nargs="*", help="kit cells (default: the eight that match ours)")
    widths.add_argument("--cdl", help="the kit's CDL (default under $PDK_ROOT)")
    widths.add_argument("--lef", help="the kit's cell LEF (default under $PDK_ROOT)")

    characterise = commands.add_parser("characterise", help="ngspice tables, capacitance, leakage and energy of cells")
    characterise.add_argument("cells", nargs="*")
    characterise.add_argument("--corner", choices=["tt", "ss"], required=True)
    characterise.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    characterise.add_argument("--out", help="default build/char, or build/char_kit with --kit")
    characterise.add_argument("--kit", metavar="CONFIG",
                              help="the kit's cells that this sign-off configuration lists, from its CDL and GDS")
    characterise.add_argument("--extracted", help="with --kit, where signoff extract wrote them "
                                                  "(default build/extracted_kit)")

    liberty = commands.add_parser("liberty", help="write a corner's Liberty from the characteriser's results")
    liberty.add_argument("--corner", choices=["tt", "ss"], required=True)
    liberty.add_argument("--char", default="build/char")
    liberty.add_argument("--out", default="build/lib")

    compare = commands.add_parser("compare", help="our cells beside the kit's nearest, by our own runs and by "
                                                  "the kit's Liberty")
    compare.add_argument("cells", nargs="*", help="our cells (default: every one with a kit counterpart)")
    compare.add_argument("--corner", action="append", choices=["tt", "ss"], help="default: tt and ss")
    compare.add_argument("--char", default="build/char")
    compare.add_argument("--kit-char", default="build/char_kit")
    compare.add_argument("--kit-lib", help="folder of the kit's Liberty files (default under $PDK_ROOT)")

    verilog = commands.add_parser("verilog", help="write each cell's Verilog model, with delays from the tt Liberty")
    verilog.add_argument("--lib", help="the tt Liberty (default: the one in build/lib)")
    verilog.add_argument("--out", default="build/verilog")

    decap = commands.add_parser("decap", help="each decap's datasheet capacitance, and the decaps beside the kit's")
    decap.add_argument("--corner", action="append", choices=["tt", "ss"], help="default: tt and ss")
    decap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    decap.add_argument("--runs", default="build/decap", help="run folders")
    decap.add_argument("--out", default="build/doc/datasheets")

    kitlvs = commands.add_parser("kitlvs", help="the kit's KLayout LVS deck on one cell, ties included")
    kitlvs.add_argument("gds")
    kitlvs.add_argument("schematic")
    kitlvs.add_argument("--cell", required=True)
    kitlvs.add_argument("--run-dir", help="the deck's run folder, emptied first (default build/kitlvs/CELL)")

    harden = commands.add_parser("harden", help="check the hardening rules HR_NP, HR_TAP and HR_GR on a GDS")
    harden.add_argument("gds")
    harden.add_argument("--cell", help="the cell to check (default: the file's only top cell)")
    harden.add_argument("--scope", choices=["cell", "block"], default="cell",
                        help="one library cell, or a placed row or block")
    harden.add_argument("--taps-from", action="append", metavar="CELL",
                        help="judge HR_TAP a second time, on a line of its own, counting only the guard taps "
                             "in these cells (may be repeated)")
    harden.add_argument("--rules", help="hardening rules (default rules/hardening.toml)")
    harden.add_argument("--library", help="cell list that gives each cell's LEF class, for the guard taps of "
                                          "tap and filler cells in cell scope (default cells/library.toml)")

    args = parser.parse_args(argv)
    try:
        if args.command == "graph":
            from ubrik.report import graph_command
            return graph_command(args)
        if args.command == "characterise":
            from ubrik.characterise import characterise_command
            return characterise_command(args)
        if args.command == "liberty":
            from ubrik.liberty import liberty_command
            return liberty_command(args)
        if args.command == "compare":
            from ubrik.compare import compare_command
            return compare_command(args)
        if args.command == "verilog":
            from ubrik.verilog import verilog_command
            return verilog_command(args)
        if args.command == "decap":
            from ubrik.decap import decap_command
            return decap_command(args)
        if args.command == "widths":
            from ubrik.widths import widths_command
            return widths_command(args)
        if args.command == "pairing":
            from ubrik.report import pairing_command
            return pairing_command(args)
        if args.command == "harden":
            from ubrik.harden import harden_command
            return harden_command(args)
        if args.command == "kitlvs":
            from ubrik.kitlvs import kitlvs_command
            return kitlvs_command(args)
        if args.command == "access":
            from ubrik.access import access_command
            return access_command(args)
        if args.command == "block-access":
            from ubrik.blockaccess import block_access_command
            return block_access_command(args)
        from ubrik.build import build_command, magic_command, lef_command
        return {"build": build_command, "magic": magic_command, "lef": lef_command}[args.command](args)
    except Exception as error:
        from ubrik.errors import UbrikError
        if isinstance(error, UbrikError):
            print(f"ubrik: {error}", file=sys.stderr)
            return 1
        # An OSError that names its file is the user's to fix. One that names no file stays internal.
        if isinstance(error, OSError) and error.filename is not None and error.strerror:
            print(f"ubrik: {error.filename}: {error.strerror}", file=sys.stderr)
            return 1
        # A fault of ubrik itself still ends in one line, with the place it was raised.
        frame = traceback.extract_tb(error.__traceback__)[-1]
        print(f"ubrik: internal error {type(error).__name__}: {error} "
              f"({Path(frame.filename).name}:{frame.lineno})", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
