"""Sizing search"""

import dataclasses
import math

import pytest

from simulate import ROOT
from wharf import corners, inverter, sizes, sizing, wiring

LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TARGET = ROOT / "targets/comparator_1v2.sizes.toml"
CONDITIONS = ROOT / "benches/conditions.spice"


def _point(topology, position=0.5):
    return {variable.name: variable.value(position) for variable in sizing.variables(topology)}


# Variables and candidates
def test_choice_variable_covers_its_ends():
    variable = sizing.Variable("x.l", choices=(0.35, 0.5, 1.0))
    assert [variable.value(unit) for unit in (0.0, 0.33, 0.5, 0.99, 1.0, 1.5)] == [0.35, 0.35, 0.5, 1.0, 1.0, 1.0]
    for value in variable.choices:
        assert variable.value(variable.unit(value)) == value


def test_log_variable_round_trip():
    variable = sizing.Variable("c1", 0.6, 2.0)
    assert variable.value(0.0) == pytest.approx(0.6)
    assert variable.value(1.0) == pytest.approx(2.0)
    assert variable.value(variable.unit(1.1)) == pytest.approx(1.1)


@pytest.mark.parametrize("topology", list(sizing.TOPOLOGIES))
def test_candidate_writes_a_sizes_file_that_reads_back(tmp_path, topology):
    print(f"writing and reading a candidate of {topology}", flush=True)
    found = sizing.candidate(topology, _point(topology, 0.37))
    path = tmp_path / "candidate.sizes.toml"
    record = {"command": "wharf size", "topology": topology, "seed": 1, "evaluations": 2, "rounds": 1,
              "cin_ff": [700.0], "gain_ratio_before": 2.4, "gain_ratio": 1.5}
    path.write_text(sizing.render(found.sizes, found.c1, found.c2, record))
    table = sizes.load(path)
    assert table.mos == found.sizes.mos
    assert table.resistors == found.sizes.resistors
    assert table.choices == found.sizes.choices
    assert table.capacitors == {"c1": pytest.approx(found.c1), "c2": pytest.approx(found.c2)}
    assert table.search["seed"] == 1 and table.search["cin_ff"] == [700.0]
    assert sizing.values_of(table, found.c1, found.c2) == pytest.approx(
        {**sizing.values_of(found.sizes, found.c1, found.c2)})


@pytest.mark.parametrize("position", [0.0, 0.13, 0.5, 0.77, 1.0])
def test_bias_resistor_segments_centre_on_the_axis(position):
    found = sizing.candidate("each_half_series_vdd", _point("each_half_series_vdd", position))
    steps = round(found.sizes.resistors["bias.resistor"].segment_length / sizes.GRID)
    print(f"  bias resistor segment {found.sizes.resistors['bias.resistor'].segment_length} um, {steps} grid steps")
    assert steps % 2 == 0


# Checks just past each kind of limit, and the worst of unequal values in both orders
@pytest.mark.parametrize("sense, limit, value, short", [
    ("min", 14.0, 14.0, False), ("min", 14.0, 13.99, True),
    ("max", 200.0, 200.0, False), ("max", 200.0, 200.01, True),
    ("abs", 25.0, -25.0, False), ("abs", 25.0, -25.01, True), ("abs", 25.0, 25.01, True),
])
def test_check_shortfall_just_past_its_limit(sense, limit, value, short):
    check = sizing.Check("tt", "row", value, limit, sense)
    assert (check.shortfall > 0) == short


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_check_of_a_value_that_is_not_a_number_is_never_met(value):
    for sense in ("min", "max", "abs"):
        assert sizing.Check("tt", "row", value, 1.0, sense).shortfall == math.inf


def test_check_bounds_take_the_margin_inwards():
    tt = corners.named("tt", LIMITS)
    assert sizing._check(tt, "row", 1.0, 14.0, "min", 0.05).limit == pytest.approx(14.7)
    assert sizing._check(tt, "row", 1.0, 200.0, "max", 0.05).limit == pytest.approx(190.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_names_the_worst_corner_in_either_order(order, capsys):
    checks = [sizing.Check("tt", "gain", 13.0, 14.0, "min"), sizing.Check("ff_125_1v3", "gain", 12.0, 14.0, "min")]
    checks = [checks[index] for index in order]
    found = sizing.candidate("shared_series_vdd", _point("shared_series_vdd"))
    result = sizing.Result("shared_series_vdd", found, sizing.Assessment(1.0, 0.1, 1.2, checks, {}), 1, 0.0, 1)
    sizing._summary(result, print)
    assert "missed gain at ff_125_1v3: 12 against 14" in capsys.readouterr().out


# Assessment
@pytest.fixture(scope="module")
def two_corners():
    return [corners.named(name, LIMITS) for name in ("ss_m40_1v1", "ff_125_1v3_rc_high")]


def test_assessment_ratio_is_largest_over_least_gain(two_corners):
    table = sizes.load(TARGET)
    found = sizing.Candidate("each_half_none_vdd", table, 1e-12, 0.5e-12)
    assessment = sizing.assess(found, two_corners, wiring.load("amplifier_pair"), full=True)
    gains = [figures.values["gain"] for figures in assessment.figures.values()]
    print(f"  gains {gains}, ratio {assessment.ratio:.4f}, penalty {assessment.penalty:.4f}")
    assert assessment.ratio == pytest.approx(max(gains) / min(gains))
    assert assessment.objective == pytest.approx(assessment.ratio + 100 * assessment.penalty)
    assert {check.corner for check in assessment.checks} == {corner.name for corner in two_corners}


def test_assessment_of_a_corner_that_does_not_solve_is_a_failure(two_corners):
    # An amplifier length past the tables' grid can't be looked up at any corner
    found = sizing.candidate("each_half_none_vdd", _point("each_half_none_vdd"))
    bad = dataclasses.replace(found.sizes.mos["amplifier.nmos"], l=9.0)
    found.sizes.mos["amplifier.nmos"] = bad
    assessment = sizing.assess(found, two_corners)
    print(f"  failed: {assessment.failed}")
    assert assessment.objective == sizing.FAILED_PENALTY
    assert "ss_m40_1v1" in assessment.failed


def test_budget_terms_hold_every_row_that_the_search_reads(two_corners):
    table = sizes.load(TARGET)
    figures = inverter.evaluate(table, two_corners[0], 1e-12, 0.5e-12)
    found = sizing.checks(figures, two_corners[0], 1e-12, 0.5e-12)
    names = {check.name for check in found}
    assert {"amplifier_gain", "noise: total", "current: total", "gain: 2A at the decision instant",
            "common_mode: gain mismatch at 3 sigma"} <= names
    assert not any(name.startswith("area") for name in names)
    assert all(math.isfinite(check.value) for check in found)


# Search
class Bowl:
    """A cost with its least at x = 2.5 and n = 3, over one range and one choice."""
    space = [sizing.Variable("x", 1.0, 4.0), sizing.Variable("n", choices=(1, 2, 3, 4))]

    def point(self, unit):
        return {variable.name: variable.value(position) for variable, position in zip(self.space, unit)}

    def __call__(self, unit):
        found = self.point(unit)
        return (found["x"] - 2.5) ** 2 + (found["n"] - 3) ** 2


def test_pattern_search_finds_the_least_of_a_bowl():
    bowl = Bowl()
    start = [0.05, 0.1]
    unit, cost, used = sizing.refine(bowl, start, bowl(start), 400)
    found = bowl.point(unit)
    print(f"  x {found['x']:.4f}, n {found['n']}, cost {cost:.2e} after {used} evaluations")
    assert found["n"] == 3
    assert found["x"] == pytest.approx(2.5, rel=0.01)
    assert cost == pytest.approx(bowl(unit))


def test_pattern_search_keeps_to_its_count():
    bowl = Bowl()
    start = [0.05, 0.1]
    for count in (0, 3, 7):
        _, _, used = sizing.refine(bowl, start, bowl(start), count)
        assert used <= count


def test_search_is_repeatable_from_its_seed(two_corners):
    print("two short searches from one seed", flush=True)
    first = sizing.search("shared_series_vdd", 7, 80, two_corners, progress=print)
    second = sizing.search("shared_series_vdd", 7, 80, two_corners, progress=print)
    assert first.evaluations == second.evaluations <= 2 * 80
    assert first.candidate.sizes.mos == second.candidate.sizes.mos
    assert first.assessment.objective == second.assessment.objective


# Bench conditions and the sizes file
def test_write_conditions_sets_c1_and_c2(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text(CONDITIONS.read_text())
    sizing.write_conditions(1.1e-12, 0.45e-12, path)
    text = path.read_text()
    assert ".param c1=1.1p" in text and ".param c2=0.45p" in text


def test_write_conditions_without_the_line_fails(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text("* bench conditions\n.param c2=0.5p\n")
    with pytest.raises(sizing.SearchError, match=r"conditions.spice: no single line '\.param c1=\.\.\.'"):
        sizing.write_conditions(1e-12, 0.5e-12, path)


def test_committed_sizes_agree_with_the_bench_conditions():
    from wharf import conditions

    table = sizes.load(TARGET)
    bench = conditions.load()
    if not table.capacitors:
        pytest.fail(f"{TARGET}: no [capacitors] table, so C1 and C2 were not chosen by wharf size")
    assert table.capacitors["c1"] == pytest.approx(bench.c1)
    assert table.capacitors["c2"] == pytest.approx(bench.c2)


@pytest.mark.parametrize("text, field", [
    ("[capacitors]\nc1_pf = 1.0\n", "capacitors.c2_pf: missing"),
    ("[capacitors]\nc1_pf = -1.0\nc2_pf = 0.5\n", "capacitors.c1_pf: -1.0 is not a positive number"),
    ("[capacitors]\nc1_pf = 1.0\nc2_pf = 0.5\nc3_pf = 1.0\n", "capacitors.c3_pf: unknown key"),
    ("[search]\nseed = \"one\"\n", "search.seed: 'one' is not a whole number"),
    ("[search]\nrunner = 1\n", "search.runner: unknown key"),
    ("[search]\ncin_ff = [700.0, \"x\"]\n", "search.cin_ff: .* is not a list of capacitances"),
])
def test_garbled_capacitors_and_search_fail(tmp_path, text, field):
    path = tmp_path / "garbled.sizes.toml"
    kept = [line for line in TARGET.read_text().splitlines(keepends=True)]
    cut = next((number for number, line in enumerate(kept) if line.startswith("[capacitors]")), len(kept))
    path.write_text("".join(kept[:cut]) + "\n" + text)
    with pytest.raises(sizes.SizesError, match=f"garbled.sizes.toml: {field}"):
        sizes.load(path)


def test_unknown_topology_fails():
    from wharf import cli

    assert cli.main(["size", "--topology", "nokit", "--no-draw", "--out", "/nonexistent/x.toml"]) == 1
