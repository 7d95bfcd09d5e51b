"""Amplifier bench at the corner crossings"""

import itertools
from pathlib import Path

from wharf import benches, rows

ROOT = Path(__file__).resolve().parents[2]


def main():
    # Cross every process, temperature, supply and passive corner
    corners = [benches.Corner(f"{process}_{'m40' if temp < 0 else temp}_{str(vdd).replace('.', 'v')}_rc_{rc}", process, vdd, temp, rc, rc)
               for process, temp, vdd, rc in itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 125), (1.1, 1.3), ("low", "high"))]
    results = benches.run_corners(ROOT / "benches/amplifier.sp", ROOT / "cells/amplifier_pair.spice", corners,
                                  ROOT / "build/study/crossings", workers=6)

    # Print each crossing and any row that it misses
    bounds_of = rows.bench_rows()
    misses = 0
    print(f"{'corner':24} {'gain':>7} {'gm_us':>7} {'supply_ua':>9} {'shift_mv':>9}")
    for name, figures in results.items():
        missed = rows.misses(figures, bounds_of, where=name)
        worst = {key: rows.worst(figures[key], *bounds, f"{name}: {key}") for key, bounds in bounds_of.items()}
        misses += bool(missed)
        print(f"{name:24} {worst['gain']:7.2f} {worst['gm_us']:7.1f} {worst['supply_ua']:9.1f} {worst['shift_mv']:9.2f}"
              + (f"  misses {', '.join(missed)}" if missed else ""))
    print(f"{len(results)} crossings, {misses} with a missed row")


if __name__ == "__main__":
    main()
