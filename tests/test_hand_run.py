"""Amplifier bench run by hand"""

import csv
import os
import re
import shutil
import subprocess

from simulate import ROOT, simulate

GAIN = re.compile(r"^gain = (\S+)\s*$", re.M)


def hand_gains(folder, home):
    # Keep the user's own ~/.spiceinit out, because ngspice falls back to it
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), HOME=str(home))
    done = subprocess.run(["ngspice", "-b", "amplifier.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice -b amplifier.sp in {folder}: exit code {done.returncode}\n{output}"
    gains = [float(value) for value in GAIN.findall(output)]
    assert len(gains) == 2, f"ngspice -b amplifier.sp in {folder}: {len(gains)} gain lines, not one per half\n{output}"
    return gains


def signoff_gain(tmp_path):
    folder = tmp_path / "sim"
    simulate("signoff/offset_comparator.toml", ["amplifier"], "tt", folder)
    with open(folder / "spec/values.csv", newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["row"] == "amplifier_gain" and row["where"] == "tt"]
    assert len(rows) == 1, f"{folder / 'spec/values.csv'}: {len(rows)} amplifier_gain rows at tt"
    return float(rows[0]["value"])


def test_hand_run_matches_signoff(tmp_path):
    reference = signoff_gain(tmp_path)
    print(f"signoff gain at tt {reference}")

    # Copy the benches with their init and the cells
    shutil.copytree(ROOT / "benches", tmp_path / "copy/benches")
    shutil.copytree(ROOT / "cells", tmp_path / "copy/cells")
    benches = tmp_path / "copy/benches"
    home = tmp_path / "home"
    home.mkdir()
    assert (benches / ".spiceinit").is_file(), "benches/.spiceinit is missing"

    # Run with the init
    print("running ngspice -b amplifier.sp with benches/.spiceinit")
    with_init = hand_gains(benches, home)
    print(f"  hand gains {with_init}")
    for gain in with_init:
        assert abs(gain / reference - 1) <= 0.0005, f"hand gain {gain} against signoff {reference}"

    # Run without the init, which must move the gain
    (benches / ".spiceinit").unlink()
    print("running ngspice -b amplifier.sp without an init")
    without_init = hand_gains(benches, home)
    print(f"  hand gains {without_init}, {100 * (without_init[0] / reference - 1):+.2f} % from signoff")
    for gain in without_init:
        assert abs(gain / reference - 1) > 0.003, f"hand gain {gain} without the init is as close as with it"
