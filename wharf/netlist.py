"""Netlist writer"""

from pathlib import Path

import jinja2

from wharf import sizes as sizes_module

TEMPLATES = Path(__file__).parent / "templates"


def _size(mos):
    return f"w={mos.w:g} l={mos.l:g} nf={mos.fingers}"


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["size"] = _size
    return environment


def amplifier_pair(sizes, source_name=None):
    """The schematic netlist of amplifier_pair as text."""
    load_node = {half: "vdd" if sizes.load_source == "vdd" else f"hdr_{half}" for half in ("a", "b")}
    template = _environment().get_template("amplifier_pair.spice.j2")
    return template.render(source=source_name or sizes.path.as_posix(), mos=sizes.mos, resistor=sizes.resistor,
                           load_node=load_node)


def write_cells(sizes_path, folder):
    """Write every cell netlist of a sizes file into folder and return the paths."""
    sizes = sizes_module.load(sizes_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "amplifier_pair.spice"
    path.write_text(amplifier_pair(sizes, Path(sizes_path).as_posix()))
    return [path]
