"""Seconds per amplifier bench run"""

import argparse
import statistics
import time
from pathlib import Path

from wharf import benches

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist, from signoff extract")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build/study/bench_seconds"))
    args = parser.parse_args()

    corner = next(one for one in benches.corners(ROOT / "signoff/offset_comparator.limits.toml") if one.name == args.corner)
    seconds = []
    for run in range(args.runs):
        # Time one whole ngspice run, model loading included
        start = time.perf_counter()
        figures = benches.run(ROOT / "benches/amplifier.sp", args.netlist, corner, Path(args.folder) / f"run{run}")
        seconds.append(time.perf_counter() - start)
        print(f"run {run + 1}: {seconds[-1]:.2f} s, gain {figures['gain']}", flush=True)
    print(f"median {statistics.median(seconds):.2f} s, largest {max(seconds):.2f} s over {args.runs} runs at {args.corner}")


if __name__ == "__main__":
    main()
