"""Specification corners"""

import dataclasses
import math
from pathlib import Path

from wharf import tables

DEFAULT_LIMITS = Path("signoff/offset_comparator.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "high", "low")


class CornerError(ValueError):
    """A corner that the specification does not define, or a limits file that can't be read."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: int
    resistance: str
    capacitance: str
    params: dict


def read(path=DEFAULT_LIMITS):
    """Every corner of a limits file, in its order."""
    path = Path(path)
    table = tables.read(path, CornerError, "limits file")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: corner: no [[corner]] entries")
    found = []
    for number, entry in enumerate(entries):
        where = f"{path}: corner[{number}]"
        if not isinstance(entry, dict):
            raise CornerError(f"{where}: not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{where}.name: missing")
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"{where}.process: {process!r} is not one of {', '.join(PROCESSES)}")
        vdd = entry.get("vdd")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
            raise CornerError(f"{where}.vdd: {vdd!r} is not a supply voltage")
        temperature = entry.get("temp")
        if isinstance(temperature, bool) or not isinstance(temperature, (int, float)):
            raise CornerError(f"{where}.temp: {temperature!r} is not a temperature")
        resistance = entry.get("res", "nom")
        capacitance = entry.get("cap", "nom")
        for field, value in (("res", resistance), ("cap", capacitance)):
            if value not in PASSIVES:
                raise CornerError(f"{where}.{field}: {value!r} is not one of {', '.join(PASSIVES)}")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise CornerError(f"{where}.params: not a table")
        found.append(Corner(name, process, float(vdd), temperature, resistance, capacitance, dict(params)))
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"{path}: corner {twice[0]!r} is defined twice")
    return found


def named(name, path=DEFAULT_LIMITS):
    """One corner by its name in the specification."""
    every = read(path)
    for corner in every:
        if corner.name == name:
            return corner
    raise CornerError(f"{path}: no corner {name!r}; the specification defines {', '.join(c.name for c in every)}")
