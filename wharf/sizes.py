"""Sizes file reader"""

import dataclasses
import math
from pathlib import Path

from wharf import cells, tables

MOS_DEVICES = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
RESISTOR_DEVICES = ("res_xhigh_po",)
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_LENGTH = 0.35
MIN_FINGER_WIDTH = 0.42
GRID = 0.005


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


def load(path):
    """Read and check a sizes file against the slots of every registered cell."""
    path = Path(path)
    if not path.is_absolute() and not path.exists():
        raise SizesError(f"{path}: no such sizes file, looked for in {path.absolute().parent}")
    table = tables.read(path, SizesError, "sizes file")
    mos, resistors, choices = {}, {}, {}

    # Check every slot of every cell
    for cell in cells.modules():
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
    return Sizes(path, mos, resistors, choices)
