"""Budget terms"""

import dataclasses
import math

import pytest

from simulate import ROOT
from wharf import budget, corners, inverter, sizes

LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
C1 = 1e-12
C2 = 0.5e-12
LATCH = 20e-15

# A made-up amplifier whose figures are round numbers, for the hand calculations
ROUND = {"trip_v": 0.5, "supply_ua": 60.0, "gain": 10.0, "gm_us": 400.0, "shift_mv": -3.0, "cin_ff": 500.0,
         "node_ff": 1700.0, "tau_ns": 10.0}


@pytest.fixture(scope="module")
def tt():
    return corners.named("tt", LIMITS)


@pytest.fixture(scope="module")
def solved(tt):
    print("  solving the committed sizes at tt")
    return inverter.evaluate(sizes.load(SIZES), tt, C1, C2, folder=TABLES)


def round_figures(**changes):
    return inverter.Figures("tt", {**ROUND, **changes}, {"gain_difference_pct": 2.0})


def named(found, name):
    return next(term for term in found if term.name == name)


def test_gain_terms_by_hand(solved, tt):
    found = budget.terms(solved, tt, C1, C2)
    gain, cin = solved.values["gain"], solved.values["cin_ff"] * 1e-15
    # The output reaches 1 - exp(-42 ns / tau) of its swing, tau from the output resistance and node
    output = C2 * LATCH / (C2 + LATCH) + solved.values["out_ff"] * 1e-15
    reached = 1 - math.exp(-42e-9 * solved.values["gm_us"] * 1e-6 / (gain * output))
    hand = 2 * gain * C1 / (C1 + cin) * C2 / (C2 + LATCH) * reached
    decision = named(found, "2A at the decision instant")
    print(f"  2A {decision.value:.4f}, by hand {hand:.4f}")
    assert decision.value == pytest.approx(hand, rel=1e-9)
    assert named(found, "2A C1/(C1 + Cin)").value == pytest.approx(2 * gain * C1 / (C1 + cin), rel=1e-9)
    assert named(found, "C2 divider loss").value == pytest.approx(100 * LATCH / (C2 + LATCH), rel=1e-9)


def test_c1_noise_by_hand(solved, tt):
    found = budget.terms(solved, tt, C1, C2)
    cin = solved.values["cin_ff"] * 1e-15
    hand = math.sqrt(1.380649e-23 * 300.15 / (2 * C1)) * (C1 + cin) / C1 * 1e6
    term = named(found, "kT/(2 C1) through the input divider")
    print(f"  C1 noise {term.value:.3f} uV, by hand {hand:.3f} uV")
    assert term.value == pytest.approx(hand, rel=1e-9)

    # The C2 term is referred through 2A, not through A
    decision = named(found, "2A at the decision instant").value
    hand = math.sqrt(2 * 1.380649e-23 * 300.15 / C2) / decision * 1e6
    assert named(found, "kT/C2 through 2A").value == pytest.approx(hand, rel=1e-9)


def test_memory_term_is_the_one_given(tt):
    found = budget.terms(round_figures(), tt, C1, C2, memory=-0.15e-3)
    term = named(found, "memory error after an opposite 20 mV period")
    print(f"  memory {term.value:.5f} mV of {term.budget} mV")
    assert term.value == pytest.approx(0.15)
    past = named(budget.terms(round_figures(), tt, C1, C2, memory=0.2001e-3), term.name)
    assert not past.within


def test_memory_term_left_out_without_a_table_or_a_value(tt):
    found = budget.terms(round_figures(), tt, C1, C2)
    assert not [term for term in found if term.name.startswith("memory")]


def test_memory_term_from_the_memory_model(solved, tt):
    from wharf import memory

    table = sizes.load(SIZES)
    found = budget.terms(solved, tt, C1, C2, table=table)
    expected = abs(memory.memory_error(table, tt, C1, C2).worst) * 1e3
    term = named(found, "memory error after an opposite 20 mV period")
    print(f"  memory at tt {term.value:.3g} mV, model {expected:.3g} mV")
    assert term.value == pytest.approx(expected)


def test_gain_mismatch_term_by_hand(tt):
    found = budget.terms(round_figures(), tt, C1, C2)
    shares = (1 / 1.5) * (0.5 / 0.52)
    hand = 20e-3 / 2 * 10 * 0.06 * shares * 1e3
    term = named(found, "gain mismatch at 3 sigma")
    print(f"  gain mismatch term {term.value:.4f} mV, by hand {hand:.4f} mV")
    assert term.value == pytest.approx(hand, rel=1e-9)


def test_current_sum_by_hand(solved, tt):
    found = budget.terms(solved, tt, C1, C2)
    current = next(total for total in budget.totals(found, LIMITS) if total.row == "current")
    hand = solved.values["supply_ua"] + 25.0
    print(f"  current {current.value:.3f} uA, by hand {hand:.3f} uA")
    assert current.value == pytest.approx(hand, rel=1e-12)
    assert current.met


def test_every_row_at_tt(solved, tt):
    found = budget.terms(solved, tt, C1, C2)
    rows = {term.row for term in found}
    assert rows == set(budget.ROWS)
    for total in budget.totals(found, LIMITS):
        print(f"  {total.row}: {total.value:.4g} {total.unit}, limits {total.low} to {total.high}, met {total.met}")
        assert math.isfinite(total.value)


@pytest.mark.xfail(strict=True, reason="the resized amplifier's devices at L = 0.35 um read an effective gamma of "
                   "about 2.66 from the tables at tt, above the 2.5 of the estimate that the search uses, so the "
                   "estimate is about 3.5 % low in this term")
def test_amplifier_noise_from_the_tables_and_from_gm(solved, tt):
    table = sizes.load(SIZES)
    name = "amplifier, sampled in phi1 and integrated in phi2"
    read = named(budget.terms(solved, tt, C1, C2, table=table, folder=TABLES), name)
    estimated = named(budget.terms(solved, tt, C1, C2), name)
    print(f"  amplifier noise from the tables {read.value:.1f} uV, from gm_us {estimated.value:.1f} uV")
    assert "device tables" in read.note and "gamma" in estimated.note
    assert 0 < read.value <= estimated.value < 2 * read.value


def test_latch_offset_term_follows_the_kit(solved, tt):
    found = budget.terms(solved, tt, C1, C2)
    small = dataclasses.replace(budget.ESTIMATES, latch_nmos_w=2.0, latch_pmos_w=4.0)
    smaller = budget.terms(solved, tt, C1, C2, estimates=small)
    name = "latch offset / 2A"
    print(f"  latch term {named(found, name).value:.4f} mV, with pairs a quarter as wide "
          f"{named(smaller, name).value:.4f} mV")
    assert named(smaller, name).value == pytest.approx(2 * named(found, name).value, rel=0.05)


def test_mim_density_is_read_from_the_kit():
    density = budget.mim_density()
    print(f"  cap_mim_m3_1 {density * 1e15:g} fF/um2")
    assert density == pytest.approx(2e-15, rel=0.01)


# Totals just past each limit

def base_terms():
    return [
        budget.Term("offset", "sigma", 1.0, 0.5, "mV", "", "sigma"),
        budget.Term("offset", "mean", 0.5, 0.2, "mV", "", "mean"),
        budget.Term("gain", "figure", 14.0, 12.0, "V/V", "", "figure"),
        budget.Term("common_mode", "mean", 20.0, 25.0, "mV", "", "mean"),
        budget.Term("noise", "rms", 100.0, 150.0, "uV", "", "rms"),
        budget.Term("decision", "mean", 0.1, 0.2, "mV", "", "mean"),
        budget.Term("current", "mean", 100.0, 125.0, "uA", "", "mean"),
        budget.Term("area", "mean", 3000.0, 2500.0, "um2", "", "mean"),
    ]


def total_of(found, row):
    return next(total for total in budget.totals(found, LIMITS) if total.row == row)


# The sigma that brings 3 sigma plus the base terms' 0.5 mV to exactly 6 mV
EDGE_SIGMA = math.sqrt((5.5 / 3) ** 2 - 1.0)
EDGE_RMS = math.sqrt(300.0 ** 2 - 100.0 ** 2)


@pytest.mark.parametrize("row, kind, below, above", [
    ("offset", "sigma", EDGE_SIGMA - 0.001, EDGE_SIGMA + 0.001),
    ("common_mode", "mean", 29.99, 30.01),
    ("noise", "rms", EDGE_RMS - 0.01, EDGE_RMS + 0.01),
    ("current", "mean", 99.99, 100.01),
    ("area", "mean", 16999.99, 17000.01),
])
def test_total_just_past_the_limit(row, kind, below, above):
    unit = next(term.unit for term in base_terms() if term.row == row)
    for value, met in ((below, True), (above, False)):
        found = base_terms() + [budget.Term(row, "added", value, None, unit, "", kind)]
        total = total_of(found, row)
        print(f"  {row}: added {value:.4f}, total {total.value:.4f}, met {total.met}")
        assert total.met is met


def test_offset_row_adds_three_sigma_and_the_mean():
    found = base_terms() + [budget.Term("offset", "other sigma", 2.0, None, "mV", "", "sigma")]
    total = total_of(found, "offset")
    hand = 3 * math.hypot(1.0, 2.0) + 0.5
    print(f"  offset total {total.value:.4f} mV, by hand {hand:.4f} mV")
    assert total.value == pytest.approx(hand, rel=1e-12)


def test_gain_row_takes_the_least_figure_in_either_order():
    for figures in ((11.99, 12.5), (12.5, 11.99)):
        found = [term for term in base_terms() if term.row != "gain"]
        found += [budget.Term("gain", f"figure {number}", value, 12.0, "V/V", "", "figure")
                  for number, value in enumerate(figures)]
        total = total_of(found, "gain")
        print(f"  figures {figures}: gain {total.value}, met {total.met}")
        assert total.value == 11.99 and not total.met
    found = [term for term in base_terms() if term.row != "gain"]
    found.append(budget.Term("gain", "figure", 12.01, 12.0, "V/V", "", "figure"))
    assert total_of(found, "gain").met


def test_decision_row_counts_terms_outside_their_budget():
    for value, count in ((0.199, 0), (0.201, 1)):
        found = [term for term in base_terms() if term.row != "decision"]
        found.append(budget.Term("decision", "memory", value, 0.2, "mV", "", "mean"))
        found.append(budget.Term("decision", "latch", 10.01, 10.0, "mV", "", "least"))
        total = total_of(found, "decision")
        print(f"  memory {value} mV: {total.value:g} decisions, met {total.met}")
        assert total.value == count and total.met is (count == 0)
    found = [term for term in base_terms() if term.row != "decision"]
    found.append(budget.Term("decision", "latch", 9.99, 10.0, "mV", "", "least"))
    assert total_of(found, "decision").value == 1


# Garbled and missing inputs

def test_missing_figure_names_it(tt):
    values = dict(ROUND)
    del values["tau_ns"]
    with pytest.raises(budget.BudgetError) as error:
        budget.terms(inverter.Figures("tt", values, {"gain_difference_pct": 2.0}), tt, C1, C2)
    print("  ", error.value)
    assert "tt" in str(error.value) and "values.tau_ns" in str(error.value)


def test_nan_figure_names_it(tt):
    with pytest.raises(budget.BudgetError) as error:
        budget.terms(round_figures(cin_ff=math.nan), tt, C1, C2)
    print("  ", error.value)
    assert "values.cin_ff" in str(error.value) and "nan" in str(error.value)


def test_missing_spread_names_it(tt):
    with pytest.raises(budget.BudgetError) as error:
        budget.terms(inverter.Figures("tt", dict(ROUND)), tt, C1, C2)
    print("  ", error.value)
    assert "spreads.gain_difference_pct" in str(error.value)


def test_figures_of_other_capacitors_fail(tt):
    with pytest.raises(budget.BudgetError) as error:
        budget.terms(round_figures(node_ff=1400.0), tt, C1, C2)
    print("  ", error.value)
    assert "node_ff" in str(error.value)


def test_missing_limits_row_names_file_and_row(tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[spec]]\nname = "noise"')
    end = text.index("[[spec]]", start + 1)
    broken = tmp_path / "limits.toml"
    broken.write_text(text[:start] + text[end:])
    with pytest.raises(budget.BudgetError) as error:
        budget.totals(base_terms(), broken)
    print("  ", error.value)
    assert str(broken) in str(error.value) and "'noise'" in str(error.value)


def test_garbled_limits_file_names_file_and_field(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text(LIMITS.read_text().replace('unit = "uV"', 'unit = "mV"'))
    with pytest.raises(budget.BudgetError) as error:
        budget.totals(base_terms(), broken)
    print("  ", error.value)
    assert str(broken) in str(error.value) and ".unit" in str(error.value)
    broken.write_text(LIMITS.read_text().replace("max = 300.0", "max = 300.0.0"))
    with pytest.raises(budget.BudgetError) as error:
        budget.totals(base_terms(), broken)
    print("  ", error.value)
    assert str(broken) in str(error.value) and "max" in str(error.value)
    broken.write_text(LIMITS.read_text().replace("max = 200.0", 'max = "lots"'))
    with pytest.raises(budget.BudgetError) as error:
        budget.totals(base_terms(), broken)
    print("  ", error.value)
    assert str(broken) in str(error.value) and ".max" in str(error.value)


def test_missing_limits_file_names_it(tmp_path):
    with pytest.raises(budget.BudgetError) as error:
        budget.totals(base_terms(), tmp_path / "nowhere.toml")
    print("  ", error.value)
    assert "nowhere.toml" in str(error.value)


# The budget command
def test_budget_command_prints_every_row(capsys):
    from wharf import cli

    status = cli.main(["budget", "--corner", "tt", "--sizes", str(SIZES), "--limits", str(LIMITS)])
    printed = capsys.readouterr().out
    print(printed, end="")
    assert status == 0
    for row in budget.ROWS:
        assert f"\n{row} at tt: " in "\n" + printed


def test_budget_command_refuses_an_unknown_corner(capsys):
    from wharf import cli

    assert cli.main(["budget", "--corner", "nokit_corner", "--sizes", str(SIZES), "--limits", str(LIMITS)]) == 1
    assert "nokit_corner" in capsys.readouterr().err


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_room_takes_the_total_nearest_its_limit(order):
    from wharf import cli

    near = budget.Total("current", 190.0, None, 200.0, "uA", True, ())
    far = budget.Total("current", 150.0, None, 200.0, "uA", True, ())
    totals = [(near, far)[index] for index in order]
    rooms = [cli.budget_room(total) for total in totals]
    print(f"  rooms {rooms}")
    assert min(rooms) == pytest.approx(0.05)
    past = budget.Total("gain", 11.9, 12.0, None, "V/V", False, ())
    assert cli.budget_room(past) < 0
