"""Solver comparison tables"""

import subprocess
import sys

import pytest

from simulate import ROOT

sys.path.insert(0, str(ROOT / "study/engine"))
import comparison_table  # noqa: E402

CASES = ROOT / "tests/cases/comparison"


def test_good_rows_make_a_table():
    rows = comparison_table.read_rows(CASES / "good.csv")
    text = comparison_table.table(rows, "committed cell")
    print(text)
    assert "0.9997" not in text and "1.000" in text and "stock / ngspice" in text and "1.244" in text


@pytest.mark.parametrize("case, words", [
    ("garbled_value.csv", "line 2: a figure is not a number"),
    ("unknown_verdict.csv", "verdict 'great'"),
    ("short_header.csv", "is not"),
    ("missing.csv", "can't be read"),
])
def test_bad_inputs_fail(case, words):
    with pytest.raises(comparison_table.TableError) as error:
        comparison_table.read_rows(CASES / case)
    print("  ", error.value)
    assert words in str(error.value)


def test_command_fails_on_bad_input(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "study/engine/comparison_table.py"), str(tmp_path / "out.rst"),
                           str(CASES / "garbled_value.csv"), "title"], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and not (tmp_path / "out.rst").exists()
