"""Phase equations"""

import math

import pytest
import sympy

from wharf import phases

EQUAL = (12.0, 12.0, 1e-12, 1e-12, 0.6e-12, 0.6e-12, 0.5e-12, 0.5e-12, 20e-15)


def test_offsets_and_vcm_drop_out_of_the_difference():
    found = phases.expressions()
    print("  vop - vom =", found["difference"])
    left = found["difference"].free_symbols
    for symbol in (phases.trip_a, phases.trip_b, phases.vcm, phases.vicm):
        assert symbol not in left
    assert phases.vid in left

    # Each output on its own still carries vcm, so the drop is not an accident of the solve
    assert phases.vcm in found["vop"].free_symbols


def test_equal_halves_give_the_divided_paper_gain():
    found = phases.expressions()
    gain, c1, cin, c2 = sympy.symbols("A C1 Cin C2", positive=True)
    equal = {phases.gain_a: gain, phases.gain_b: gain, phases.c1_a: c1, phases.c1_b: c1, phases.cin_a: cin,
             phases.cin_b: cin, phases.c2_a: c2, phases.c2_b: c2}
    derived = found["decision_gain"].subs(equal)
    expected = 2 * gain * c1 / (c1 + cin) * c2 / (c2 + phases.clatch)
    print("  2A with equal halves:", sympy.factor(derived))
    assert sympy.simplify(derived - expected) == 0
    assert sympy.simplify(found["common_mode_shift"].subs(equal)) == 0

    # Without the dividers the paper's equations 9 and 10 come back
    bare = {cin: 0, phases.clatch: 0}
    assert sympy.simplify(derived.subs(bare) - 2 * gain) == 0


def test_gain_mismatch_follows_the_paper_section_3a():
    found = phases.expressions()
    gain, delta = sympy.symbols("A Delta", positive=True)
    bare = {phases.gain_a: gain, phases.gain_b: gain * (1 + delta), phases.cin_a: 0, phases.cin_b: 0,
            phases.clatch: 0, phases.c1_b: phases.c1_a, phases.c2_b: phases.c2_a}
    shift = sympy.simplify(found["common_mode_shift"].subs(bare))
    difference = sympy.simplify(found["difference"].subs(bare))
    print("  vocm - vcm =", shift, "  vod =", difference)
    assert sympy.simplify(shift - delta * gain * phases.vid / 2) == 0
    assert sympy.simplify(difference - (2 + delta) * gain * phases.vid) == 0


def test_decision_gain_by_hand():
    hand = 2 * 12 * (1 / 1.6) * (0.5 / 0.52)
    found = phases.decision_gain(*EQUAL)
    print(f"  2A {found:.5f}, by hand {hand:.5f}")
    assert found == pytest.approx(hand, rel=1e-9)

    # Unequal gains in both orders give the sum of the halves
    for gains in ((10.0, 14.0), (14.0, 10.0)):
        found = phases.decision_gain(*gains, *EQUAL[2:])
        print(f"  gains {gains}: 2A {found:.5f}")
        assert found == pytest.approx(24 * (1 / 1.6) * (0.5 / 0.52), rel=1e-9)


def test_larger_c1_in_half_a_lowers_vocm_for_a_positive_input():
    vid = 10e-3
    wide_a = (12.0, 12.0, 1.2e-12, 1e-12) + EQUAL[4:]
    wide_b = (12.0, 12.0, 1e-12, 1.2e-12) + EQUAL[4:]
    share = 0.5 / 0.52
    hand = vid / 2 * 12 * (1 / 1.6 - 1.2 / 1.8) * share
    found_a = phases.common_mode_shift(vid, *wide_a)
    found_b = phases.common_mode_shift(vid, *wide_b)
    print(f"  wider C1 in half a {found_a * 1e3:.4f} mV, in half b {found_b * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV")
    assert hand < 0
    assert found_a == pytest.approx(hand, rel=1e-9)
    assert found_b == pytest.approx(-hand, rel=1e-9)


def test_residual_offset_is_the_latch_offset_over_2a():
    found = phases.residual_offset(10e-3, *EQUAL)
    hand = -10e-3 / (2 * 12 * (1 / 1.6) * (0.5 / 0.52))
    print(f"  10 mV at the latch gives {found * 1e3:.5f} mV at the input, by hand {hand * 1e3:.5f} mV")
    assert found == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("position, value", [(5, math.nan), (7, -0.5e-12), (0, 0.0), (8, "20f")])
def test_bad_argument_names_it(position, value):
    arguments = list(EQUAL)
    arguments[position] = value
    with pytest.raises(phases.PhaseError) as error:
        phases.decision_gain(*arguments)
    print("  ", error.value)
    assert phases.ARGUMENTS[position] in str(error.value)


def test_bad_input_voltage_names_it():
    with pytest.raises(phases.PhaseError) as error:
        phases.common_mode_shift(math.inf, *EQUAL)
    print("  ", error.value)
    assert "vid" in str(error.value)
