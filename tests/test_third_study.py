"""Third study sizes"""

import dataclasses
import math
import re
import subprocess
import sys

import pytest

import simulate
from simulate import ROOT
from test_solver_comparison import judge
from wharf import corners, inverter, sizes

LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
CONFIG = "study/amplifier/third_study.toml"
NETLIST_FOLDER = "build/study/third_study"
SIZES = "tests/cases/third_study.sizes.toml"
FIGURES = inverter.FIGURES + tuple(f"{name}.sigma" for name in inverter.SPREADS)
HEADING = re.compile(r"^# corner (?P<corner>\S+) \((?P<number>\d+)/(?P<count>\d+)\)$")
COLD = -40
COLD_COUNT = 10
COMPARED = ("shift_mv", "gain")
BESIDE = ("trip_v", "supply_ua")


class FigureError(ValueError):
    """Output of wharf amplifier that lacks a corner or figure, or holds one that is not a finite number."""


@dataclasses.dataclass(frozen=True)
class Case:
    sizes: str
    miss: str = None


# Own cases for the cold corners, the second with every PMOS finger of the load and bias on a table width
CASES = {
    "third study": Case(SIZES),
    "table widths": Case("tests/cases/third_study_table_widths.sizes.toml"),
}


def read_figures(text, names, where):
    """{corner: {figure: value}} from the output of wharf amplifier --corner all, corners in their order."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue

        # Start a corner at its heading
        heading = HEADING.match(line)
        if heading:
            current = heading["corner"]
            if current in found:
                raise FigureError(f"{where}: line {number}: corner {current} printed twice")
            if int(heading["number"]) != len(found) + 1:
                raise FigureError(f"{where}: line {number}: corner {current} is numbered {heading['number']}, "
                                  f"not {len(found) + 1}")
            found[current] = {}
            continue

        # Read one CORNER.figure = value line under its heading
        key, equals, text_value = line.partition(" = ")
        corner, dot, name = key.partition(".")
        if not equals or not dot:
            raise FigureError(f"{where}: line {number}: {line!r} is neither a corner heading nor CORNER.figure = value")
        if current is None:
            raise FigureError(f"{where}: line {number}: {key} is printed before any corner heading")
        if corner != current:
            raise FigureError(f"{where}: line {number}: {key} is printed under the heading of corner {current}")
        if name not in names:
            raise FigureError(f"{where}: line {number}: {key}: {name!r} is not one of {', '.join(names)}")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FigureError(f"{where}: line {number}: {key} = {text_value.strip()!r} is not a finite number")
        found[corner][name] = value

    # Check that every corner has every figure
    if not found:
        raise FigureError(f"{where}: no corner printed")
    for corner, values in found.items():
        missing = [name for name in names if name not in values]
        if missing:
            raise FigureError(f"{where}: corner {corner}: {', '.join(missing)} missing")
    return found


def nonsense(corner, values):
    """Figures of one corner that make no physical sense, as messages."""
    found = []
    if not values["gain"] > 1:
        found.append(f"{corner.name}: gain {values['gain']:.6g} is not above 1")
    if not values["supply_ua"] > 0:
        found.append(f"{corner.name}: supply_ua {values['supply_ua']:.6g} is not above 0")
    if not 0 < values["trip_v"] < corner.vdd:
        found.append(f"{corner.name}: trip_v {values['trip_v']:.6g} V is not between 0 and vdd {corner.vdd:g} V")
    return found


def cold_corners(every):
    """Corners at -40 C with nominal resistors and capacitors, in the specification's order."""
    return [corner for corner in every
            if corner.temperature == COLD and corner.resistance == "nom" and corner.capacitance == "nom"]


def largest_difference(rows, name):
    """The row of one figure whose solver and ngspice values lie furthest apart."""
    chosen = [row for row in rows if row[1] == name]
    if not chosen:
        raise ValueError(f"no rows of {name}")
    return max(chosen, key=lambda row: abs(row[2] - row[3]))


def write_netlist(sizes_path):
    command = [sys.executable, "-m", "wharf", "netlist", sizes_path, NETLIST_FOLDER]
    print("running", " ".join(command[2:]), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


@pytest.mark.parametrize("schematic", [False, True], ids=["extracted wiring", "schematic"])
def test_every_corner_solves(schematic):
    every = corners.read(LIMITS)
    command = [sys.executable, "-m", "wharf", "amplifier", "--sizes", SIZES, "--corner", "all"]
    command += ["--schematic"] if schematic else []
    where = " ".join(["wharf", *command[3:]])
    print("running", where, flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"{where}: exit code {done.returncode}\n{done.stderr}"
    found = read_figures(done.stdout, FIGURES, where)

    # Print the figures of every corner
    print(f"\n{where}")
    print(f"  {'corner':<20}" + "".join(f" {name:>12}" for name in FIGURES))
    for corner, values in found.items():
        print(f"  {corner:<20}" + "".join(f" {values[name]:>12.5g}" for name in FIGURES))

    assert list(found) == [corner.name for corner in every], \
        f"{where}: printed the corners {', '.join(found)}, not those of {LIMITS}"
    problems = [problem for corner in every for problem in nonsense(corner, found[corner.name])]
    assert not problems, f"{where}: " + "; ".join(problems)


@pytest.mark.parametrize("label", [
    pytest.param(label, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=case.miss))
    if case.miss else label for label, case in CASES.items()])
def test_cold_corner_shift(label, tmp_path):
    case = CASES[label]
    cold = cold_corners(corners.read(LIMITS))
    assert len(cold) == COLD_COUNT, f"{LIMITS}: {len(cold)} corners at {COLD} C with nominal passives, not {COLD_COUNT}"
    names = [corner.name for corner in cold]

    # Run ngspice on this case's netlist, and put the third study's back, since the configuration names one folder
    write_netlist(case.sizes)
    try:
        output, where = simulate.run(CONFIG, ["amplifier"], names, tmp_path / "amplifier", at="diff=1")
    finally:
        if case.sizes != SIZES:
            write_netlist(SIZES)
    needed = {"amplifier": list(COMPARED + BESIDE)}
    measured = {name: simulate.figures(output, ["amplifier"], f"{name} diff=1.0", needed, where)["amplifier"]
                for name in names}

    # Predict the schematic at each corner
    table = sizes.load(ROOT / case.sizes)
    predicted = {name: inverter.evaluate(table, corners.named(name, LIMITS), folder=TABLES, with_mismatch=False,
                                         schematic=True).values for name in names}

    # Print the compared figures with their verdicts, then the operating point beside
    rows = []
    for name in names:
        for figure in COMPARED:
            solver, bench = predicted[name][figure], measured[name][figure]
            ratio, verdict = judge(figure, name, solver, bench)
            rows.append((name, figure, solver, bench, ratio, verdict))
    print(f"\n{label} ({case.sizes}): solver against ngspice at the cold corners (ratio = solver / ngspice)")
    print(f"  {'corner':<12} {'figure':<10} {'solver':>10} {'ngspice':>10} {'ratio':>7} {'difference':>11}  verdict")
    for name, figure, solver, bench, ratio, verdict in rows:
        print(f"  {name:<12} {figure:<10} {solver:>10.4g} {bench:>10.4g} {ratio:>7.3f} {solver - bench:>+11.4g}  {verdict}")
    print(f"  {'corner':<12} {'figure':<10} {'solver':>10} {'ngspice':>10} {'ratio':>7}")
    for name in names:
        for figure in BESIDE:
            solver, bench = predicted[name][figure], measured[name][figure]
            print(f"  {name:<12} {figure:<10} {solver:>10.5g} {bench:>10.5g} {solver / bench:>7.4f}")

    # List the misses and the largest shift difference, then fail on any fail
    worst = largest_difference(rows, "shift_mv")
    print(f"  largest shift difference: {worst[2] - worst[3]:+.3f} mV at {worst[0]}")
    misses = [f"{name} {figure} {ratio:.3f}" for name, figure, _, _, ratio, verdict in rows if verdict == "miss"]
    print(f"  listed misses: {', '.join(misses) or 'none'}")
    failures = [f"{name} {figure} {solver:.4g} against {bench:.4g} (ratio {ratio:.3f})"
                for name, figure, solver, bench, ratio, verdict in rows if verdict == "fail"]
    assert not failures, f"{label}: outside its band: " + "; ".join(failures)


# Reader, sense and pick checks
def corner_lines(name, number, count, values):
    return [f"# corner {name} ({number}/{count})"] + [f"{name}.{figure} = {value}" for figure, value in values.items()]


GOOD = {"trip_v": 0.5, "supply_ua": 40.0, "gain": 11.0}


def test_reader_takes_good_output():
    text = "\n".join(corner_lines("tt", 1, 2, GOOD) + corner_lines("ss_m40_1v1", 2, 2, GOOD))
    found = read_figures(text, tuple(GOOD), "good output")
    print(f"  read {found}")
    assert list(found) == ["tt", "ss_m40_1v1"] and found["tt"] == GOOD


@pytest.mark.parametrize("lines, message", [
    (corner_lines("tt", 1, 1, {"trip_v": 0.5, "gain": 11.0}), "corner tt: supply_ua missing"),
    (corner_lines("tt", 1, 1, dict(GOOD, gain="eleven")), "tt.gain = 'eleven' is not a finite number"),
    (corner_lines("tt", 1, 1, dict(GOOD, gain="nan")), "tt.gain = 'nan' is not a finite number"),
    (corner_lines("tt", 1, 1, dict(GOOD, gian=11.0)), "tt.gian: 'gian' is not one of"),
    (corner_lines("tt", 1, 2, GOOD) + ["ss_m40_1v1.gain = 11.0"], "ss_m40_1v1.gain is printed under the heading of corner tt"),
    (corner_lines("tt", 2, 2, GOOD), "corner tt is numbered 2, not 1"),
    (corner_lines("tt", 1, 2, GOOD) + corner_lines("tt", 2, 2, GOOD), "corner tt printed twice"),
    (["tt.gain 11.0"], "'tt.gain 11.0' is neither a corner heading nor CORNER.figure = value"),
    (["tt.gain = 11.0"], "tt.gain is printed before any corner heading"),
    ([], "no corner printed"),
])
def test_reader_names_the_bad_line(lines, message):
    with pytest.raises(FigureError) as error:
        read_figures("\n".join(lines), tuple(GOOD), "wharf amplifier --corner all")
    print(f"  {error.value}")
    assert message in str(error.value) and "wharf amplifier --corner all" in str(error.value)


CORNER = corners.Corner("tt", "tt", 1.2, 27, "nom", "nom", {})


@pytest.mark.parametrize("figure, value, passes", [
    ("gain", 1.0, False), ("gain", 1.001, True),
    ("supply_ua", 0.0, False), ("supply_ua", 0.001, True),
    ("trip_v", 0.0, False), ("trip_v", 0.001, True),
    ("trip_v", 1.2, False), ("trip_v", 1.199, True),
])
def test_sense_limits(figure, value, passes):
    problems = nonsense(CORNER, dict(GOOD, **{figure: value}))
    print(f"  {figure} = {value}: {problems or 'sense'}")
    assert (not problems) == passes
    assert all(figure in problem for problem in problems)


def test_cold_corners_of_the_specification():
    cold = [corner.name for corner in cold_corners(corners.read(LIMITS))]
    print(f"  cold corners: {', '.join(cold)}")
    assert len(cold) == COLD_COUNT and "ss_m40_1v1" in cold and "ss_m40_1v1_rc_high" not in cold


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_in_both_orders(order):
    rows = [("tt", "shift_mv", 5.0, 6.5, 0, "ok"), ("ss_m40_1v1", "shift_mv", -3.0, -1.0, 0, "ok"),
            ("tt", "gain", 20.0, 10.0, 0, "fail")]
    if order:
        rows = rows[1::-1] + rows[2:]
    worst = largest_difference(rows, "shift_mv")
    print(f"  order {order}: {worst[0]} {worst[2] - worst[3]:+.1f} mV")
    assert worst[0] == "ss_m40_1v1"


def test_largest_difference_without_rows():
    with pytest.raises(ValueError, match="no rows of shift_mv"):
        largest_difference([("tt", "gain", 20.0, 10.0, 0, "fail")], "shift_mv")
