"""Sizes file reader"""

from pathlib import Path

import pytest

from wharf import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sizes"


def _refused(case):
    print("reading", case)
    with pytest.raises(sizes.SizesError) as error:
        sizes.load(CASES / case)
    message = str(error.value)
    print("  ", message)
    return message


def test_committed_sizes_load():
    table = sizes.load(ROOT / "targets/comparator_1v2.sizes.toml")
    print("amplifier nmos", table["amplifier.nmos"])
    assert table["amplifier.nmos"].l >= sizes.MIN_LENGTH
    assert table["bias.resistor"].segments >= 1
    assert (table["topology.header"], table["topology.load_resistor"]) == ("each_half", "none")
    assert table["load.nmos"].stack == table["load.pmos"].stack == 1


def test_topology_sizes_load():
    print("reading the series load and the stacked loads")
    series = sizes.load(CASES / "series_load.toml")
    print("   load resistor", series["load.resistor"])
    assert series["load.resistor"].segments == 2
    stacked = sizes.load(CASES / "stack_of_three.toml")
    print("   stacks", stacked["load.nmos"].stack, stacked["load.pmos"].stack)
    assert stacked["load.nmos"].stack == stacked["load.pmos"].stack == 3
    assert stacked["amplifier.nmos"].stack == 1


@pytest.mark.parametrize("case, field, words", [
    ("missing_field.toml", "header.pmos.w", "missing"),
    ("garbled_field.toml", "header.pmos.w", "'twenty' is not a positive number"),
    ("unknown_device.toml", "amplifier.pmos.device", "unknown device 'pfet_01v8_nokit'"),
    ("short_length.toml", "amplifier.nmos.l", "under the 0.35 um minimum"),
    ("length_just_under.toml", "amplifier.nmos.l", "0.345 um is under the 0.35 um minimum"),
    ("wrong_type.toml", "load.nmos.device", "not a n-channel device"),
    ("finger_under_minimum.toml", "amplifier.nmos.w", "0.415 um a finger is under the 0.42 um minimum"),
    ("finger_off_grid.toml", "amplifier.nmos.w", "3.0025 um is off the 0.005 um grid"),
    ("zero_fingers.toml", "amplifier.pmos.fingers", "0 is not a whole number of 1 or more"),
    ("half_finger.toml", "amplifier.pmos.fingers", "1.5 is not a whole number of 1 or more"),
    ("zero_width.toml", "load.pmos.w", "0 is not a positive number"),
    ("negative_width.toml", "header.pmos.w", "-20.0 is not a positive number"),
    ("true_width.toml", "bias.pmos.w", "True is not a positive number"),
    ("false_length.toml", "load.nmos.l", "False is not a positive number"),
    ("resistor_width.toml", "bias.resistor.w", "0.5 um is not one of the widths"),
    ("unknown_resistor.toml", "bias.resistor.device", "unknown device 'res_nokit_po'"),
    ("unknown_source.toml", "load.source", "'ldo' is not one of vdd, header"),
    ("missing_topology.toml", "topology.header", "missing"),
    ("unknown_topology.toml", "topology.header", "'split' is not one of each_half, shared"),
    ("series_without_resistor.toml", "load.resistor", "missing, and topology.load_resistor = 'series' needs it"),
    ("zero_stack.toml", "load.nmos.stack", "0 is not a whole number of 1 or more"),
    ("half_stack.toml", "load.pmos.stack", "1.5 is not a whole number of 1 or more"),
    ("garbled.toml", "load.nmos.w", "not valid TOML at line 20"),
    ("garbled_length.toml", "amplifier.nmos.l", "not valid TOML at line 6"),
    ("garbled_top_level.toml", "supply", "not valid TOML at line 3"),
])
def test_bad_sizes_name_file_and_field(case, field, words):
    message = _refused(case)
    assert message.startswith(f"{CASES / case}: ")
    assert f": {field}: " in message
    assert words in message


def test_garbled_names_the_line():
    message = _refused("garbled_length.toml")
    assert "'l = 1.2.3'" in message


def test_open_header_names_the_line_and_no_field():
    message = _refused("garbled_header.toml")
    assert message.startswith(f"{CASES / 'garbled_header.toml'}: not valid TOML at line 25: '[load.pmos' (")
    assert "load.pmos." not in message


def test_missing_file():
    message = _refused("absent.toml")
    assert message == f"{CASES / 'absent.toml'}: no such sizes file"


@pytest.mark.parametrize("case, slot, figure, value", [
    ("length_at_minimum.toml", "amplifier.nmos", "l", 0.35),
    ("finger_at_minimum.toml", "amplifier.nmos", "finger_width", 0.42),
])
def test_value_at_the_minimum_loads(case, slot, figure, value):
    print("reading", case)
    found = getattr(sizes.load(CASES / case)[slot], figure)
    print(f"   {slot} {figure} = {found}")
    assert found == pytest.approx(value, abs=1e-9)
