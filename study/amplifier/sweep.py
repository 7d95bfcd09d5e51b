"""Amplifier pair size sweep"""

import argparse
import copy
import itertools
import json
import sys
import tomllib
from pathlib import Path

from wharf import benches, netlist, rows, sizes

ROOT = Path(__file__).resolve().parents[2]


def toml_text(table):
    lines = []
    for slot, fields in table.items():
        for name, value in fields.items():
            if isinstance(value, dict):
                lines.append(f"\n[{slot}.{name}]")
                lines += [f"{key} = {json.dumps(item)}" for key, item in value.items()]
            else:
                lines.append(f"\n[{slot}]\n{name} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def evaluate(table, folder, corner_list, workers):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizes.toml"
    path.write_text(toml_text(table))
    cell = folder / "amplifier_pair.spice"
    cell.write_text(netlist.amplifier_pair(sizes.load(path)))
    results = benches.run_corners(ROOT / "benches/amplifier.sp", cell, corner_list, folder, workers)
    bounds_of = rows.bench_rows()
    every = {name: [value for figures in results.values() for value in figures[name]] for name in bounds_of}
    summary = {
        "gain": rows.worst(every["gain"], *bounds_of["gain"]),
        "gain_max": max(every["gain"]),
        "gm_us": rows.worst(every["gm_us"], *bounds_of["gm_us"]),
        "supply_ua": rows.worst(every["supply_ua"], *bounds_of["supply_ua"]),
        "shift_low": min(every["shift_mv"]),
        "shift_high": max(every["shift_mv"]),
    }
    return summary, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("grid", help="JSON: {dotted field: [values]}")
    parser.add_argument("--base", default=str(ROOT / "targets/comparator_1v2.sizes.toml"))
    parser.add_argument("--folder", default=str(ROOT / "build/study/amplifier"))
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--detail", action="store_true")
    args = parser.parse_args()

    base = tomllib.loads(Path(args.base).read_text())
    grid = json.loads(args.grid)
    corner_list = benches.corners(ROOT / "signoff/offset_comparator.limits.toml")
    for number, choice in enumerate(itertools.product(*grid.values())):
        table = copy.deepcopy(base)
        for key, value in zip(grid, choice):
            # Set linked fields together: "a|b" takes [value of a, value of b]
            pairs = zip(key.split("|"), value) if "|" in key else [(key, value)]
            for dotted, item in pairs:
                *parents, last = dotted.split(".")
                node = table
                for word in parents:
                    node = node[word]
                node[last] = item
        label = " ".join(f"{key}={value}" for key, value in zip(grid, choice))
        try:
            summary, results = evaluate(table, Path(args.folder) / f"run{number}", corner_list, args.workers)
        except (benches.BenchError, sizes.SizesError) as error:
            print(f"{label}: {error}", flush=True)
            continue
        print(label + ": " + " ".join(f"{key}={value:.4g}" for key, value in summary.items()), flush=True)
        if args.detail:
            for name, figures in results.items():
                print(f"  {name}: " + " ".join(f"{key}={','.join(f'{v:.4g}' for v in vals)}" for key, vals in figures.items()))


if __name__ == "__main__":
    sys.exit(main())
