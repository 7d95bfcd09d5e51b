"""Bench conditions reader"""

import re
from pathlib import Path

import pytest

from wharf import conditions

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "benches/conditions.spice"
CASES = ROOT / "tests/cases/conditions"
DECKS = ("benches/amplifier.sp", "benches/amplifier_input.sp", "benches/amplifier_phi1.sp")
SMALLEST = "5e-324"


def _refused(path):
    print("reading", path)
    with pytest.raises(conditions.ConditionsError) as error:
        conditions.load(path)
    message = str(error.value)
    print("  ", message)
    assert str(path) in message, f"{message!r} does not name {path}"
    return message


def _with_value(tmp_path, name, setting):
    """A copy of the committed file with one param set to another value."""
    text = COMMITTED.read_text()
    pattern = re.compile(rf"^(\.param {name}=)\S+$", re.M)
    assert len(pattern.findall(text)) == 1, f"{COMMITTED}: no single .param line for {name}"
    path = tmp_path / f"{name}_{setting}.spice"
    path.write_text(pattern.sub(rf"\g<1>{setting}", text))
    return path


def test_committed_conditions():
    bench = conditions.load(COMMITTED)
    print("committed conditions", bench)
    assert bench == conditions.Conditions(shift_step=0.018, input_frequency=1e4, latch_load=20e-15, c1=0.739e-12, c2=0.426e-12)


def test_default_path_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print("reading the default path from", tmp_path)
    bench = conditions.load()
    assert bench == conditions.load(COMMITTED)
    assert conditions.load() is bench, "a second read of the same file is not cached"


def test_decks_take_the_conditions():
    for deck in DECKS:
        print("reading", deck)
        text = (ROOT / deck).read_text()
        assert re.search(r"^\.include conditions\.spice$", text, re.M), f"{deck}: no .include conditions.spice"
        for name in conditions.PARAMS:
            assert not re.search(rf"^\.param {name}\s*=", text, re.M | re.I), f"{deck}: own .param {name}"


@pytest.mark.parametrize("text, mantissa, power", [
    ("42", "42", 0), ("0.5", "0.5", 0), (".5", ".5", 0), ("5.", "5", 0), ("+3", "3", 0),
    ("2.5e-3", "2.5", -3), ("2.5E+3", "2.5", 3), ("1e3k", "1", 6),
    ("1a", "1", -18), ("1f", "1", -15), ("1F", "1", -15), ("1p", "1", -12), ("1P", "1", -12),
    ("1n", "1", -9), ("1N", "1", -9), ("1u", "1", -6), ("1U", "1", -6),
    ("1m", "1", -3), ("1M", "1", -3), ("1meg", "1", 6), ("1MEG", "1", 6), ("1Meg", "1", 6),
    ("1k", "1", 3), ("1K", "1", 3), ("1g", "1", 9), ("1G", "1", 9), ("1t", "1", 12), ("1T", "1", 12),
    ("18m", "0.018", 0), ("10k", "1", 4), ("20f", "20", -15), ("0.5p", "0.5", -12),
])
def test_suffixes(text, mantissa, power):
    expected = float(f"{mantissa}e{power}")
    print(f"{text} -> {conditions.spice_number(text)!r}, expected {expected!r}")
    assert conditions.spice_number(text) == expected


@pytest.mark.parametrize("text", ["", "1x", "1e", "e3", "1mil", "1.2.3", "1 p", "{c1}", "--1"])
def test_garbled_numbers(text):
    print(f"{text!r} -> {conditions.spice_number(text)!r}")
    assert conditions.spice_number(text) is None


def test_shared_lines_in_upper_case():
    bench = conditions.load(CASES / "shared_lines.spice")
    print("shared lines", bench)
    assert bench == conditions.load(COMMITTED)


@pytest.mark.parametrize("case, words", [
    ("missing_param.spice", ["param c2", "missing"]),
    ("repeated_param.spice", ["param c1", "line 7", "repeated from line 5"]),
    ("garbled_value.spice", ["param c1", "'1px'"]),
    ("empty_value.spice", ["param c2", "''"]),
    ("expression_value.spice", ["param c2", "'{c1/2}'"]),
    ("infinite_value.spice", ["param shift_step", "'1e999'"]),
    ("unknown_param.spice", ["param vdd", "not a bench condition"]),
    ("negative_value.spice", ["param clatch", "'-20f'", "not positive"]),
    ("zero_value.spice", ["param input_frequency", "'0'", "not positive"]),
    ("not_a_param.spice", ["line 7", ".option reltol=1e-4"]),
    ("bare_param.spice", ["line 4", "no param"]),
])
def test_bad_files(case, words):
    message = _refused(CASES / case)
    for word in words:
        assert word in message, f"{message!r} does not say {word!r}"


def test_missing_file(tmp_path):
    message = _refused(tmp_path / "nothere.spice")
    assert "can't read" in message


@pytest.mark.parametrize("name, field", list(conditions.PARAMS.items()))
def test_zero_fails_and_smallest_positive_passes(tmp_path, name, field):
    message = _refused(_with_value(tmp_path, name, "0"))
    assert f"param {name}" in message and "not positive" in message

    path = _with_value(tmp_path, name, SMALLEST)
    print("reading", path)
    bench = conditions.load(path)
    print("  ", field, getattr(bench, field))
    assert getattr(bench, field) == float(SMALLEST)
