"""Schematic bench runner"""

from pathlib import Path

import pytest

from wharf import benches

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/benches"


def test_corners_of_the_specification():
    corners = benches.corners(ROOT / "signoff/offset_comparator.limits.toml")
    print(len(corners), "corners")
    assert len(corners) == 25
    assert {corner.process for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}


@pytest.mark.parametrize("case, words", [
    ("absent.limits.toml", "no such limits file"),
    ("garbled.limits.toml", "not valid TOML"),
    ("no_temp.limits.toml", "corner[0].temp: missing"),
])
def test_bad_limits(case, words):
    with pytest.raises(benches.BenchError) as error:
        benches.corners(CASES / case)
    print(error.value)
    assert str(CASES / case) in str(error.value) and words in str(error.value)


def test_values_reads_every_printed_figure():
    text = "gain = 9.5\nnoise\ngain = 1.2e+01\nsupply_ua = 3.0e+01\n"
    assert benches.values(text, "log") == {"gain": [9.5, 12.0], "supply_ua": [30.0]}


def test_values_refuses_a_nan():
    with pytest.raises(benches.BenchError, match="log: gain = nan"):
        benches.values("gain = nan\n", "log")


def test_failed_run_names_its_log(tmp_path):
    corner = benches.corners(ROOT / "signoff/offset_comparator.limits.toml")[0]
    with pytest.raises(benches.BenchError) as error:
        benches.run(CASES / "broken.sp", ROOT / "cells/amplifier_pair.spice", corner, tmp_path / "run")
    print(error.value)
    assert "bench.log" in str(error.value) and "tt" in str(error.value)
    assert (tmp_path / "run/bench.log").exists()


def test_deck_without_kit_models(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\nr1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(benches.BenchError, match="no .lib line"):
        benches.deck(deck, ROOT / "cells/amplifier_pair.spice", benches.corners(ROOT / "signoff/offset_comparator.limits.toml")[0])
