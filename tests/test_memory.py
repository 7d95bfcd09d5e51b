"""Memory error prediction"""

import dataclasses
import math

import numpy
import pytest

import simulate
from simulate import ROOT
from wharf import corners, frontend, memory, sizes

CONFIG = "study/frontend/frontend.toml"
BENCH = "frontend"
COLD = "ss_m40_1v1"
HOT = "tt"
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
LOW, HIGH = 0.7, 1.4
SMALL = 0.02e-3


# Hand case: one half of made-up capacitors and a linear current, both halves alike

C1 = 1e-12
C2 = 0.5e-12
INPUT_GROUND = 0.2e-12
OUTPUT_GROUND = 0.1e-12
LOAD = 20e-15
CONDUCTANCE = 20e-6
INPUT_BEFORE = 3e-3
OUTPUT_BEFORE = -40e-3
RIGHT_BEFORE = -38e-3


def hand_model():
    """A Model with a linear circuit of one capacitor to ground on each input and output and one
    conductance from each output to ground, and no nonlinear current."""
    model = memory.Model.__new__(memory.Model)
    circuit = ["out_a", "in_a", "out_b", "in_b"]
    extra = ["left_a", "left_b", "right_a", "right_b", "source_a", "source_b"]
    model.circuit_nodes = circuit
    model.nodes = circuit + extra
    model.place = {node: number for number, node in enumerate(model.nodes)}
    size = len(model.nodes)
    model.capacitance = numpy.zeros((size, size))
    model.conductance = numpy.zeros((size, size))
    model.drive = numpy.zeros((size, size))
    for half in memory.HALVES:
        model.capacitance[model.place[f"in_{half}"], model.place[f"in_{half}"]] += INPUT_GROUND
        model.capacitance[model.place[f"out_{half}"], model.place[f"out_{half}"]] += OUTPUT_GROUND
        model.capacitance[model.place[f"right_{half}"], model.place[f"right_{half}"]] += LOAD
        model._couple(model.capacitance, f"left_{half}", f"in_{half}", C1)
        model._couple(model.capacitance, f"out_{half}", f"right_{half}", C2)
        model._couple(model.drive, f"left_{half}", f"source_{half}", 1 / memory.SOURCE_RESISTANCE)
        model.conductance[model.place[f"out_{half}"], model.place[f"out_{half}"]] += CONDUCTANCE
    model.phases, model.propagators = {}, {}
    model.corner = corners.named(COLD, LIMITS)
    model.c1 = C1
    model.input_edge = 1e-9
    model.slope = CONDUCTANCE
    model.reach = 1.0
    model.grid = numpy.array([-1.0, 1.0])
    model.table = numpy.zeros(2)
    return model


def merged_node(start, slope, time, conductance=CONDUCTANCE):
    """Voltage of a merged node after time (s) from its start (V) and slope (V/s), with C1 to a left plate
    that its source drives through the bench's resistor: two real poles of a quadratic."""
    others = C2 + INPUT_GROUND + OUTPUT_GROUND
    resistance = memory.SOURCE_RESISTANCE
    product = others * resistance * C1
    middle = others + C1 + conductance * resistance * C1
    root = math.sqrt(middle ** 2 - 4 * product * conductance)
    slow, fast = (-middle + root) / (2 * product), (-middle - root) / (2 * product)
    first = (slope - fast * start) / (slow - fast)
    return first * math.exp(slow * time) + (start - first) * math.exp(fast * time)


def test_charge_bookkeeping_by_hand():
    print("\nsharing and settling a linear half by hand", flush=True)
    model = hand_model()

    # Share the charge of the output side with the right plate at vcm; C1 keeps its own charge
    shared = (C2 * (OUTPUT_BEFORE - RIGHT_BEFORE) + INPUT_GROUND * INPUT_BEFORE + OUTPUT_GROUND * OUTPUT_BEFORE) \
        / (C2 + INPUT_GROUND + OUTPUT_GROUND)

    # Leave the left plate exactly on its source after the sharing, so that no current flows into it
    left = INPUT_BEFORE - shared
    before = numpy.zeros(len(model.nodes))
    for node, value in (("in_a", INPUT_BEFORE), ("out_a", OUTPUT_BEFORE), ("left_a", left),
                        ("right_a", RIGHT_BEFORE)):
        before[model.place[node]] = value
    after = model.reset(model.capacitance @ before, 0.0, 0.0)

    # Decay it through the conductance over the reset phase
    others = C2 + INPUT_GROUND + OUTPUT_GROUND
    expected = merged_node(shared, -CONDUCTANCE * shared / others, memory.budget.PHI1E_END)
    found = after[model.place["in_a"]]
    print(f"  shared {shared * 1e3:.4f} mV, at the reset's opening {found * 1e3:.5f} mV against "
          f"{expected * 1e3:.5f} mV by hand")
    assert after[model.place["out_a"]] == pytest.approx(found)
    assert found == pytest.approx(expected, rel=1e-6)
    assert after[model.place["in_b"]] == pytest.approx(0.0, abs=1e-12)


def test_input_edge_by_hand():
    print("\nstep of the left plate at the input edge, by hand", flush=True)
    model = hand_model()
    after = model.reset(numpy.zeros(len(model.nodes)), 0.0, 4e-3)

    # Half a samples inm, which falls by half of vid; its step starts a current through the resistor
    others = C2 + INPUT_GROUND + OUTPUT_GROUND
    step = -2e-3
    expected = merged_node(0.0, step / (memory.SOURCE_RESISTANCE * others),
                           memory.budget.PHI1E_END - model.input_edge)
    found = after[model.place["in_a"]]
    print(f"  half a at the reset's opening {found * 1e3:.5f} mV against {expected * 1e3:.5f} mV by hand, "
          f"half b {after[model.place['in_b']] * 1e3:.5f} mV")
    assert found == pytest.approx(expected, rel=1e-6)
    assert after[model.place["in_b"]] == pytest.approx(-found)


def test_made_up_current_curve():
    print("\nstepping a made-up current that doubles the conductance", flush=True)
    model = hand_model()
    model.reach = 0.1
    model.grid = numpy.linspace(-model.reach, model.reach, 5)
    model.table = CONDUCTANCE * model.grid
    after = model.reset(numpy.zeros(len(model.nodes)), 0.0, 4e-3)

    # The curve adds its slope to the conductance, so the step decays at twice the rate
    others = C2 + INPUT_GROUND + OUTPUT_GROUND
    expected = merged_node(0.0, -2e-3 / (memory.SOURCE_RESISTANCE * others),
                           memory.budget.PHI1E_END - model.input_edge, 2 * CONDUCTANCE)
    found = after[model.place["in_a"]]
    print(f"  half a at the reset's opening {found * 1e3:.5f} mV against {expected * 1e3:.5f} mV by hand")
    assert found == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("plus, minus, expected", [
    (0.1e-3, -0.3e-3, -0.3e-3),
    (-0.3e-3, 0.1e-3, -0.3e-3),
    (0.3e-3, -0.1e-3, 0.3e-3),
    (-0.1e-3, 0.3e-3, 0.3e-3),
    (0.2e-3, -0.2e-3, 0.2e-3),
])
def test_pick_larger_magnitude(plus, minus, expected):
    print(f"\npick of {plus * 1e3:g} mV and {minus * 1e3:g} mV", flush=True)
    assert memory.pick(plus, minus) == expected
    assert memory.Memory(plus, minus, 20.0).worst == expected


@pytest.fixture(scope="module")
def table():
    return sizes.load(SIZES)


@pytest.fixture(scope="module")
def cold():
    return corners.named(COLD, LIMITS)


@pytest.mark.parametrize("field, c1, c2", [("c1", math.nan, 0.5e-12), ("c2", 1e-12, math.inf),
                                           ("c1", -1e-12, 0.5e-12)])
def test_garbled_capacitance_fails(table, cold, field, c1, c2):
    print(f"\nmemory error with {field} garbled", flush=True)
    with pytest.raises(memory.MemoryFigureError, match=field):
        memory.memory_error(table, cold, c1, c2, schematic=True, folder=TABLES)


@pytest.mark.parametrize("edge, fails", [(34.5e-9, False), (34.6e-9, True), (0.0, False), (-1e-12, True)])
def test_input_edge_limits(table, cold, edge, fails):
    print(f"\nmemory error with the input edge at {edge * 1e9:g} ns", flush=True)
    if fails:
        with pytest.raises(memory.MemoryFigureError, match="input_edge"):
            memory.memory_error(table, cold, 1e-12, 0.5e-12, schematic=True, input_edge=edge, folder=TABLES)
    else:
        found = memory.memory_error(table, cold, 1e-12, 0.5e-12, schematic=True, input_edge=edge, folder=TABLES)
        assert math.isfinite(found.worst)


def test_corner_that_does_not_solve(table, cold):
    print("\nmemory error at a supply where the pair does not solve", flush=True)
    starved = dataclasses.replace(cold, name="ss_m40_0v05", vdd=0.05)
    with pytest.raises(memory.MemoryFigureError, match="ss_m40_0v05"):
        memory.memory_error(table, starved, 1e-12, 0.5e-12, schematic=True, folder=TABLES)


def test_hot_corner_is_small(table):
    # The bench gives under 0.001 mV at tt on both netlists
    for schematic in (True, False):
        found = memory.memory_error(table, corners.named(HOT, LIMITS), 1e-12, 0.5e-12, schematic=schematic,
                                    folder=TABLES)
        print(f"\n  {HOT}, {'schematic' if schematic else 'drawn'}: {found.worst * 1e3:.5f} mV", flush=True)
        assert abs(found.worst) < SMALL


def test_against_bench(table, cold, tmp_path):
    print(f"\nrunning the front-end bench at {COLD} on the schematic", flush=True)
    measured = simulate.simulate(CONFIG, [BENCH], COLD, tmp_path / "sim",
                                 needed={BENCH: ["memory_mv", "gain"]})[BENCH]
    predicted = memory.memory_error(table, cold, *frontend.capacitors(table), schematic=True, folder=TABLES)

    # Compare magnitudes, because the two cases are nearly opposite at the cold corners
    ratio = abs(predicted.worst * 1e3) / abs(measured["memory_mv"])
    print(f"  memory error {predicted.worst * 1e3:.4f} mV (plus {predicted.plus * 1e3:.4f}, minus "
          f"{predicted.minus * 1e3:.4f}) against {measured['memory_mv']:.4f} mV measured, ratio {ratio:.3f}; "
          f"2A {predicted.gain:.4g} against {measured['gain']:.4g}")
    assert LOW <= ratio <= HIGH
