"""Gain prediction and its comparison"""

import math

import pytest

from wharf import prediction

# Operating point of half a at tt, from an earlier run of benches/amplifier_op.sp
OP = dict(gm_n=3.476625e-04, gds_n=5.771406e-06, gmbs_n=6.117778e-05, gm_p=1.542582e-04, gds_p=1.540939e-05,
          gmbs_p=2.702969e-05, gm_ln=1.184014e-05, gds_ln=1.976113e-07, gmbs_ln=2.207344e-06, gm_lp=3.808134e-05,
          gds_lp=3.585258e-06, gmbs_lp=5.805122e-06, gm_h=1.199590e-04, gds_h=6.370163e-06, gmbs_h=2.917832e-05)


def test_ideal_header_reduces_to_the_simple_formula():
    stiff = dict(OP, gds_h=1.0)
    print("gain with a stiff header", prediction.amplifier_gain(stiff), "simple", prediction.simple_gain(stiff))
    assert math.isclose(prediction.amplifier_gain(stiff), prediction.simple_gain(stiff), rel_tol=1e-3)


def test_hand_calculation():
    # Without a PMOS path the gain is gm_n over the output conductance
    numbers = dict.fromkeys(OP, 0.0) | dict(gm_n=100e-6, gds_n=2e-6, gm_ln=8e-6, gds_h=1e-3, gm_p=1e-12)
    assert math.isclose(prediction.amplifier_gain(numbers), 100 / 10, rel_tol=1e-4)


def test_saturated_header_lowers_the_gain():
    assert prediction.amplifier_gain(OP) < prediction.simple_gain(OP)


@pytest.mark.parametrize("ratio, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False), (2.0, False), (0.5, False)])
def test_compare_limits(ratio, passes):
    print(f"ratio {ratio}: expected to {'pass' if passes else 'fail'}")
    if passes:
        assert math.isclose(prediction.compare("gain", 10.0 * ratio, 10.0), ratio)
    else:
        with pytest.raises(prediction.PredictionError, match="outside"):
            prediction.compare("gain", 10.0 * ratio, 10.0)


@pytest.mark.parametrize("measured, predicted", [(None, 10.0), (10.0, None), (math.nan, 10.0), (10.0, math.inf), (10.0, 0.0)])
def test_compare_refuses_missing_values(measured, predicted):
    with pytest.raises(prediction.PredictionError):
        prediction.compare("gain", measured, predicted)


def test_missing_parameter_is_named():
    partial = {key: value for key, value in OP.items() if key != "gds_h"}
    with pytest.raises(prediction.PredictionError, match="op.txt: gds_h: missing"):
        prediction.amplifier_gain(partial, source="op.txt")


def test_garbled_parameter_is_named():
    with pytest.raises(prediction.PredictionError, match="gm_p: nan"):
        prediction.amplifier_gain(dict(OP, gm_p=math.nan))


def test_unknown_load_source():
    with pytest.raises(prediction.PredictionError, match="load source"):
        prediction.amplifier_gain(OP, load_source="vss")
