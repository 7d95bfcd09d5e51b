"""Two-phase front-end bench"""

import math

import pytest

import simulate
from simulate import ROOT
from wharf import conditions, corners, inverter, sizes

CONFIG = "study/frontend/frontend.toml"
BENCH = "frontend"
CORNER = "tt"
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
TABLES = ROOT / "build/devices"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
FIGURES = ["gain", "memory_mv", "offset_mv"]
LATCH_OFFSET_MV = 10.0
LOW, HIGH = 0.85, 1.18


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frontend") / "sim"
    print(f"\nrunning the front-end bench at {CORNER} on the schematic", flush=True)
    return simulate.simulate(CONFIG, [BENCH], CORNER, folder, needed={BENCH: FIGURES})[BENCH]


@pytest.fixture(scope="module")
def hand():
    # Solve the schematic at tt without mismatch
    figures = inverter.evaluate(sizes.load(SIZES), corners.named(CORNER, LIMITS), folder=TABLES,
                                with_mismatch=False, schematic=True).values
    bench = conditions.load()

    # Apply the C1 divider at the amplifier input and the C2 divider into the latch load
    gain, input_cap = figures["gain"], figures["cin_ff"] * 1e-15
    divided = 2 * gain * bench.c1 / (bench.c1 + input_cap) * bench.c2 / (bench.c2 + bench.latch_load)
    print(f"  hand: A {gain:.4g}, Cin {input_cap * 1e15:.1f} fF, C1 {bench.c1 * 1e12:.3g} pF, "
          f"C2 {bench.c2 * 1e12:.3g} pF, clatch {bench.latch_load * 1e15:.3g} fF, 2A at the latch {divided:.4g}")
    return divided


def test_gain_against_hand(measured, hand):
    ratio = measured["gain"] / hand
    print(f"  2A {measured['gain']:.4g} against {hand:.4g} by hand, ratio {ratio:.4f}")
    assert LOW <= ratio <= HIGH


def test_offset_against_planted_term(measured, hand):
    # The latch flips where vid times 2A cancels the source in series with vop
    planted = -LATCH_OFFSET_MV / hand
    ratio = measured["offset_mv"] / planted
    print(f"  offset {measured['offset_mv']:.4g} mV against {planted:.4g} mV planted, ratio {ratio:.4f}")
    assert LOW <= ratio <= HIGH


def test_memory_is_finite(measured):
    print(f"  memory error {measured['memory_mv']:.4g} mV")
    assert math.isfinite(measured["memory_mv"])
