"""Node capacitance of schematic and layout"""

import pytest

from simulate import simulate

NODES = ("out_a", "hdr_a")
FIGURES = [f"cap_{node}_ff" for node in NODES]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: the extracted nodes carry the met1 and met2 wiring of their tracks and trunks, which no "
    "schematic holds, so at tt out_a is 62.4 fF against 85.7 fF and hdr_a 85.1 fF against 108.2 fF"))
def test_schematic_and_extracted_node_capacitance(tmp_path):
    needed = {"node_cap": FIGURES}
    schematic = simulate("signoff/offset_comparator.toml", ["node_cap"], "tt", tmp_path / "schematic", needed)
    extracted = simulate("signoff/offset_comparator.toml", ["node_cap"], "tt", tmp_path / "extracted", needed,
                         schematic=False)

    # Print both before judging either
    ratios = {}
    for figure in FIGURES:
        drawn, extract = schematic["node_cap"][figure], extracted["node_cap"][figure]
        ratios[figure] = extract / drawn
        print(f"{figure}: schematic {drawn:.1f} fF, extracted {extract:.1f} fF, ratio {ratios[figure]:.2f}")
    for figure, ratio in ratios.items():
        assert 1 / 1.25 <= ratio <= 1.25, f"{figure}: extracted over schematic is {ratio:.2f}, outside 25 %"
