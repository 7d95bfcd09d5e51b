"""Sizes file reader"""

import dataclasses
import math
import re
from pathlib import Path

from wharf import cells, tables
from wharf.cells import CellError

MOS_DEVICES = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
RESISTOR_DEVICES = ("res_xhigh_po",)
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_LENGTH = 0.35
MIN_FINGER_WIDTH = 0.42
GRID = 0.005

# Keys of each kind of slot, in the order that messages list them
MOS_KEYS = ("device", "w", "l", "fingers")
STACK_KEY = "stack"
RESISTOR_KEYS = ("device", "w", "l", "segments")
TOP = "the top level"

# Tables that no cell asks for: the storage capacitors in pF, and the record of the search that wrote the file
CAPACITOR_KEYS = ("c1_pf", "c2_pf")
SEARCH_KEYS = {"command": str, "topology": str, "seed": int, "evaluations": int, "rounds": int, "cin_ff": list,
               "gain_ratio_before": float, "gain_ratio": float}
KINDS_OF_VALUE = {str: "a string", int: "a whole number", float: "a number", list: "a list"}


class SizesError(ValueError):
    """A sizes file that can't be used, with the file and field named."""


@dataclasses.dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float
    fingers: int
    stack: int = 1

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def finger_width(self):
        return self.w / self.fingers


@dataclasses.dataclass(frozen=True)
class Resistor:
    device: str
    w: float
    l: float
    segments: int

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}_{self.w:.2f}".replace(".", "p")

    @property
    def segment_length(self):
        return self.l / self.segments


@dataclasses.dataclass(frozen=True)
class Sizes:
    path: Path
    mos: dict
    resistors: dict
    choices: dict
    capacitors: dict = dataclasses.field(default_factory=dict)
    search: dict = dataclasses.field(default_factory=dict)

    def __getitem__(self, slot):
        for group in (self.mos, self.resistors, self.choices):
            if slot in group:
                return group[slot]
        raise KeyError(slot)


def _lookup(table, dotted):
    """The value at a dotted field, or None where it is missing; TOML has no null, so None is free."""
    value = table
    for word in dotted.split("."):
        if not isinstance(value, dict) or word not in value:
            return None
        value = value[word]
    return value


def _field(path, table, dotted):
    value = _lookup(table, dotted)
    if value is None:
        raise SizesError(f"{path}: {dotted}: missing")
    return value


def _number(path, table, dotted):
    value = _field(path, table, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizesError(f"{path}: {dotted}: {value!r} is not a positive number")
    return float(value)


def _count(path, table, dotted):
    value = _field(path, table, dotted)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{path}: {dotted}: {value!r} is not a whole number of 1 or more")
    return value


def _on_grid(path, dotted, value):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise SizesError(f"{path}: {dotted}: {value} um is off the {GRID} um grid")


def _mos(path, table, slot, kind, stacked=False):
    device = _field(path, table, f"{slot}.device")
    if device not in MOS_DEVICES:
        raise SizesError(f"{path}: {slot}.device: unknown device {device!r}; known are {', '.join(MOS_DEVICES)}")
    if MOS_DEVICES[device] != kind:
        raise SizesError(f"{path}: {slot}.device: {device} is not a {kind}-channel device")
    mos = Mos(device, _number(path, table, f"{slot}.w"), _number(path, table, f"{slot}.l"),
              _count(path, table, f"{slot}.fingers"), _count(path, table, f"{slot}.stack") if stacked else 1)
    if mos.l < MIN_LENGTH - 1e-9:
        raise SizesError(f"{path}: {slot}.l: {mos.l} um is under the {MIN_LENGTH} um minimum of {device}")
    if mos.finger_width < MIN_FINGER_WIDTH - 1e-9:
        raise SizesError(f"{path}: {slot}.w: {mos.finger_width:.3f} um a finger is under the {MIN_FINGER_WIDTH} um minimum")
    _on_grid(path, f"{slot}.l", mos.l)
    _on_grid(path, f"{slot}.w", mos.finger_width)
    return mos


def _resistor(path, table, slot):
    device = _field(path, table, f"{slot}.device")
    if device not in RESISTOR_DEVICES:
        raise SizesError(f"{path}: {slot}.device: unknown device {device!r}; known are {', '.join(RESISTOR_DEVICES)}")
    resistor = Resistor(device, _number(path, table, f"{slot}.w"), _number(path, table, f"{slot}.l"),
                        _count(path, table, f"{slot}.segments"))
    if resistor.w not in RESISTOR_WIDTHS:
        raise SizesError(f"{path}: {slot}.w: {resistor.w} um is not one of the widths {RESISTOR_WIDTHS}")
    _on_grid(path, f"{slot}.l", resistor.segment_length)
    return resistor


def _choice(path, table, slot, allowed):
    value = _field(path, table, slot)
    if value not in allowed:
        raise SizesError(f"{path}: {slot}: {value!r} is not one of {', '.join(allowed)}")
    return value


def _name(words):
    """A dotted field, with any word that is not a bare TOML key quoted."""
    return ".".join(word if re.fullmatch(tables.BARE, word) else f'"{word}"' for word in words)


def _schema(modules):
    """The tables and values that the registered cells ask for, as nested dicts whose leaves are
    None for a size and the allowed values for a choice, and the dotted slots that may be left out."""
    schema, optional = {}, set()

    def place(cell, slot, wanted):
        *groups, last = slot.split(".")
        node = schema
        for depth, word in enumerate(groups, 1):
            node = node.setdefault(word, {})
            if not isinstance(node, dict):
                raise CellError(f"{cell.__name__}: {'.'.join(groups[:depth])} is both a choice and a table of slots")
        if last in node and node[last] != wanted:
            raise CellError(f"{cell.__name__}: {slot} is asked for twice, in two forms")
        node[last] = wanted

    # Place the slots and choices of every cell
    for cell in modules:
        stacked = getattr(cell, "STACKED_SLOTS", ())
        for slot in cell.MOS_SLOTS:
            keys = MOS_KEYS + (STACK_KEY,) if slot in stacked else MOS_KEYS
            place(cell, slot, dict.fromkeys(keys))
        for slot in (*cell.RESISTOR_SLOTS, *getattr(cell, "CHOSEN_RESISTOR_SLOTS", {})):
            place(cell, slot, dict.fromkeys(RESISTOR_KEYS))
        for slot, allowed in cell.CHOICES.items():
            place(cell, slot, tuple(allowed))
        optional.update(getattr(cell, "CHOSEN_RESISTOR_SLOTS", {}))

    # Keep a slot required when another cell always asks for it
    optional.difference_update(slot for cell in modules for slot in cell.RESISTOR_SLOTS)
    return schema, optional


def _required(wanted, dotted, optional):
    """Whether a slot, choice or table of slots must be given."""
    if dotted in optional:
        return False
    if not isinstance(wanted, dict):
        return True
    return any(_required(inner, f"{dotted}.{word}", optional) for word, inner in wanted.items())


def _places(schema, key, words=()):
    """The dotted tables that take key, the top level included."""
    found = [_name(words) if words else TOP] if key in schema else []
    for word, wanted in schema.items():
        if isinstance(wanted, dict):
            found += _places(wanted, key, words + (word,))
    return found


def _shown(value):
    if isinstance(value, list):
        return "an array"
    return f"the value {value!r}"


def _refuse_strays(path, table, schema, optional, root=None, words=()):
    """Refuse the first key, in file order, that no cell asks for or that has the wrong form."""
    root = schema if root is None else root
    parent = _name(words) if words else TOP
    for key, value in table.items():
        dotted = _name(words + (key,))

        # Name a stray key, where else it belongs, and the known keys missing beside it
        if key not in schema:
            what = "unknown table" if isinstance(value, dict) else "unknown key"
            message = f"{path}: {dotted}: {what}; {parent} takes {', '.join(schema)}"
            elsewhere = _places(root, key)
            if elsewhere:
                message += f"; {key} belongs in {', '.join(elsewhere)}"
            missing = [_name(words + (word,)) for word, inner in schema.items()
                       if word not in table and _required(inner, _name(words + (word,)), optional)]
            if missing:
                message += f"; {', '.join(missing)} {'is' if len(missing) == 1 else 'are'} missing"
            raise SizesError(message)

        # Check the form of a known key, then the keys inside a table
        wanted = schema[key]
        if isinstance(wanted, dict):
            if not isinstance(value, dict):
                raise SizesError(f"{path}: {dotted}: {_shown(value)} where a table is wanted; "
                                 f"{dotted} takes {', '.join(wanted)}")
            _refuse_strays(path, value, wanted, optional, root, words + (key,))
        elif isinstance(value, dict):
            message = f"{path}: {dotted}: a table where a value is wanted"
            if wanted:
                message += f"; {dotted} takes one of {', '.join(wanted)}"
            raise SizesError(message)


def load(path):
    """Read and check a sizes file against the slots of every registered cell."""
    path = Path(path)
    if not path.is_absolute() and not path.exists():
        raise SizesError(f"{path}: no such sizes file, looked for in {path.absolute().parent}")
    table = tables.read(path, SizesError, "sizes file")
    modules = cells.modules()
    mos, resistors, choices = {}, {}, {}

    # Read the tables that belong to the block, then refuse stray keys, so that a misspelt table is named
    # instead of reported as missing
    capacitors = _capacitors(path, table.pop("capacitors", None))
    search = _search(path, table.pop("search", None))
    schema, optional = _schema(modules)
    _refuse_strays(path, table, schema, optional)

    # Check every slot of every cell
    for cell in modules:
        stacked = getattr(cell, "STACKED_SLOTS", ())
        for slot, kind in cell.MOS_SLOTS.items():
            mos[slot] = _mos(path, table, slot, kind, slot in stacked)
        for slot in cell.RESISTOR_SLOTS:
            resistors[slot] = _resistor(path, table, slot)
        for slot, allowed in cell.CHOICES.items():
            choices[slot] = _choice(path, table, slot, allowed)

        # Check the slots that a choice asks for, and any that are given anyway
        for slot, (choice, value) in getattr(cell, "CHOSEN_RESISTOR_SLOTS", {}).items():
            if _lookup(table, slot) is not None:
                resistors[slot] = _resistor(path, table, slot)
            elif choices[choice] == value:
                raise SizesError(f"{path}: {slot}: missing, and {choice} = {value!r} needs it")
    return Sizes(path, mos, resistors, choices, capacitors, search)


def _capacitors(path, table):
    """C1 and C2 in farads, from a [capacitors] table in pF, or none."""
    if table is None:
        return {}
    if not isinstance(table, dict):
        raise SizesError(f"{path}: capacitors: {_shown(table)} where a table is wanted")
    for key in table:
        if key not in CAPACITOR_KEYS:
            raise SizesError(f"{path}: capacitors.{_name((key,))}: unknown key; capacitors takes "
                             f"{', '.join(CAPACITOR_KEYS)}")
    return {key.removesuffix("_pf"): _number(path, {"capacitors": table}, f"capacitors.{key}") * 1e-12
            for key in CAPACITOR_KEYS}


def _search(path, table):
    """The record of the search that wrote the file, checked for form, or none."""
    if table is None:
        return {}
    if not isinstance(table, dict):
        raise SizesError(f"{path}: search: {_shown(table)} where a table is wanted")
    for key, value in table.items():
        if key not in SEARCH_KEYS:
            raise SizesError(f"{path}: search.{_name((key,))}: unknown key; search takes {', '.join(SEARCH_KEYS)}")
        wanted = SEARCH_KEYS[key]
        fits = isinstance(value, (int, float)) and not isinstance(value, bool) if wanted is float else \
            isinstance(value, wanted) and not isinstance(value, bool)
        if not fits:
            raise SizesError(f"{path}: search.{key}: {value!r} is not {KINDS_OF_VALUE[wanted]}")
        if key == "cin_ff" and not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
            raise SizesError(f"{path}: search.cin_ff: {value!r} is not a list of capacitances in fF")
    return dict(table)
