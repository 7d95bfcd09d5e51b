"""Amplifier solver against ngspice"""

import csv
import subprocess
import sys

import pytest

import simulate
from simulate import ROOT
from wharf import corners, inverter, sizes, stock

CORNERS = ("tt", "ss_m40_1v1", "sf_m40_1v1", "ff_125_1v3", "fs_125_1v1")
MISMATCH_CORNER = "ss_m40_1v1"
SAMPLES = 40
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
REPORTS = ROOT / "build/study/solver_comparison"
FAIL_BAND = (0.7, 1.4)
MISS_BAND = (0.85, 1.18)

# A shift this close to zero is a difference of two outputs hundreds of mV apart, so its ratio says
# nothing; it is held to an absolute difference instead, and its ratio is listed where it misses
SHIFT_FLOOR_MV = 2.0
SHIFT_DIFFERENCE_MV = 1.0

NETLISTS = {
    "committed cell": ("signoff/offset_comparator.toml", "targets/comparator_1v2.sizes.toml", None),
    "shared header": ("study/amplifier/shared_header.toml", "study/amplifier/shared_header.sizes.toml",
                      "build/study/shared_header"),
}

# Figure of the solver: bench and its printed name
BENCH_FIGURES = {
    "trip_v": ("amplifier", "trip_v"),
    "current_ua": ("amplifier", "supply_ua"),
    "gain": ("amplifier", "gain"),
    "gm_us": ("amplifier", "gm_us"),
    "shift_mv": ("amplifier", "shift_mv"),
    "cin_ff": ("amplifier_input", "cin_ff"),
    "node_ff": ("amplifier_phi1", "node_ff"),
    "tau_ns": ("amplifier_phi1", "tau_ns"),
}


def judge(name, corner, predicted, measured):
    """The ratio and its verdict: 'fail' outside 0.7 to 1.4, 'miss' outside 0.85 to 1.18, else 'ok'."""
    ratio = predicted / measured if measured else float("inf")
    if name == "shift_mv" and abs(measured) < SHIFT_FLOOR_MV:
        if abs(predicted - measured) > SHIFT_DIFFERENCE_MV:
            return ratio, "fail"
        return ratio, "ok" if MISS_BAND[0] <= ratio <= MISS_BAND[1] else "miss"
    if not FAIL_BAND[0] <= ratio <= FAIL_BAND[1]:
        return ratio, "fail"
    if not MISS_BAND[0] <= ratio <= MISS_BAND[1]:
        return ratio, "miss"
    return ratio, "ok"


def measure(label, config, tmp_path):
    """Bench figures of one netlist at the five corners and the gain-difference sigma over 40 samples."""
    found = {corner: {} for corner in CORNERS}
    output, where = simulate.run(config, ["amplifier"], CORNERS, tmp_path / "amplifier", at="diff=1")
    for corner in CORNERS:
        found[corner].update(simulate.figures(output, ["amplifier"], f"{corner} diff=1.0",
                                              {"amplifier": ["trip_v", "supply_ua", "gain", "gm_us", "shift_mv"]},
                                              where)["amplifier"])
    output, where = simulate.run(config, ["amplifier_input", "amplifier_phi1"], CORNERS, tmp_path / "capacitance")
    for corner in CORNERS:
        figures = simulate.figures(output, ["amplifier_input", "amplifier_phi1"], corner,
                                   {"amplifier_input": ["cin_ff"], "amplifier_phi1": ["node_ff", "tau_ns"]}, where)
        found[corner].update(figures["amplifier_input"])
        found[corner].update(figures["amplifier_phi1"])
    output, where = simulate.run(config, ["amplifier"], [MISMATCH_CORNER], tmp_path / "mismatch", at="diff=1",
                                 samples=SAMPLES)
    spread = simulate.sigma(output, "amplifier", f"{MISMATCH_CORNER} diff=1.0", "gain_difference_pct", where)
    return found, spread


def predict(sizes_path):
    table = sizes.load(ROOT / sizes_path)
    return {name: inverter.evaluate(table, corners.named(name, LIMITS), folder=TABLES).values for name in CORNERS}


def stock_predict(sizes_path):
    """The stock gm/ID figures, where the stock method can describe the cell."""
    table = sizes.load(ROOT / sizes_path)
    try:
        stock.check_topology(table)
    except stock.StockError:
        return None
    return {name: stock.predict(table, corners.named(name, LIMITS), folder=TABLES) for name in CORNERS}


@pytest.mark.parametrize("label", list(NETLISTS))
def test_solver_against_ngspice(label, tmp_path):
    config, sizes_path, folder = NETLISTS[label]
    if folder:
        subprocess.run([sys.executable, "-m", "wharf", "netlist", sizes_path, folder], cwd=ROOT, check=True)
    measured, spread = measure(label, config, tmp_path)
    predicted = predict(sizes_path)
    reference = stock_predict(sizes_path)

    # Print the whole table before judging any ratio, with the stock method beside where it applies
    rows = []
    for corner in CORNERS:
        for name, (bench, printed) in BENCH_FIGURES.items():
            ratio, verdict = judge(name, corner, predicted[corner][name], measured[corner][printed])
            old = reference[corner].get(name) if reference else None
            rows.append((corner, name, predicted[corner][name], measured[corner][printed], ratio, verdict, old))
    mismatch = predicted[MISMATCH_CORNER]["gain_mismatch_pct"]
    ratio, verdict = judge("gain_mismatch_pct", MISMATCH_CORNER, mismatch, spread)
    rows.append((MISMATCH_CORNER, "gain_mismatch_pct", mismatch, spread, ratio, verdict, None))
    print(f"\n{label}: solver against ngspice (ratio = solver / ngspice), stock gm/ID method beside")
    print(f"  {'corner':<12} {'figure':<18} {'solver':>10} {'ngspice':>10} {'ratio':>7}   {'stock':>10} {'ratio':>7}")
    for corner, name, solver, bench, ratio, verdict, old in rows:
        flag = "" if verdict == "ok" else verdict.upper()
        beside = f"{old:>10.4g} {old / bench:>7.3f}" if old is not None else f"{'':>10} {'':>7}"
        print(f"  {corner:<12} {name:<18} {solver:>10.4g} {bench:>10.4g} {ratio:>7.3f}   {beside} {flag}")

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
    assert not failures, f"{label}: outside {FAIL_BAND[0]} to {FAIL_BAND[1]}: " + "; ".join(failures)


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
