"""Layout builder command"""

import argparse
import sys

from wharf import sizes as sizes_module
from wharf.layout import amplifier_pair, tech


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wharf.layout", description="Write the GDS of amplifier_pair.")
    parser.add_argument("sizes", help="sizes file, such as targets/comparator_1v2.sizes.toml")
    parser.add_argument("folder", help="folder for the GDS, such as build/gds")
    parser.add_argument("--kit", default=tech.DEFAULT_KIT, help="kit under $PDK_ROOT whose layers to use")
    arguments = parser.parse_args(argv)

    try:
        layers = tech.load(arguments.kit)
        path, drawn = amplifier_pair.write(arguments.sizes, arguments.folder, layers)
    except (tech.TechError, sizes_module.SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    width, height = drawn.size
    print(f"wrote {path} ({amplifier_pair.CELL}, {width:.2f} x {height:.2f} um, layers from {layers.path})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
