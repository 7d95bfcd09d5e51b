"""TOML file reader"""

from pathlib import Path

import pytest

from wharf import tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


class TableError(ValueError):
    pass


def _refused(path):
    print("reading", path.relative_to(ROOT))
    with pytest.raises(TableError) as error:
        tables.read(path, TableError, "test table")
    message = str(error.value)
    print("  ", message)
    return message


def test_good_file_reads():
    table = tables.read(ROOT / "targets/comparator_1v2.sizes.toml", TableError, "test table")
    print("tables", ", ".join(table))
    assert table["amplifier"]["nmos"]["fingers"] == 8


@pytest.mark.parametrize("case, line, field, text", [
    ("sizes/garbled_length.toml", 6, "amplifier.nmos.l", "l = 1.2.3"),
    ("sizes/garbled_top_level.toml", 3, "supply", "supply = 1.2 V"),
    ("sizes/garbled_array.toml", 13, "corner[1].temp", "temp = -40 C"),
])
def test_garbled_line_names_file_line_and_field(case, line, field, text):
    path = CASES / case
    message = _refused(path)
    assert message.startswith(f"{path}: not valid TOML at line {line}: {field}: {text!r} (")


def test_garbled_header_names_no_field():
    path = CASES / "sizes/garbled_header.toml"
    message = _refused(path)
    assert message.startswith(f"{path}: not valid TOML at line 25: '[load.pmos' (")


def test_missing_file():
    path = CASES / "sizes/absent.toml"
    assert not path.exists()
    assert _refused(path) == f"{path}: no such test table"
