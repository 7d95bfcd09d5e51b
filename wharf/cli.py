"""wharf command line"""

import argparse
import sys

from wharf import netlist, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wharf")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write the cell netlists of a sizes file")
    write.add_argument("sizes")
    write.add_argument("folder")
    args = parser.parse_args(argv)

    try:
        for path in netlist.write_cells(args.sizes, args.folder):
            print(f"wrote {path}")
    except sizes.SizesError as error:
        print(f"wharf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
