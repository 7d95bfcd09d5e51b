"""Inverter chain delay at the corner extremes"""

from pathlib import Path

from wharf import benches

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_m40_1v1", "sf_m40_1v1", "fs_m40_1v1", "ss_125_1v1", "ff_125_1v3")


def main():
    # Run the chain at each corner and compare with tt
    corners = {corner.name: corner for corner in benches.corners(ROOT / "signoff/offset_comparator.limits.toml")}
    delays = {}
    for name in CORNERS:
        figures = benches.run(ROOT / "study/clock/delay_chain.sp", ROOT / "cells/amplifier_pair.spice", corners[name],
                              ROOT / "build/study/clock" / name)
        delays[name] = figures["delay_ns"][-1]
        print(f"{name:12} {delays[name]:7.1f} ns  {delays[name] / delays['tt']:.2f} of tt", flush=True)


if __name__ == "__main__":
    main()
