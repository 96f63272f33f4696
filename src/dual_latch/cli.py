"""The dl command"""

import argparse
import sys

from . import char as characterisation
from . import check as checking
from .devices import GenerationError
from .generate import CELLS, generate


def gen(args):
    for cell in args.cells:
        try:
            generate(cell, args.out, kit=args.kit)
        except GenerationError as error:
            print(f"dl gen: error: {error}", file=sys.stderr)
            return 1
    return 0


def check(args):
    checks = [name for name in ("drc", "lvs") if getattr(args, name)]
    try:
        ok = checking.check(args.cells, checks, report_path=args.report)
    except checking.CheckError as error:
        print(f"dl check: error: {error}", file=sys.stderr)
        return 1
    print("dl check: " + ("all items pass" if ok else "some items fail"))
    return 0 if ok else 1


def char(args):
    try:
        characterisation.characterise(args.corner or ["typ", "slow"])
    except characterisation.CharError as error:
        print(f"dl char: error: {error}", file=sys.stderr)
        return 1
    return 0


def sheet(args):
    from .sheet import SheetError, sheet as datasheet
    try:
        print(datasheet(args.cell), end="")
    except (SheetError, GenerationError) as error:
        print(f"dl sheet: error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dl", description="dual-latch divider cells")
    commands = parser.add_subparsers(dest="command", required=True)

    gen_parser = commands.add_parser("gen", help="generate layout and LEF")
    gen_parser.add_argument("cells", nargs="+", metavar="CELL", help=", ".join(sorted(CELLS)))
    gen_parser.add_argument("--out", default="build", help="output folder (default build)")
    gen_parser.add_argument("--kit", default="ihp-sg13g2", help="kit under $PDK_ROOT")
    gen_parser.set_defaults(handler=gen)

    check_parser = commands.add_parser("check", help="print sign-off items of cells")
    check_parser.add_argument("cells", nargs="+", metavar="CELL")
    check_parser.add_argument("--drc", action="store_true", help="the kit's KLayout DRC deck")
    check_parser.add_argument("--lvs", action="store_true", help="Magic extraction and Netgen")
    check_parser.add_argument("--report", help="read this report.json instead of running signoff")
    check_parser.set_defaults(handler=check)

    char_parser = commands.add_parser("char", help="characterise the extracted cells")
    char_parser.add_argument("--corner", action="append", metavar="NAME",
                             help="typ or slow, repeatable (default both)")
    char_parser.set_defaults(handler=char)

    sheet_parser = commands.add_parser("sheet", help="print a cell's datasheet")
    sheet_parser.add_argument("cell", metavar="CELL")
    sheet_parser.set_defaults(handler=sheet)

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
