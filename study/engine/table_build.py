"""Device table build time"""

import argparse
import shutil
import time
from pathlib import Path

from wharf.devices import build

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser(description="Build every device table from nothing with each worker count, "
                                                 "in a folder of its own, and print the wall time.")
    parser.add_argument("--jobs", type=int, nargs="+", default=[2, 8])
    parser.add_argument("--out", default="build/study/table_build")
    args = parser.parse_args()
    times = {}
    for jobs in args.jobs:
        folder = ROOT / args.out / f"jobs{jobs}"
        if folder.exists():
            shutil.rmtree(folder)
        print(f"building every table with {jobs} workers into {folder}", flush=True)
        start = time.perf_counter()
        build.build(folder, jobs)
        times[jobs] = time.perf_counter() - start
        print(f"{jobs} workers: {times[jobs]:.0f} s", flush=True)
        shutil.rmtree(folder)
    for jobs, seconds in times.items():
        print(f"tables from nothing on {jobs} workers: {seconds:.0f} s")


if __name__ == "__main__":
    main()
