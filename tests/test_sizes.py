"""Sizes file reader"""

from pathlib import Path

import pytest

from wharf import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sizes"


def test_committed_sizes_load():
    table = sizes.load(ROOT / "targets/comparator_1v2.sizes.toml")
    print("amplifier nmos", table["amplifier.nmos"])
    assert table["amplifier.nmos"].l >= sizes.MIN_LENGTH
    assert table.resistor.segments >= 1


@pytest.mark.parametrize("case, field, words", [
    ("missing_field.toml", "header.pmos.w", "missing"),
    ("garbled.toml", "", "not valid TOML"),
    ("garbled_field.toml", "header.pmos.w", "'twenty' is not a positive number"),
    ("unknown_device.toml", "amplifier.pmos.device", "unknown device 'pfet_01v8_nokit'"),
    ("short_length.toml", "amplifier.nmos.l", "under the 0.35 um minimum"),
    ("wrong_type.toml", "load.nmos.device", "not a n-channel device"),
])
def test_bad_sizes_name_file_and_field(case, field, words):
    print("reading", case)
    with pytest.raises(sizes.SizesError) as error:
        sizes.load(CASES / case)
    message = str(error.value)
    print("  ", message)
    assert str(CASES / case) in message
    assert f": {field}:" in message if field else True
    assert words in message


def test_garbled_names_the_line():
    with pytest.raises(sizes.SizesError) as error:
        sizes.load(CASES / "garbled.toml")
    assert "line" in str(error.value)


def test_missing_file():
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.load(CASES / "absent.toml")


def test_length_at_the_minimum_passes(tmp_path):
    text = (CASES / "short_length.toml").read_text().replace("l = 0.3\n", "l = 0.35\n", 1)
    path = tmp_path / "at_minimum.toml"
    path.write_text(text)
    assert sizes.load(path)["amplifier.nmos"].l == 0.35


def test_length_just_under_the_minimum_fails(tmp_path):
    text = (CASES / "short_length.toml").read_text().replace("l = 0.3\n", "l = 0.345\n", 1)
    path = tmp_path / "just_under.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match="amplifier.nmos.l"):
        sizes.load(path)
