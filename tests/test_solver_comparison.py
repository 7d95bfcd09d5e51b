"""Amplifier solver against ngspice"""

import csv
import dataclasses
import subprocess
import sys

import pytest

import simulate
from simulate import ROOT
from wharf import corners, inverter, sizes, stock

CORNERS = ("tt", "ss_m40_1v1", "sf_m40_1v1", "ff_125_1v3", "fs_125_1v1")
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
REPORTS = ROOT / "build/study/solver_comparison"
FAIL_BAND = (0.7, 1.4)
MISS_BAND = (0.85, 1.18)

# A shift this close to zero is a difference of two outputs hundreds of mV apart, so its ratio says
# nothing; it is held to an absolute difference instead, and its ratio is listed where it misses
SHIFT_FLOOR_MV = 2.0
SHIFT_DIFFERENCE_MV = 1.0


@dataclasses.dataclass(frozen=True)
class Netlist:
    config: str
    sizes: str
    folder: str = None
    schematic: bool = True
    samples: tuple = ()
    held: tuple = ()


# Each netlist with its mismatch runs (corner, samples) and the figures held to 0.85 to 1.18
NETLISTS = {
    "committed cell": Netlist("signoff/offset_comparator.toml", "targets/comparator_1v2.sizes.toml",
                              samples=(("tt", 200), ("ss_m40_1v1", 200))),
    "committed cell extracted": Netlist("signoff/offset_comparator.toml", "targets/comparator_1v2.sizes.toml",
                                        schematic=False, held=("cin_ff", "gain", "node_ff")),
    "shared header": Netlist("study/amplifier/shared_header.toml", "study/amplifier/shared_header.sizes.toml",
                             "build/study/shared_header", samples=(("ss_m40_1v1", 40),)),
}

# Bench of each figure, which prints it under the same name
BENCHES = {
    "trip_v": "amplifier",
    "supply_ua": "amplifier",
    "gain": "amplifier",
    "gm_us": "amplifier",
    "shift_mv": "amplifier",
    "cin_ff": "amplifier_input",
    "node_ff": "amplifier_phi1",
    "tau_ns": "amplifier_phi1",
}
SPREAD_BENCH = "amplifier"


def judge(name, corner, predicted, measured, held=False):
    """The ratio and its verdict: 'fail' outside 0.7 to 1.4 (0.85 to 1.18 where held), 'miss' outside
    0.85 to 1.18, else 'ok'."""
    ratio = predicted / measured if measured else float("inf")
    if name == "shift_mv" and abs(measured) < SHIFT_FLOOR_MV:
        if abs(predicted - measured) > SHIFT_DIFFERENCE_MV:
            return ratio, "fail"
        return ratio, "ok" if MISS_BAND[0] <= ratio <= MISS_BAND[1] else "miss"
    if not (MISS_BAND if held else FAIL_BAND)[0] <= ratio <= (MISS_BAND if held else FAIL_BAND)[1]:
        return ratio, "fail"
    if not MISS_BAND[0] <= ratio <= MISS_BAND[1]:
        return ratio, "miss"
    return ratio, "ok"


def measure(netlist, tmp_path):
    """Bench figures of one netlist at the five corners, and the gain-difference sigma of each mismatch run.
    The halves of an extracted netlist differ in the last digits, and each figure is their mean."""
    found = {corner: {} for corner in CORNERS}
    schematic = netlist.schematic
    amplifier = [name for name, bench in BENCHES.items() if bench == "amplifier"]
    output, where = simulate.run(netlist.config, ["amplifier"], CORNERS, tmp_path / "amplifier", at="diff=1",
                                 schematic=schematic)
    for corner in CORNERS:
        found[corner].update(simulate.figures(output, ["amplifier"], f"{corner} diff=1.0", {"amplifier": amplifier},
                                              where, halves=not schematic)["amplifier"])
    benches = ["amplifier_input", "amplifier_phi1"]
    needed = {bench: [name for name, owner in BENCHES.items() if owner == bench] for bench in benches}
    output, where = simulate.run(netlist.config, benches, CORNERS, tmp_path / "capacitance", schematic=schematic)
    for corner in CORNERS:
        for figures in simulate.figures(output, benches, corner, needed, where, halves=not schematic).values():
            found[corner].update(figures)
    spreads = {}
    for corner, samples in netlist.samples:
        output, where = simulate.run(netlist.config, ["amplifier"], [corner], tmp_path / f"mismatch_{corner}",
                                     at="diff=1", samples=samples, schematic=schematic)
        spreads[corner] = simulate.sigma(output, SPREAD_BENCH, f"{corner} diff=1.0", "gain_difference_pct", where)
    return found, spreads


def predict(netlist):
    table = sizes.load(ROOT / netlist.sizes)
    mismatch = {corner for corner, _ in netlist.samples}
    return {name: inverter.evaluate(table, corners.named(name, LIMITS), folder=TABLES, with_mismatch=name in mismatch,
                                    schematic=netlist.schematic) for name in CORNERS}


def stock_predict(netlist):
    """The stock gm/ID figures, where the stock method can describe the cell."""
    table = sizes.load(ROOT / netlist.sizes)
    try:
        stock.check_topology(table)
    except stock.StockError:
        return None
    return {name: stock.predict(table, corners.named(name, LIMITS), folder=TABLES) for name in CORNERS}


@pytest.mark.parametrize("label", list(NETLISTS))
def test_solver_against_ngspice(label, tmp_path):
    netlist = NETLISTS[label]
    if netlist.folder:
        subprocess.run([sys.executable, "-m", "wharf", "netlist", netlist.sizes, netlist.folder], cwd=ROOT, check=True)
    measured, spreads = measure(netlist, tmp_path)
    predicted = predict(netlist)
    reference = stock_predict(netlist) if netlist.schematic else None

    # Print the whole table before judging any ratio, with the stock method beside where it applies
    rows = []
    for corner in CORNERS:
        for name in BENCHES:
            solver, bench = predicted[corner].values[name], measured[corner][name]
            ratio, verdict = judge(name, corner, solver, bench, name in netlist.held)
            old = reference[corner].get(name) if reference else None
            rows.append((corner, name, solver, bench, ratio, verdict, old))
    for corner, spread in spreads.items():
        solver = predicted[corner].spreads["gain_difference_pct"]
        ratio, verdict = judge("gain_difference_pct", corner, solver, spread, held=True)
        rows.append((corner, "gain_difference_pct.sigma", solver, spread, ratio, verdict, None))
    print(f"\n{label}: solver against ngspice (ratio = solver / ngspice), stock gm/ID method beside")
    print(f"  {'corner':<12} {'figure':<26} {'solver':>10} {'ngspice':>10} {'ratio':>7}   {'stock':>10} {'ratio':>7}")
    for corner, name, solver, bench, ratio, verdict, old in rows:
        flag = "" if verdict == "ok" else verdict.upper()
        beside = f"{old:>10.4g} {old / bench:>7.3f}" if old is not None else f"{'':>10} {'':>7}"
        print(f"  {corner:<12} {name:<26} {solver:>10.4g} {bench:>10.4g} {ratio:>7.3f}   {beside} {flag}")

    # Keep the table for the report
    REPORTS.mkdir(parents=True, exist_ok=True)
    with open(REPORTS / f"{label.replace(' ', '_')}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "solver", "ngspice", "ratio", "verdict", "stock"])
        for corner, name, solver, bench, ratio, verdict, old in rows:
            writer.writerow([corner, name, f"{solver:.6g}", f"{bench:.6g}", f"{ratio:.4f}", verdict,
                             "" if old is None else f"{old:.6g}"])

    # List the misses against 0.85 to 1.18, which do not fail
    misses = [f"{corner} {name} {ratio:.3f}" for corner, name, _, _, ratio, verdict, _ in rows if verdict == "miss"]
    print(f"  listed misses outside {MISS_BAND[0]} to {MISS_BAND[1]}: {', '.join(misses) or 'none'}")
    failures = [f"{corner} {name} {solver:.4g} against {bench:.4g} (ratio {ratio:.3f})"
                for corner, name, solver, bench, ratio, verdict, _ in rows if verdict == "fail"]
    assert not failures, f"{label}: outside its band: " + "; ".join(failures)


@pytest.mark.parametrize("name, predicted, measured, verdict", [
    ("gain", 1.41, 1.0, "fail"),
    ("gain", 1.39, 1.0, "miss"),
    ("gain", 0.69, 1.0, "fail"),
    ("gain", 0.71, 1.0, "miss"),
    ("gain", 1.17, 1.0, "ok"),
    ("gain", 1.19, 1.0, "miss"),
    ("gain", 0.84, 1.0, "miss"),
    ("gain", 0.86, 1.0, "ok"),
    ("gain", -1.0, 1.0, "fail"),
    ("shift_mv", -4.0, -4.5, "ok"),
    ("shift_mv", 4.0, -4.5, "fail"),
    ("shift_mv", -0.2, -0.4, "miss"),
    ("shift_mv", 0.7, -0.4, "fail"),
])
def test_judge_bands(name, predicted, measured, verdict):
    ratio, found = judge(name, "tt", predicted, measured)
    print(f"  {name} {predicted} against {measured}: ratio {ratio:.3f}, {found}")
    assert found == verdict


@pytest.mark.parametrize("predicted, verdict", [(1.19, "fail"), (1.17, "ok"), (0.84, "fail"), (0.86, "ok")])
def test_held_figures_fail_outside_the_narrow_band(predicted, verdict):
    ratio, found = judge("cin_ff", "tt", predicted, 1.0, held=True)
    print(f"  cin_ff {predicted} against 1.0, held: ratio {ratio:.3f}, {found}")
    assert found == verdict
