"""Seconds per amplifier bench run"""

import argparse
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LAYOUT = Path("build/gds/amplifier_pair.gds")

# One corner is one ngspice run, so a single core times it alone
COMMAND = ["signoff", "sim", "signoff/offset_comparator.toml", "amplifier", "--corner", "tt", "-j", "1"]


def main():
    parser = argparse.ArgumentParser(description="Time whole signoff sim calls of the amplifier bench at tt on the extracted netlist.")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--out", default="build/study/bench_seconds")
    args = parser.parse_args()

    # Check for the layout
    if not (ROOT / LAYOUT).exists():
        sys.exit(f"{LAYOUT}: missing; run make netlists layouts first")

    print(f"Timing {args.runs} calls of: {' '.join(COMMAND)}")
    print("Each time is a whole signoff sim call, so it includes the extraction, signoff's set-up and the model loading.", flush=True)
    seconds = []
    for run in range(1, args.runs + 1):
        folder = Path(args.out) / f"run{run}"
        log = Path(args.out) / f"run{run}.log"

        # Time one call
        start = time.perf_counter()
        done = subprocess.run([*COMMAND, "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
        seconds.append(time.perf_counter() - start)

        # Keep its output and check that it ran on the extracted netlist
        (ROOT / log).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / log).write_text(done.stdout + done.stderr)
        if done.returncode:
            sys.exit(f"run {run}: signoff sim exited with {done.returncode}; see {log}")
        if "Extracted netlists" not in done.stdout:
            sys.exit(f"run {run}: signoff sim did not say that it ran on the extracted netlist; see {log}")
        print(f"run {run} of {args.runs}: {seconds[-1]:.2f} s", flush=True)

    print(f"median {statistics.median(seconds):.2f} s, largest {max(seconds):.2f} s over {args.runs} calls at tt, "
          "extraction and set-up included")


if __name__ == "__main__":
    main()
