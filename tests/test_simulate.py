"""signoff sim figures"""

import re

import pytest

from simulate import SimulationError, command, figures, simulate

PRINTED = """\
amplifier tt: trip=0.4825, supply_ua=44.01, gain=12.264, gm_us=479.04, shift_mv=0.614, gain_difference_pct=0
amplifier_op tt: trip=0.4825, gm_n=0.0004673, gds_n=6.249e-06
row amplifier_gain, met on the schematic: 12.2635 V/V (at least 8.5) at tt
Not a sign-off. Schematic of amplifier_pair; runs in out/spec
"""


def test_reads_every_figure():
    found = figures(PRINTED, ["amplifier", "amplifier_op"], "tt", {"amplifier": ["gain"]})
    print(found)
    assert found["amplifier"]["gain"] == 12.264
    assert found["amplifier_op"] == {"trip": 0.4825, "gm_n": 0.0004673, "gds_n": 6.249e-06}


def test_spread_with_equal_ends():
    text = PRINTED.replace("trip=0.4825,", "trip=0.4825..0.4825,", 1)
    assert figures(text, ["amplifier"], "tt")["amplifier"]["trip"] == 0.4825


@pytest.mark.parametrize("figure", ["gain=12.2x64", "gain=none", "gain=nan", "gain=1..2..3", "gain"])
def test_garbled_figure(figure):
    text = PRINTED.replace("gain=12.264", figure)
    with pytest.raises(SimulationError, match=re.escape(f"amplifier at tt: '{figure}'")) as error:
        figures(text, ["amplifier"], "tt")
    print(error.value)


@pytest.mark.parametrize("printed", ["gain=12.1..12.3", "gain=12.3..12.1"])
def test_spread_of_the_halves_is_their_mean(printed):
    text = PRINTED.replace("gain=12.264", printed)
    found = figures(text, ["amplifier"], "tt", {"amplifier": ["gain"]}, halves=True)
    print(f"  {printed} reads as {found['amplifier']['gain']}")
    assert found["amplifier"]["gain"] == pytest.approx(12.2)


def test_spread_of_a_needed_figure():
    text = PRINTED.replace("gain=12.264", "gain=12.1..12.3")
    with pytest.raises(SimulationError, match="amplifier at tt: gain spreads over several values") as error:
        figures(text, ["amplifier"], "tt", {"amplifier": ["gain"]})
    print(error.value)


def test_spread_of_another_figure_is_left_out():
    text = PRINTED.replace("trip=0.4825,", "trip=0.4823..0.4826,", 1)
    found = figures(text, ["amplifier"], "tt", {"amplifier": ["gain"]})
    print(found)
    assert "trip" not in found["amplifier"] and found["amplifier"]["gain"] == 12.264


def test_missing_bench_line():
    text = PRINTED.replace("amplifier tt:", "amplifier ss:")
    with pytest.raises(SimulationError, match="no line for the bench amplifier at tt") as error:
        figures(text, ["amplifier_op", "amplifier"], "tt")
    print(error.value)


def test_missing_figure_named_by_the_caller():
    with pytest.raises(SimulationError, match="amplifier_op at tt: gds_h missing") as error:
        figures(PRINTED, ["amplifier_op"], "tt", {"amplifier_op": ["gm_n", "gds_h"]})
    print(error.value)


def test_ngspice_error_line():
    text = PRINTED + "amplifier_op tt: ngspice: ERROR: fatal error in ngspice, exit(1); see out/spec/amplifier_op/tt/run.log\n"
    with pytest.raises(SimulationError, match="ngspice error") as error:
        figures(text, ["amplifier"], "tt")
    print(error.value)


def test_failed_run_names_command_and_folder(tmp_path):
    with pytest.raises(SimulationError) as error:
        simulate("signoff/offset_comparator.toml", ["nokit"], "tt", tmp_path / "sim")
    print(error.value)
    assert "signoff sim signoff/offset_comparator.toml nokit" in str(error.value)
    assert str(tmp_path / "sim") in str(error.value) and "exit code" in str(error.value)


@pytest.mark.parametrize("jobs", ["four", "0", "-2", "2.5"])
def test_garbled_job_count(monkeypatch, tmp_path, jobs):
    monkeypatch.setenv("JOBS", jobs)
    with pytest.raises(SimulationError, match=re.escape(f"JOBS={jobs!r} in the environment")) as error:
        simulate("signoff/offset_comparator.toml", ["amplifier"], "tt", tmp_path / "sim")
    print(error.value)


def test_job_count_from_make(monkeypatch):
    monkeypatch.setenv("JOBS", "2")
    line = command("signoff/offset_comparator.toml", ["amplifier"], "tt", "out")
    print(" ".join(line))
    assert line[line.index("-j") + 1] == "2"
