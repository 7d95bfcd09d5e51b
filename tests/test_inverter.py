"""Amplifier solver"""

import dataclasses
import subprocess
import sys

import numpy
import pytest

from simulate import ROOT
from wharf import corners, inverter, sizes, sizing, wiring
from wharf.devices import DeviceError

LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
CASES = ROOT / "tests/cases"


def test_gain_and_input_capacitance_by_hand():
    # Take the cell before the resize, whose loads sit on the output, with today's wiring carried over
    table = sizes.load(CASES / "before_resize.sizes.toml")
    carried = sizing.carried_wiring(table, wiring.load("amplifier_pair"))
    corner = corners.named("tt", LIMITS)
    solved = inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False, schematic=True).values
    drawn = inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False, wiring=carried).values
    _, devices = inverter.operating_point(table, corner, TABLES)
    n, p, ln, lp, h = (devices[name] for name in ("xa_n", "xa_p", "xa_ln", "xa_lp", "xa_h"))

    # Solve out and hdr of half a for a unit input step, by Kirchhoff at each node
    load = ln["gm"] + ln["gds"] + lp["gm"] + lp["gds"]
    matrix = numpy.array([
        [-(p["gds"]) - n["gds"] - load, p["gm"] + p["gds"] + p["gmbs"]],
        [p["gds"], -(h["gds"] + p["gm"] + p["gds"] + p["gmbs"])],
    ])
    drive = numpy.array([n["gm"] + p["gm"], -p["gm"]])
    out, header = numpy.linalg.solve(matrix, drive)
    gain = -out
    print(f"  gain by hand {gain:.4f}, solver {solved['gain']:.4f}")

    # Sum the gate charge of both amplifier devices, overlaps included, for that response
    def gate_charge(device, source):
        total = device["cgg"] + device["cgdo"] + device["cgso"]
        return total + (device["cgd"] - device["cgdo"]) * out + (device["cgs"] - device["cgso"]) * source

    capacitance = (gate_charge(n, 0.0) + gate_charge(p, header)) * 1e15
    print(f"  input capacitance by hand {capacitance:.1f} fF, solver {solved['cin_ff']:.1f} fF")

    # Add the wiring of in_a: to ground, Miller-multiplied to out_a, and to hdr_a that moves with it
    table = carried
    added = (table.ground["in_a"] + table.between("in_a", "out_a") * (1 - out)
             + table.between("in_a", "hdr_a") * (1 - header) + table.between("in_a", "bias")) * 1e15
    print(f"  wiring adds {added:.1f} fF by hand, {drawn['cin_ff'] - solved['cin_ff']:.1f} fF in the solver")
    assert gain == pytest.approx(solved["gain"], rel=0.01)
    assert capacitance == pytest.approx(solved["cin_ff"], rel=0.02)
    assert capacitance + added == pytest.approx(drawn["cin_ff"], rel=0.02)
    assert added > 15


def test_corner_not_in_specification():
    with pytest.raises(corners.CornerError) as error:
        corners.named("nokit_corner", LIMITS)
    print("  ", error.value)
    assert "nokit_corner" in str(error.value) and str(LIMITS) in str(error.value)


def test_garbled_limits_name_the_file(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(corners.CornerError) as error:
        corners.read(broken)
    print("  ", error.value)
    assert "corner[0].vdd" in str(error.value) and str(broken) in str(error.value)
    broken.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(corners.CornerError) as error:
        corners.read(broken)
    print("  ", error.value)
    assert str(broken) in str(error.value)


def test_length_under_the_table_fails():
    table = sizes.load(SIZES)
    short = dataclasses.replace(table["amplifier.nmos"], l=0.3)
    changed = dataclasses.replace(table, mos={**table.mos, "amplifier.nmos": short})
    with pytest.raises(DeviceError) as error:
        inverter.evaluate(changed, corners.named("tt", LIMITS), folder=TABLES, with_mismatch=False)
    print("  ", error.value)
    assert "nfet_01v8_lvt tt 27 C" in str(error.value) and "L = 0.3 um" in str(error.value)


def test_supply_beyond_the_grid_fails():
    high = dataclasses.replace(corners.named("tt", LIMITS), name="tt_2v5", vdd=2.5)
    with pytest.raises((DeviceError, inverter.SolveError)) as error:
        inverter.evaluate(sizes.load(SIZES), high, folder=TABLES, with_mismatch=False)
    print("  ", error.value)
    assert "outside" in str(error.value) or "tt_2v5" in str(error.value)


def test_solve_that_does_not_converge_names_the_corner(monkeypatch):
    monkeypatch.setattr(inverter, "MAX_ITERATIONS", 2)
    with pytest.raises(inverter.SolveError) as error:
        inverter.evaluate(sizes.load(SIZES), corners.named("ss_m40_1v1", LIMITS), folder=TABLES,
                          with_mismatch=False)
    print("  ", error.value)
    assert "ss_m40_1v1" in str(error.value) and "did not converge" in str(error.value)


def test_command_prints_figures_and_refuses_unknown_corner():
    done = subprocess.run([sys.executable, "-m", "wharf", "amplifier", "--corner", "ff_125_1v3"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == list(inverter.FIGURES) + [f"{name}.sigma" for name in inverter.SPREADS]
    done = subprocess.run([sys.executable, "-m", "wharf", "amplifier", "--corner", "nokit"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1 and "no corner 'nokit'" in done.stderr and not done.stdout


def test_missing_sizes_field_names_it():
    with pytest.raises(sizes.SizesError) as error:
        sizes.load(CASES / "sizes/missing_field.toml")
    print("  ", error.value)
    assert "header.pmos.w" in str(error.value)


def test_larger_header_gives_more_current_at_the_fast_corner():
    # A wider header must raise the saturated current where it limits, and a swapped sense would lower it
    table = sizes.load(SIZES)
    corner = corners.named("ff_125_1v3", LIMITS)
    header = table["header.pmos"]
    wide = dataclasses.replace(header, w=header.w * 1.5, fingers=header.fingers * 3 // 2)
    wider = dataclasses.replace(table, mos={**table.mos, "header.pmos": wide})
    base = inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False).values["supply_ua"]
    more = inverter.evaluate(wider, corner, folder=TABLES, with_mismatch=False).values["supply_ua"]
    print(f"  current {base:.2f} uA, with a 1.5 times wider header {more:.2f} uA")
    assert more > base * 1.1


def test_every_corner_goes_on_past_a_failed_one():
    # The middle corner's supply drives the amplifier PMOS body bias past the tables
    done = subprocess.run([sys.executable, "-m", "wharf", "amplifier", "--corner", "all", "--limits",
                           str(CASES / "limits/one_corner_off_the_tables.toml")], cwd=ROOT, capture_output=True,
                          text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    printed = {line.split(".")[0] for line in done.stdout.splitlines() if not line.startswith("#")}
    assert printed == {"tt", "ss_m40_1v1"}
    reason = next(line for line in done.stderr.splitlines() if "tt_2v5" in line)
    for words in ("phi1 operating point", "xa_p", "pfet_01v8_lvt", "VBS from 0 to 0.9"):
        assert words in reason
    assert "1 of 3 corners failed: tt_2v5" in done.stderr
