"""Amplifier budget rows"""

import math
from pathlib import Path

from wharf import tables

CONFIG = Path(__file__).resolve().parents[1] / "signoff/offset_comparator.toml"


class RowError(ValueError):
    """Figures that can't be judged."""


def bench_rows(bench="amplifier", config=CONFIG):
    """{figure: (least, greatest)} of the configuration's rows on one bench, None where unbounded."""
    config = Path(config)
    table = tables.read(config, RowError, "configuration")
    found = {}
    for index, row in enumerate(table.get("spec", [])):
        figure = row.get("figure", "")
        if not figure.startswith(f"{bench}."):
            continue
        bounds = (row.get("min"), row.get("max"))
        if all(bound is None for bound in bounds) or not all(bound is None or isinstance(bound, (int, float)) for bound in bounds):
            raise RowError(f"{config}: spec[{index}].min/max: {bounds!r} are not bounds")
        found[figure.split(".", 1)[1]] = tuple(None if bound is None else float(bound) for bound in bounds)
    if not found:
        raise RowError(f"{config}: spec: no row on the bench {bench}")
    return found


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


def misses(figures, rows, where="run"):
    """{figure: worst value} of every row that the figures miss; a figure that is absent is an error."""
    missed = {}
    for name, (least, greatest) in rows.items():
        if name not in figures:
            raise RowError(f"{where}: {name}: missing")
        value = worst(figures[name], least, greatest, f"{where}: {name}")
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            missed[name] = value
    return missed
