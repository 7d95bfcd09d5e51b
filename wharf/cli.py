"""wharf command line"""

import argparse
import sys
from pathlib import Path

from wharf import cells, netlist, sizes
from wharf.layout import tech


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
    raise cells.CellError("the layout check is not built yet, so no layout can pass it")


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

    check = commands.add_parser("check-layout", help="check drawn layouts for guard rings, dummies and mirror symmetry")
    check.add_argument("folder", help="folder of the GDS, such as build/gds")
    check.set_defaults(action=_check_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (sizes.SizesError, tech.TechError, cells.CellError, netlist.NetlistError) as error:
        print(f"wharf {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
