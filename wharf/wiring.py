"""Wiring capacitance table"""

import argparse
import dataclasses
import hashlib
import math
import re
import sys
import tomllib
from pathlib import Path

from wharf.conditions import spice_number

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("vdd", "vss")

# Substrate net of a Magic extraction, as the kit's sky130A.magicrc sets SUB
SUBSTRATE = "vsubs"

NODE = re.compile(r"[a-z][a-z0-9_]*")
INLINE_COMMENT = re.compile(r"\s[$;]")
FF = 1e-15
TOP_KEYS = ("cell", "source", "sha256", "supplies", "between_supplies_ff", "ground_ff", "coupling_ff")


class WiringError(ValueError):
    """A netlist or wiring table that can't be used, with the file and the line, net or field named."""


@dataclasses.dataclass(frozen=True)
class Wiring:
    ground: dict
    coupling: dict
    path: Path
    source: str
    sha256: str

    def between(self, first, second):
        """Coupling between two nodes in farads, 0 where the table has none."""
        return self.coupling.get(tuple(sorted((first, second))), 0.0)

    def carried(self, nodes):
        """The table cut down to the nodes of another circuit, as a first guess of its wiring before it
        is drawn; the wiring of the nodes that it lacks is dropped."""
        nodes = set(nodes)
        return dataclasses.replace(self, ground={node: value for node, value in self.ground.items() if node in nodes},
                                   coupling={pair: value for pair, value in self.coupling.items()
                                             if set(pair) <= nodes})


def _lines(path):
    """(line number, fields) of each element and dot line, with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror or error}") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = INLINE_COMMENT.split(line, 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise WiringError(f"{path}: line {number}: continuation with no line before it")
            found[-1][1].extend(([words[0][1:]] if words[0][1:] else []) + words[1:])
            continue
        found.append((number, words))
    return found


def _body(path, cell):
    """The lines between .subckt CELL and its .ends."""
    inside, body = False, []
    for number, words in _lines(path):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside:
                raise WiringError(f"{path}: line {number}: .subckt {cell} inside itself")
            inside = True
            body.append((number, words))
        elif not inside:
            continue
        elif keyword == ".subckt":
            raise WiringError(f"{path}: line {number}: {' '.join(words[:2])} inside {cell}, which must be flat")
        elif keyword == ".ends":
            return body
        else:
            body.append((number, words))
    if inside:
        raise WiringError(f"{path}: .subckt {cell} has no .ends")
    raise WiringError(f"{path}: no .subckt {cell}")


def schematic_nodes(path, cell):
    """Every net of a cell's schematic netlist, in lower case."""
    nodes = set()
    for number, words in _body(path, cell):
        head = [word for word in words if "=" not in word]
        letter = words[0][0].lower()
        if letter == ".":
            nodes.update(head[2:] if words[0].lower() == ".subckt" else [])
        elif letter == "x":
            nodes.update(head[1:-1])
        elif letter == "m":
            nodes.update(head[1:5])
        elif letter in "rcldvi":
            nodes.update(head[1:3])
        else:
            raise WiringError(f"{path}: line {number}: element {words[0]} of a kind that wharf.wiring can't read")
    found = {node.lower() for node in nodes}
    bad = sorted(node for node in found if not NODE.fullmatch(node))
    if bad:
        raise WiringError(f"{path}: nets {', '.join(bad)} are not node names of the form {NODE.pattern}")
    return found


def capacitors(path, cell, nodes):
    """(line number, first net, second net, farads) of each capacitor, the nets named as schematic nodes."""
    supplies = set(SUPPLIES) | {SUBSTRATE}
    found = []
    for number, words in _body(path, cell):
        if not words[0].lower().startswith("c"):
            continue
        where = f"{path}: line {number}"
        if len(words) != 4:
            raise WiringError(f"{where}: {' '.join(words)!r} is not a capacitor NAME NET NET VALUE")
        value = spice_number(words[3])
        if value is None or not math.isfinite(value) or value < 0:
            raise WiringError(f"{where}: {words[0]}: {words[3]!r} is not a capacitance of 0 or more")

        # Map each net to a schematic node by name
        ends = []
        for net in words[1:3]:
            name = net.lower()
            if name not in nodes and name not in supplies:
                raise WiringError(f"{where}: {words[0]}: net {net} is no node of the schematic")
            ends.append(name)
        if ends[0] == ends[1]:
            raise WiringError(f"{where}: {words[0]}: both ends are on {ends[0]}")
        found.append((number, ends[0], ends[1], value))
    return found


def tally(path, cell, nodes):
    """Ground capacitance of each node, coupling of each pair and the sum between supplies, in farads."""
    supplies = set(SUPPLIES) | {SUBSTRATE}
    ground = {node: 0.0 for node in nodes if node not in supplies}
    coupling, dropped = {}, 0.0
    found = capacitors(path, cell, nodes)
    if not found:
        raise WiringError(f"{path}: .subckt {cell} holds no capacitor")
    for _, first, second, value in found:
        if first in supplies and second in supplies:
            dropped += value
        elif first in supplies:
            ground[second] += value
        elif second in supplies:
            ground[first] += value
        else:
            pair = tuple(sorted((first, second)))
            coupling[pair] = coupling.get(pair, 0.0) + value
    if not coupling and not any(ground.values()):
        raise WiringError(f"{path}: every capacitor of {cell} lies between two supplies, so the table would be empty")
    return ground, coupling, dropped


def _source_name(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def render(extracted, cell, schematic=None):
    """The table's text for a cell from its extracted netlist and its schematic (default cells/CELL.spice)."""
    schematic = Path(schematic) if schematic else ROOT / "cells" / f"{cell}.spice"
    nodes = schematic_nodes(schematic, cell)
    for supply in SUPPLIES:
        if supply not in nodes:
            raise WiringError(f"{schematic}: the cell {cell} has no supply net {supply}")
    ground, coupling, dropped = tally(extracted, cell, nodes)
    digest = hashlib.sha256(Path(extracted).read_bytes()).hexdigest()
    source = _source_name(extracted)
    supplies = ", ".join(f'"{name}"' for name in (*SUPPLIES, SUBSTRATE))

    lines = [f"# Generated by wharf.wiring from {source}. Do not edit by hand.",
             "# Capacitances are in fF, summed over the capacitors of the extracted netlist.",
             "# Capacitors between two supplies are dropped, and between_supplies_ff is their sum.",
             "",
             f'cell = "{cell}"',
             f'source = "{source}"',
             f'sha256 = "{digest}"',
             f"supplies = [{supplies}]",
             f"between_supplies_ff = {dropped / FF:.5f}",
             "",
             "# Each node to the supplies",
             "[ground_ff]"]
    lines += [f"{node} = {value / FF:.5f}" for node, value in sorted(ground.items())]
    lines += ["", "# Each pair of nodes, names sorted", "[coupling_ff]"]
    lines += [f'"{first} {second}" = {value / FF:.5f}' for (first, second), value in sorted(coupling.items())]
    return "\n".join(lines) + "\n", ground, coupling


def generate(extracted, cell, out, schematic=None):
    """Write the table and return its ground and coupling entries in farads."""
    text, ground, coupling = render(extracted, cell, schematic)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return ground, coupling


def _number(path, dotted, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise WiringError(f"{path}: {dotted}: {value!r} is not a capacitance of 0 fF or more")
    return float(value) * FF


def _node(path, dotted, name):
    if not isinstance(name, str) or not NODE.fullmatch(name):
        raise WiringError(f"{path}: {dotted}: {name!r} is not a node name of the form {NODE.pattern}")
    if name in SUPPLIES or name == SUBSTRATE:
        raise WiringError(f"{path}: {dotted}: {name} is a supply, which the table holds no entry for")
    return name


def _table(path, data, key):
    if key not in data:
        raise WiringError(f"{path}: {key}: missing")
    if not isinstance(data[key], dict):
        raise WiringError(f"{path}: {key}: not a table")
    return data[key]


def path_of(cell, folder="cells"):
    """The wiring table of a cell; a relative folder is taken from the project's root."""
    folder = Path(folder)
    return (folder if folder.is_absolute() else ROOT / folder) / f"{cell}.wiring.toml"


def load(cell, folder="cells"):
    """The wiring table of a cell, in farads; a relative folder is taken from the project's root."""
    path = path_of(cell, folder)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise WiringError(f"{path}: no wiring table; write it with python -m wharf.wiring") from None
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{path}: not TOML: {error}") from None

    # Check the top level
    unknown = sorted(set(data) - set(TOP_KEYS))
    if unknown:
        raise WiringError(f"{path}: {unknown[0]}: unknown key; known are {', '.join(TOP_KEYS)}")
    for key in ("cell", "source", "sha256"):
        if not isinstance(data.get(key), str):
            raise WiringError(f"{path}: {key}: missing or not a string")
    if data["cell"] != cell:
        raise WiringError(f"{path}: cell: {data['cell']!r} where {cell!r} was asked for")
    if not re.fullmatch(r"[0-9a-f]{64}", data["sha256"]):
        raise WiringError(f"{path}: sha256: {data['sha256']!r} is not a sha256 digest")
    if data.get("supplies") != [*SUPPLIES, SUBSTRATE]:
        raise WiringError(f"{path}: supplies: {data.get('supplies')!r} where wharf.wiring takes "
                          f"{', '.join((*SUPPLIES, SUBSTRATE))}")
    if "between_supplies_ff" not in data:
        raise WiringError(f"{path}: between_supplies_ff: missing")
    _number(path, "between_supplies_ff", data["between_supplies_ff"])

    # Read each node's capacitance to the supplies
    ground = {}
    for name, value in _table(path, data, "ground_ff").items():
        dotted = f"ground_ff.{name}"
        ground[_node(path, dotted, name)] = _number(path, dotted, value)

    # Read each pair once, whichever order it is written in
    coupling, keys = {}, {}
    for key, value in _table(path, data, "coupling_ff").items():
        dotted = f'coupling_ff."{key}"'
        names = key.split(" ")
        if len(names) != 2 or names[0] == names[1]:
            raise WiringError(f"{path}: {dotted}: not a pair of two nodes such as \"in_a out_a\"")
        pair = tuple(sorted(_node(path, dotted, name) for name in names))
        if pair in coupling:
            raise WiringError(f'{path}: {dotted}: the same pair as coupling_ff."{keys[pair]}"')
        coupling[pair], keys[pair] = _number(path, dotted, value), key
    return Wiring(ground, coupling, path, data["source"], data["sha256"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wharf.wiring",
                                     description="write a cell's wiring capacitance table from its extracted netlist")
    parser.add_argument("extracted", help="extracted netlist, such as build/extracted/amplifier_pair.spice")
    parser.add_argument("cell", help="cell name, such as amplifier_pair")
    parser.add_argument("out", help="table to write, such as cells/amplifier_pair.wiring.toml")
    parser.add_argument("--schematic", help="schematic netlist whose nets are the nodes (default cells/CELL.spice)")
    arguments = parser.parse_args(argv)
    try:
        ground, coupling = generate(arguments.extracted, arguments.cell, arguments.out, arguments.schematic)
    except WiringError as error:
        print(f"wharf.wiring: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out} ({len(ground)} nodes, {len(coupling)} couplings, from {arguments.extracted})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
