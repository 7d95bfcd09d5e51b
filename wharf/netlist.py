"""Netlist writer"""

from pathlib import Path

import jinja2

from wharf import cells
from wharf import sizes as sizes_module
from wharf.layout import placer


class NetlistError(ValueError):
    """A netlist that can't be written from its sizes."""


def _number(value):
    return f"{value:.6g}"


def mos_line(device, mos_sizes, junctions):
    """One MOS instance with its size and the junction geometry that the layout draws."""
    mos = mos_sizes[device.slot]
    if device.name not in junctions:
        raise NetlistError(f"{device.name}: the floorplan draws no diffusion for it")
    junction = junctions[device.name]
    width, fingers = (round(mos.finger_width, 6), 1) if device.dummy else (mos.w, mos.fingers)
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {mos.model} "
            f"w={width:g} l={mos.l:g} nf={fingers} "
            f"as={_number(junction.source_area)} ad={_number(junction.drain_area)} "
            f"ps={_number(junction.source_perimeter)} pd={_number(junction.drain_perimeter)}")


def alone_junctions(devices, mos_sizes):
    """{device name: Junction} of each device as the placer draws it alone, in one island between end dummies.

    Only for netlists that no floorplan backs: the drawn cell shares stripes with its dummies and neighbours.
    """
    found = {}
    for device in devices:
        group = placer.single(device, mos_sizes[device.slot], device.bulk)
        found |= placer.junctions(group, {device.name: device})
    return found


def resistor_nodes(start, end, inner, segments):
    """The nodes of a resistor of that many segments from start to end; inner.format(number) names those between."""
    return [start] + [inner.format(number) for number in range(1, segments)] + [end]


def resistor_lines(name, start, end, inner, resistor, body="vss"):
    """A resistor in equal segments in series from start to end; inner.format(number) names the nodes between."""
    nodes = resistor_nodes(start, end, inner, resistor.segments)
    return [f"{name}{number} {nodes[number - 1]} {nodes[number]} {body} {resistor.model} "
            f"l={resistor.segment_length:g}" for number in range(1, resistor.segments + 1)]


def render(template, **values):
    """A netlist template filled in; a value that the template names and does not get is an error."""
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(template).render(**values)


def write_cells(sizes_path, folder, names=None):
    """Write the netlists of the named cells, or of every registered cell, and return the paths."""
    sizes = sizes_module.load(sizes_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names or cells.names():
        path = folder / f"{name}.spice"
        path.write_text(cells.module(name).netlist_text(sizes, Path(sizes_path).as_posix()))
        written.append(path)
    return written
