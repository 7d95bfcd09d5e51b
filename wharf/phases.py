"""Phase equations"""

import functools
import math

import sympy

# Gains, capacitors and the latch input of both halves
gain_a, gain_b = sympy.symbols("A_a A_b", positive=True)
c1_a, c1_b = sympy.symbols("C1_a C1_b", positive=True)
cin_a, cin_b = sympy.symbols("Cin_a Cin_b", positive=True)
c2_a, c2_b = sympy.symbols("C2_a C2_b", positive=True)
clatch = sympy.symbols("C_l", positive=True)

# Inputs, references and trip points
vid, vicm, vcm = sympy.symbols("v_id v_icm v_cm", real=True)
trip_a, trip_b = sympy.symbols("T_a T_b", real=True)
latch_offset = sympy.symbols("V_latch", real=True)

# Nodes in phi2: amplifier inputs, amplifier outputs, latch inputs
in_a, in_b, out_a, out_b, vom, vop = sympy.symbols("x_a x_b y_a y_b v_om v_op", real=True)

ARGUMENTS = ("gain_a", "gain_b", "c1_a", "c1_b", "cin_a", "cin_b", "c2_a", "c2_b", "clatch")
SYMBOLS = (gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch)


class PhaseError(ValueError):
    """An argument of the phase equations that is not a positive finite number."""


def _half(gain, c1, cin, c2, trip, phi1_left, phi2_left, node_in, node_out, latch):
    """Charge balance of one half: the input node and the latch node keep their phi1 charge in phi2,
    and the amplifier sets its output from its input about its trip point."""

    # Phi1: input and output shorted at the trip point, C2 and the latch held at vcm
    input_charge = c1 * (trip - phi1_left) + cin * trip
    latch_charge = c2 * (vcm - trip) + clatch * vcm

    # Phi2: C1 on the half's own input, the right plate of C2 floating with the latch
    return [
        sympy.Eq(c1 * (node_in - phi2_left) + cin * node_in, input_charge),
        sympy.Eq(node_out, trip - gain * (node_in - trip)),
        sympy.Eq(c2 * (latch - node_out) + clatch * latch, latch_charge),
    ]


@functools.cache
def expressions():
    """The derived expressions by name."""
    inp = vicm + vid / 2
    inm = vicm - vid / 2

    # Half a samples inm and drives vom; half b samples inp and drives vop
    equations = (_half(gain_a, c1_a, cin_a, c2_a, trip_a, inm, inp, in_a, out_a, vom)
                 + _half(gain_b, c1_b, cin_b, c2_b, trip_b, inp, inm, in_b, out_b, vop))
    solved = sympy.solve(equations, [in_a, out_a, vom, in_b, out_b, vop], dict=True)[0]
    plus = sympy.factor(solved[vop] - vcm) + vcm
    minus = sympy.factor(solved[vom] - vcm) + vcm

    # Named results
    difference = sympy.factor(plus - minus)
    offset = sympy.solve(sympy.Eq(plus + latch_offset - minus, 0), vid)[0]
    return {
        "vop": plus,
        "vom": minus,
        "difference": difference,
        "decision_gain": sympy.factor(sympy.diff(difference, vid)),
        "common_mode_shift": sympy.factor((plus + minus) / 2 - vcm),
        "residual_offset": sympy.factor(offset),
    }


@functools.cache
def _functions():
    found = expressions()
    return {
        "decision_gain": sympy.lambdify(SYMBOLS, found["decision_gain"], "math"),
        "common_mode_shift": sympy.lambdify((vid,) + SYMBOLS, found["common_mode_shift"], "math"),
        "residual_offset": sympy.lambdify((latch_offset,) + SYMBOLS, found["residual_offset"], "math"),
    }


def _checked(values):
    for name, value in zip(ARGUMENTS, values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PhaseError(f"phase equations: {name} = {value!r} is not a positive finite number")
    return values


def decision_gain(gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch):
    """2A at the decision instant, d(vop - vom)/d(vid)."""
    values = _checked((gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch))
    return float(_functions()["decision_gain"](*values))


def common_mode_shift(vid, gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch):
    """vocm - vcm (V) at a differential input vid (V), the linear part only."""
    values = _checked((gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch))
    if not math.isfinite(vid):
        raise PhaseError(f"phase equations: vid = {vid!r} is not a finite number")
    return float(_functions()["common_mode_shift"](vid, *values))


def residual_offset(latch_offset, gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch):
    """Input-referred offset (V) of a source latch_offset (V) in series with the latch's vop input."""
    values = _checked((gain_a, gain_b, c1_a, c1_b, cin_a, cin_b, c2_a, c2_b, clatch))
    if not math.isfinite(latch_offset):
        raise PhaseError(f"phase equations: latch_offset = {latch_offset!r} is not a finite number")
    return float(_functions()["residual_offset"](latch_offset, *values))
