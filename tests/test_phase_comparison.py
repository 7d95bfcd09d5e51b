"""Front-end predictions against the study bench"""

import pytest

import simulate
from simulate import ROOT
from wharf import corners, frontend, memory, sizes

CONFIG = "study/frontend/frontend.toml"
BENCH = "frontend"
CORNERS = ("tt", "ss_m40_1v1", "sf_m40_1v1", "ff_125_1v3", "fs_125_1v1")
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
NEEDED = {BENCH: ["gain", "memory_mv", "offset_mv", "cm_odd_mv", "cm_plus_base_mv", "cm_minus_base_mv"]}
LOW, HIGH = 0.7, 1.4

# A memory error under this is compared as small on both sides, never as a ratio
MEMORY_FLOOR_MV = 0.02

# Figures that the engine does not predict within the band yet, by figure and corner, with the reason
MISSES = {}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_comparison") / "sim"
    print(f"\nrunning the front-end bench on the extracted cell at {', '.join(CORNERS)}", flush=True)
    output, where = simulate.run(CONFIG, [BENCH], CORNERS, folder, schematic=False)
    return {corner: simulate.figures(output, [BENCH], corner, NEEDED, where, halves=True)[BENCH]
            for corner in CORNERS}


@pytest.fixture(scope="module")
def predicted():
    table = sizes.load(SIZES)
    found = {}
    for corner in CORNERS:
        print(f"predicting the drawn cell at {corner}", flush=True)
        named = corners.named(corner, LIMITS)
        found[corner] = frontend.predict(table, named)
        found[corner]["memory_mv"] = memory.memory_error(table, named, *frontend.capacitors(table)).worst * 1e3
    return found


def _case(figure, corner):
    reason = MISSES.get((figure, corner))
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(corner, marks=marks, id=corner)


def _ratio(figure, predicted, measured, corner):
    ratio = predicted / measured
    print(f"  {figure} at {corner}: predicted {predicted:.4g}, bench {measured:.4g}, ratio {ratio:.3f}")
    return ratio


@pytest.mark.parametrize("corner", [_case("gain", corner) for corner in CORNERS])
def test_gain(measured, predicted, corner):
    ratio = _ratio("2A", predicted[corner]["gain"], measured[corner]["gain"], corner)
    assert LOW <= ratio <= HIGH, f"2A prediction outside {LOW} to {HIGH} of the bench at {corner}: ratio {ratio:.3f}"


@pytest.mark.parametrize("corner", [_case("offset", corner) for corner in CORNERS])
def test_offset(measured, predicted, corner):
    # The bench plants a latch offset, so its input-referred offset is that source over 2A
    ratio = _ratio("offset_mv", predicted[corner]["offset_mv"], measured[corner]["offset_mv"], corner)
    assert LOW <= ratio <= HIGH, (f"offset prediction outside {LOW} to {HIGH} of the bench at {corner}: "
                                  f"ratio {ratio:.3f}")


@pytest.mark.parametrize("corner", [_case("common_mode", corner) for corner in CORNERS])
def test_common_mode(measured, predicted, corner):
    # Take the part of vocm - vcm that is odd in vid and that the wider C1 adds to the plain circuit's
    bench = measured[corner]
    planted = bench["cm_odd_mv"] - (bench["cm_plus_base_mv"] - bench["cm_minus_base_mv"]) / 2
    ratio = _ratio("common-mode shift of the wider C1 (mV)", predicted[corner]["cm_odd_mv"], planted, corner)
    assert LOW <= ratio <= HIGH, (f"common-mode prediction outside {LOW} to {HIGH} of the bench at {corner}: "
                                  f"ratio {ratio:.3f}")


@pytest.mark.parametrize("corner", [_case("memory", corner) for corner in CORNERS])
def test_memory(measured, predicted, corner):
    bench, engine = measured[corner]["memory_mv"], predicted[corner]["memory_mv"]
    if abs(bench) < MEMORY_FLOOR_MV:
        print(f"  memory at {corner}: predicted {engine:.4g} mV, bench {bench:.4g} mV, both to stay under "
              f"{MEMORY_FLOOR_MV} mV")
        assert abs(engine) < MEMORY_FLOOR_MV, (f"memory prediction {engine:.4g} mV at {corner} where the bench "
                                               f"gives {bench:.4g} mV, under {MEMORY_FLOOR_MV} mV")
        return
    ratio = _ratio("memory_mv", engine, bench, corner)
    assert LOW <= ratio <= HIGH, (f"memory prediction outside {LOW} to {HIGH} of the bench at {corner}: "
                                  f"ratio {ratio:.3f}")
