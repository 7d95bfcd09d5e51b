"""wharf command line"""

import argparse
import sys
from pathlib import Path

from wharf import cells, netlist, sizes
from wharf.layout import LayoutError, check, tech


def _netlist(arguments):
    for path in netlist.write_cells(arguments.sizes, arguments.folder, arguments.cell):
        print(f"wrote {path}")


def _layout(arguments):
    table = sizes.load(arguments.sizes)
    layers = tech.load(arguments.kit)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.cell or cells.names():
        drawn = cells.module(name).layout(table, layers)
        path = folder / f"{name}.gds"
        drawn.layout.write(str(path))
        width, height = drawn.size
        print(f"wrote {path} ({name}, {width:.2f} x {height:.2f} um, layers from {layers.path})")


def _check_layout(arguments):
    result = check.check(arguments.gds, arguments.cell, arguments.kit)
    for line in result.lines():
        print(line)
    return 1 if result.findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wharf")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the schematic netlists of a sizes file")
    write.add_argument("sizes", help="sizes file, such as targets/comparator_1v2.sizes.toml")
    write.add_argument("folder", help="folder for the netlists, such as build/cells")
    write.add_argument("--cell", action="append", help="a registered cell (default: every one)")
    write.set_defaults(action=_netlist)

    draw = commands.add_parser("layout", help="draw the layouts of a sizes file")
    draw.add_argument("sizes", help="sizes file, such as targets/comparator_1v2.sizes.toml")
    draw.add_argument("folder", help="folder for the GDS, such as build/gds")
    draw.add_argument("--cell", action="append", help="a registered cell (default: every one)")
    draw.add_argument("--kit", default=tech.DEFAULT_KIT, help="kit under $PDK_ROOT whose layers to use")
    draw.set_defaults(action=_layout)

    inspect = commands.add_parser("check-layout", help="check a drawn cell for mirror symmetry, guard rings and dummies")
    inspect.add_argument("gds", help="GDS file, such as build/gds/amplifier_pair.gds")
    inspect.add_argument("cell", help="a registered cell in that file")
    inspect.add_argument("--kit", default=tech.DEFAULT_KIT, help="kit under $PDK_ROOT whose layers to use")
    inspect.set_defaults(action=_check_layout)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.action(arguments)
    except (sizes.SizesError, tech.TechError, cells.CellError, netlist.NetlistError, LayoutError,
            check.CheckError) as error:
        print(f"wharf {arguments.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
