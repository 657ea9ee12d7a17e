# ------------------------------------------------------------------------------
# cli.py    jalstimsizer command line
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .kit import SizesError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jalstimsizer", description="Analog block sizing on sky130A")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render sizes.toml into the block's netlist")
    netlist.add_argument("block", nargs="?", default="blocks/stim_driver")
    netlist.add_argument("-o", "--out")

    layout = commands.add_parser("layout", help="write the Magic script and draw the block")
    layout.add_argument("block", nargs="?", default="blocks/stim_driver")
    layout.add_argument("--build", default="build")
    layout.add_argument("--script-only", action="store_true")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            from .netlist import write_netlist
            print(write_netlist(args.block, args.out))
        elif args.command == "layout":
            from .layout import draw
            print(draw(Path(args.block), Path(args.build), run=not args.script_only))
    except SizesError as error:
        print(f"jalstimsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
