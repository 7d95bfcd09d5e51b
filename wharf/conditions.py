"""Bench conditions reader"""

import dataclasses
import decimal
import functools
import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PATH = "benches/conditions.spice"

# Param of the file for each field
PARAMS = {"shift_step": "shift_step", "input_frequency": "input_frequency", "clatch": "latch_load", "c1": "c1", "c2": "c2"}

# Powers of ten of the SPICE scale suffixes
SUFFIXES = {"meg": 6, "a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "g": 9, "t": 12}
NUMBER = re.compile(r"(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|[afpnumkgt])?", re.I)
PARAM = re.compile(r"\.param(\s|$)", re.I)


class ConditionsError(ValueError):
    """A conditions file that can't be used, with the file and param named."""


@dataclasses.dataclass(frozen=True)
class Conditions:
    shift_step: float
    input_frequency: float
    latch_load: float
    c1: float
    c2: float


def spice_number(text):
    """A SPICE number such as 18m, 0.5p, 1meg or 2.5e-3, in SI units; None where it is not one."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None

    # Scale in decimal, so that 18m gives the same float as 0.018
    power = SUFFIXES[found["suffix"].lower()] if found["suffix"] else 0
    try:
        return float(decimal.Decimal(found["mantissa"]).scaleb(power))
    except decimal.Overflow:
        return math.inf


def load(path=DEFAULT_PATH):
    """The bench conditions of a .param file; a relative path is taken from the project's root."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    return _read(path)


@functools.cache
def _read(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ConditionsError(f"{path}: can't read the bench conditions ({error.strerror})") from None

    # Collect the params with the line of each
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not PARAM.match(stripped):
            raise ConditionsError(f"{path}: line {number}: {stripped!r} is neither a comment nor a .param line")
        words = re.sub(r"\s*=\s*", "=", stripped[len(".param"):]).split()
        if not words:
            raise ConditionsError(f"{path}: line {number}: {stripped!r} holds no param")

        for word in words:
            name, equals, setting = word.partition("=")
            name = name.lower()
            if not name or not equals or "=" in setting:
                raise ConditionsError(f"{path}: line {number}: {word!r} is not a NAME=VALUE param")
            if name not in PARAMS:
                raise ConditionsError(f"{path}: line {number}: param {name} is not a bench condition "
                                      f"(known: {', '.join(PARAMS)})")
            if name in found:
                raise ConditionsError(f"{path}: line {number}: param {name} is repeated from line {found[name][0]}")
            found[name] = (number, setting)

    # Check every param and convert it
    missing = [name for name in PARAMS if name not in found]
    if missing:
        raise ConditionsError(f"{path}: param {', '.join(missing)} missing")
    fields = {}
    for name, (number, setting) in found.items():
        amount = spice_number(setting)
        if amount is None or not math.isfinite(amount):
            raise ConditionsError(f"{path}: line {number}: param {name}: {setting!r} is not a finite SPICE number")
        if amount <= 0:
            raise ConditionsError(f"{path}: line {number}: param {name}: {setting!r} is not positive")
        fields[PARAMS[name]] = amount
    return Conditions(**fields)
