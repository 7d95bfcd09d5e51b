"""Gain difference of the two halves under mismatch"""

import re
import statistics
import sys
from pathlib import Path

FOLDER = "build/signoff/offset_comparator.sim.amplifier/spec/amplifier"


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_m40_1v1"
    samples = sorted(Path(FOLDER).glob(f"{corner}_sample_*"))
    if not samples:
        sys.exit(f"{FOLDER}: no samples of {corner}; run signoff sim signoff/offset_comparator.toml amplifier "
                 f"--schematic --corner {corner} --samples 40 first")

    # Read both halves' gain from each sample's log
    differences, gains = [], []
    for folder in samples:
        log = folder / "run.log"
        if not log.exists():
            sys.exit(f"{log}: missing")
        gain = [float(value) for value in re.findall(r"^gain = (\S+)", log.read_text(), re.M)]
        if len(gain) != 2:
            sys.exit(f"{log}: gain: {len(gain)} values where both halves give one")
        gains += gain
        differences.append((gain[0] - gain[1]) / statistics.mean(gain))

    sigma = statistics.pstdev(differences)
    print(f"{corner}: {len(samples)} samples, mean gain {statistics.mean(gains):.2f}, "
          f"gain difference of the halves {100 * statistics.mean(differences):+.2f} % mean, {100 * sigma:.2f} % sigma")


if __name__ == "__main__":
    main()
