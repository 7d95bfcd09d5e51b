"""Amplifier solver"""

import dataclasses
import subprocess
import sys

import numpy
import pytest

from simulate import ROOT
from wharf import corners, inverter, sizes
from wharf.devices import DeviceError

LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
CASES = ROOT / "tests/cases"


def test_gain_and_input_capacitance_by_hand():
    table = sizes.load(SIZES)
    corner = corners.named("tt", LIMITS)
    solved = inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False).values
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
    assert gain == pytest.approx(solved["gain"], rel=0.01)
    assert capacitance == pytest.approx(solved["cin_ff"], rel=0.02)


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
    assert names == list(inverter.FIGURES)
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
    base = inverter.evaluate(table, corner, folder=TABLES, with_mismatch=False).values["current_ua"]
    more = inverter.evaluate(wider, corner, folder=TABLES, with_mismatch=False).values["current_ua"]
    print(f"  current {base:.2f} uA, with a 1.5 times wider header {more:.2f} uA")
    assert more > base * 1.1
