"""Amplifier budget rows"""

import math

# Figure of the amplifier bench: (least, greatest), None where unbounded
AMPLIFIER_ROWS = {"gain": (8.5, None), "gm_us": (110.0, None), "supply_ua": (None, 125.0), "shift_mv": (-25.0, 25.0)}


class RowError(ValueError):
    """Figures that can't be judged."""


def worst(values, least, greatest, name="figure"):
    """The value of a list that lies nearest to failing its bounds, or past them."""
    if not values:
        raise RowError(f"{name}: no values")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RowError(f"{name}: {value!r} is not a number")
    if least is None and greatest is None:
        raise RowError(f"{name}: no bound")
    if greatest is None:
        return min(values)
    if least is None:
        return max(values)

    # Two-sided: the value with the least room to either bound
    return min(values, key=lambda value: min(value - least, greatest - value))


def misses(figures, rows=AMPLIFIER_ROWS, where="run"):
    """{figure: worst value} of every row that the figures miss; a figure that is absent is an error."""
    missed = {}
    for name, (least, greatest) in rows.items():
        if name not in figures:
            raise RowError(f"{where}: {name}: missing")
        value = worst(figures[name], least, greatest, f"{where}: {name}")
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            missed[name] = value
    return missed
