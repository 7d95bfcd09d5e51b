"""Cell register"""

import importlib
from pathlib import Path

REGISTER = Path(__file__).with_name("register.txt")


class CellError(LookupError):
    """A cell that the register does not list, or a register that can't be read."""


def names(register=REGISTER):
    """The registered cell names, in the register's order."""
    try:
        lines = Path(register).read_text().splitlines()
    except FileNotFoundError:
        raise CellError(f"{register}: no such cell register") from None
    found = [line.strip() for line in lines if line.strip() and not line.startswith("#")]
    for name in found:
        if not name.isidentifier():
            raise CellError(f"{register}: {name!r} is not a cell name")
    if len(set(found)) != len(found):
        raise CellError(f"{register}: a cell is listed twice")
    if not found:
        raise CellError(f"{register}: no cells listed")
    return found


def module(name, register=REGISTER):
    """The module of one registered cell."""
    if name not in names(register):
        raise CellError(f"{register}: no cell {name!r}; registered are {', '.join(names(register))}")
    return importlib.import_module(f"wharf.cells.{name}")


def modules(register=REGISTER):
    """Every registered cell's module."""
    return [module(name, register) for name in names(register)]
