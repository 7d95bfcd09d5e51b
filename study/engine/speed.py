"""Solver against signoff sim speed"""

import argparse
import statistics
import subprocess
import sys
import time
from pathlib import Path

from wharf import corners, inverter, sizes

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"


def main():
    parser = argparse.ArgumentParser(description="Time one solver evaluation and one signoff sim run of the "
                                                 "amplifier bench at the same corner, side by side.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--evaluations", type=int, default=50)
    parser.add_argument("--out", default="build/study/speed")
    args = parser.parse_args()
    table = sizes.load(SIZES)
    corner = corners.named(args.corner, LIMITS)

    # Time the solver after one evaluation has read the tables, as a search would
    medians = {}
    for schematic in (True, False):
        view = "schematic" if schematic else "drawn cell"
        inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False, schematic=schematic)
        solver = []
        for _ in range(args.evaluations):
            start = time.perf_counter()
            inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False, schematic=schematic)
            solver.append(time.perf_counter() - start)
        medians[view] = statistics.median(solver)
        print(f"solver, {view}: median {medians[view] * 1e3:.2f} ms over {args.evaluations} evaluations of every "
              f"figure but the gain mismatch at {args.corner}", flush=True)
        mismatch = []
        for _ in range(max(1, args.evaluations // 10)):
            start = time.perf_counter()
            inverter.evaluate(table, corner, folder=TABLES, schematic=schematic)
            mismatch.append(time.perf_counter() - start)
        print(f"solver, {view}, with the gain mismatch: median {statistics.median(mismatch) * 1e3:.2f} ms over "
              f"{len(mismatch)} evaluations", flush=True)
    solver = [medians["drawn cell"]]

    # Time whole signoff sim calls of the amplifier bench on the schematic, one core each
    command = ["signoff", "sim", "signoff/offset_comparator.toml", "amplifier", "--schematic", "--corner", args.corner,
               "-j", "1"]
    print("timing", " ".join(command), flush=True)
    bench = []
    for run in range(1, args.runs + 1):
        folder = Path(args.out) / f"run{run}"
        start = time.perf_counter()
        done = subprocess.run([*command, "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
        bench.append(time.perf_counter() - start)
        if done.returncode:
            sys.exit(f"run {run}: signoff sim exited with {done.returncode}\n{done.stdout}{done.stderr}")
        print(f"signoff sim run {run} of {args.runs}: {bench[-1]:.2f} s", flush=True)

    ratio = statistics.median(bench) / statistics.median(solver)
    print(f"signoff sim: median {statistics.median(bench):.2f} s over {args.runs} runs")
    print(f"ratio: the solver is {ratio:.0f} times faster per candidate (goal 1000)")


if __name__ == "__main__":
    main()
