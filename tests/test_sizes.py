"""Sizes file reader"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from wharf import sizes
from wharf.cells import CellError, amplifier_pair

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
    assert (table["topology.header"], table["topology.load_resistor"]) == ("each_half", "series")
    assert (table["load.nmos"].stack, table["load.pmos"].stack) == (4, 1)
    assert table.capacitors["c1"] > 0 and table.search["topology"] == "each_half_series_vdd"


def test_topology_sizes_load():
    print("reading the series load and the stacked loads")
    series = sizes.load(CASES / "series_load.toml")
    print("   load resistor", series["load.resistor"])
    assert series["load.resistor"].segments == 2
    stacked = sizes.load(CASES / "stack_of_three.toml")
    print("   stacks", stacked["load.nmos"].stack, stacked["load.pmos"].stack)
    assert stacked["load.nmos"].stack == stacked["load.pmos"].stack == 3
    assert stacked["amplifier.nmos"].stack == 1


@pytest.mark.parametrize("path", sorted(
    path for pattern in ("targets/*.sizes.toml", "study/**/*.sizes.toml", "tests/cases/*.sizes.toml")
    for path in ROOT.glob(pattern)), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_sizes_file_loads(path):
    print("reading", path.relative_to(ROOT))
    table = sizes.load(path)
    print("   load stacks", table["load.nmos"].stack, table["load.pmos"].stack)


@pytest.mark.parametrize("case, stacks, resistors", [
    ("unused_resistor.toml", (1, 1), ["bias.resistor", "load.resistor"]),
    ("deep_stack.toml", (10, 3), ["bias.resistor", "load.resistor"]),
    ("deep_stack_swapped.toml", (3, 10), ["bias.resistor", "load.resistor"]),
])
def test_stacks_and_unused_resistor_load(case, stacks, resistors):
    print("reading", case)
    table = sizes.load(CASES / case)
    found = (table["load.nmos"].stack, table["load.pmos"].stack)
    print("   load stacks", *found, "resistors", ", ".join(sorted(table.resistors)))
    assert found == stacks
    assert sorted(table.resistors) == resistors
    assert table["amplifier.nmos"].stack == table["header.pmos"].stack == 1


@pytest.mark.parametrize("case, field, words", [
    ("misspelt_key.toml", "amplifier.nmos.widht", "unknown key; amplifier.nmos takes device, w, l, fingers"),
    ("misplaced_stack.toml", "amplifier.nmos.stack",
     "unknown key; amplifier.nmos takes device, w, l, fingers; stack belongs in load.nmos, load.pmos"),
    ("misspelt_table.toml", "load.nmso",
     "unknown table; load takes nmos, pmos, resistor, source; load.nmos is missing"),
    ("misspelt_group.toml", "ampliifer", "unknown table; the top level takes amplifier, load, header, bias, topology; "
     "amplifier is missing"),
    ("unknown_table.toml", "supply", "unknown table; the top level takes amplifier, load, header, bias, topology"),
    ("unknown_top_level_key.toml", "supply", "unknown key; the top level takes"),
    ("value_for_slot.toml", "header.pmos",
     "the value 20.0 where a table is wanted; header.pmos takes device, w, l, fingers"),
    ("value_for_group.toml", "amplifier", "the value 3 where a table is wanted; amplifier takes nmos, pmos"),
    ("table_for_choice.toml", "topology.header",
     "a table where a value is wanted; topology.header takes one of each_half, shared"),
    ("resistor_unknown_key.toml", "bias.resistor.segment", "unknown key; bias.resistor takes device, w, l, segments"),
    ("unused_resistor_unknown_key.toml", "load.resistor.fingers",
     "unknown key; load.resistor takes device, w, l, segments; fingers belongs in amplifier.nmos"),
    ("unused_resistor_width.toml", "load.resistor.w", "0.5 um is not one of the widths"),
])
def test_stray_keys_name_file_and_field(case, field, words):
    message = _refused(case)
    assert message.startswith(f"{CASES / case}: {field}: ")
    assert words in message


def test_schema_takes_stack_only_in_stacked_slots():
    schema, optional = sizes._schema([amplifier_pair])
    print("load takes", ", ".join(schema["load"]), "and may leave out", ", ".join(sorted(optional)))
    assert list(schema["load"]["nmos"]) == ["device", "w", "l", "fingers", "stack"]
    assert list(schema["amplifier"]["nmos"]) == ["device", "w", "l", "fingers"]
    assert list(schema["load"]["resistor"]) == ["device", "w", "l", "segments"]
    assert schema["topology"]["header"] == ("each_half", "shared")
    assert optional == {"load.resistor"}


@pytest.mark.parametrize("second, words", [
    (SimpleNamespace(__name__="second", MOS_SLOTS={}, RESISTOR_SLOTS=(), CHOICES={"load": ("vdd", "header")}),
     "second: load is asked for twice, in two forms"),
    (SimpleNamespace(__name__="second", MOS_SLOTS={}, RESISTOR_SLOTS=(), CHOICES={"topology.header.kind": ("a",)}),
     "second: topology.header is both a choice and a table of slots"),
    (SimpleNamespace(__name__="second", MOS_SLOTS={"load.nmos": "n"}, RESISTOR_SLOTS=(), CHOICES={}),
     "second: load.nmos is asked for twice, in two forms"),
])
def test_cells_that_disagree_on_a_slot_are_refused(second, words):
    print("placing the slots of", amplifier_pair.NAME, "and", second.__name__)
    with pytest.raises(CellError) as error:
        sizes._schema([amplifier_pair, second])
    print("  ", error.value)
    assert str(error.value) == words


def test_stray_table_is_named_not_missing():
    message = _refused("misspelt_table.toml")
    assert ": load.nmos.device: missing" not in message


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
