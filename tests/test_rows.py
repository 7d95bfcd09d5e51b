"""Amplifier budget rows"""

import math

import pytest

from wharf import rows

AMPLIFIER = {"gain": (8.5, None), "gm_us": (110.0, None), "supply_ua": (None, 125.0), "shift_mv": (-25.0, 25.0)}


def test_rows_of_the_configuration():
    found = rows.bench_rows()
    print(found)
    assert found == AMPLIFIER


def test_missing_configuration(tmp_path):
    with pytest.raises(rows.RowError, match="absent.toml: no such configuration"):
        rows.bench_rows(config=tmp_path / "absent.toml")


def test_garbled_configuration(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[[spec]]\nname = "amplifier_gain"\nfigure = "amplifier.gain"\nmin = 8.5 V\n')
    with pytest.raises(rows.RowError, match="garbled.toml: not valid TOML"):
        rows.bench_rows(config=path)


def test_row_without_bounds(tmp_path):
    path = tmp_path / "unbounded.toml"
    path.write_text('[[spec]]\nname = "amplifier_gain"\nfigure = "amplifier.gain"\n')
    with pytest.raises(rows.RowError, match=r"spec\[0\].min/max"):
        rows.bench_rows(config=path)


def test_bench_without_rows(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.input_uv"\nmax = 300.0\n')
    with pytest.raises(rows.RowError, match="no row on the bench amplifier"):
        rows.bench_rows(config=path)


@pytest.mark.parametrize("values", [[9.0, 12.0], [12.0, 9.0]])
def test_least_bound_takes_the_smallest(values):
    assert rows.worst(values, 8.5, None) == 9.0


@pytest.mark.parametrize("values", [[100.0, 120.0], [120.0, 100.0]])
def test_greatest_bound_takes_the_largest(values):
    assert rows.worst(values, None, 125.0) == 120.0


@pytest.mark.parametrize("values, expected", [([-20.0, 10.0], -20.0), ([10.0, -20.0], -20.0), ([22.0, -5.0], 22.0), ([-5.0, 22.0], 22.0)])
def test_two_sided_takes_the_nearest_to_a_bound(values, expected):
    assert rows.worst(values, -25.0, 25.0) == expected


@pytest.mark.parametrize("name, value, missed", [
    ("gain", 8.49, True), ("gain", 8.51, False),
    ("gm_us", 109.9, True), ("gm_us", 110.1, False),
    ("supply_ua", 125.1, True), ("supply_ua", 124.9, False),
    ("shift_mv", 25.1, True), ("shift_mv", -25.1, True), ("shift_mv", 24.9, False), ("shift_mv", -24.9, False),
])
def test_just_past_each_limit(name, value, missed):
    figures = {"gain": [10.0], "gm_us": [200.0], "supply_ua": [50.0], "shift_mv": [0.0]} | {name: [value]}
    result = rows.misses(figures, AMPLIFIER)
    print(name, value, "missed" if result else "met")
    assert (name in result) == missed


def test_missing_figure_fails():
    with pytest.raises(rows.RowError, match="tt: shift_mv: missing"):
        rows.misses({"gain": [10.0], "gm_us": [200.0], "supply_ua": [50.0]}, AMPLIFIER, where="tt")


@pytest.mark.parametrize("values", [[], [math.nan], ["9.5"]])
def test_garbled_values_fail(values):
    with pytest.raises(rows.RowError):
        rows.worst(values, 8.5, None)
