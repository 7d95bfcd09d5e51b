"""Random search of amplifier pair sizes"""

import argparse
import copy
import json
import random
import tomllib
from pathlib import Path

from sweep import ROOT, evaluate
from wharf import benches, rows, sizes



def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def margin(summary):
    """Smallest relative margin over the four rows; positive when all are met."""
    bounds_of = rows.bench_rows()
    return min(summary["gain"] / bounds_of["gain"][0] - 1, summary["gm_us"] / bounds_of["gm_us"][0] - 1,
               1 - summary["supply_ua"] / bounds_of["supply_ua"][1],
               1 - summary["shift_high"] / bounds_of["shift_mv"][1], 1 - summary["shift_low"] / bounds_of["shift_mv"][0])


def draw(generator, base):
    table = copy.deepcopy(base)
    length = generator.choice([0.6, 0.7, 0.8])
    amplifier = table["amplifier"]
    amplifier["nmos"].update(w=snap(generator.uniform(40, 72) / 8) * 8, l=length, fingers=8)
    amplifier["pmos"].update(w=snap(generator.uniform(56, 104) / 16) * 16, l=length, fingers=16)
    load = table["load"]
    load["nmos"].update(w=snap(generator.uniform(0.6, 1.4)), l=snap(generator.uniform(0.8, 1.5)), fingers=1)
    load["pmos"].update(w=snap(generator.uniform(1.4, 4.0)), l=snap(generator.uniform(0.8, 1.5)), fingers=1)
    header = table["header"]["pmos"]
    header.update(w=snap(generator.uniform(28, 64) / 4) * 4, l=1.0, fingers=4)
    table["bias"]["resistor"].update(l=snap(generator.uniform(40, 80) / 2) * 2, segments=2)
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--log", default=str(ROOT / "build/study/search.jsonl"))
    args = parser.parse_args()

    generator = random.Random(args.seed)
    base = tomllib.loads((ROOT / "targets/comparator_1v2.sizes.toml").read_text())
    corner_list = benches.corners(ROOT / "signoff/offset_comparator.limits.toml")
    log = Path(args.log)
    log.parent.mkdir(parents=True, exist_ok=True)
    best = None
    for number in range(args.count):
        table = draw(generator, base)
        try:
            summary, _ = evaluate(table, ROOT / f"build/study/search/{args.seed}", corner_list, args.workers)
        except (benches.BenchError, sizes.SizesError) as error:
            print(f"{number}: {error}", flush=True)
            continue
        score = margin(summary)
        with log.open("a") as stream:
            stream.write(json.dumps({"seed": args.seed, "number": number, "score": score, "summary": summary, "sizes": table}) + "\n")
        if best is None or score > best:
            best = score
        print(f"{number}: score {score:+.3f} (best {best:+.3f}) " + " ".join(f"{k}={v:.4g}" for k, v in summary.items()), flush=True)


if __name__ == "__main__":
    main()
