"""Node capacitance of schematic and layout"""

import re

import pytest

from simulate import ROOT, SimulationError, run, simulate
from wharf import sizes

CONFIG = "signoff/offset_comparator.toml"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
BENCHES = ("node_cap", "node_coupling")

# Header node of half a for each choice of topology.header
HEADER_NODES = {"each_half": "hdr_a", "shared": "hdr"}


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: the extracted nodes carry the met1 and met2 wiring of their tracks and trunks, which no "
    "schematic holds, so at tt out_a is 62.4 fF against 85.7 fF and hdr_a 85.1 fF against 108.2 fF on the "
    "committed cell, and out_a 55.2 fF against 84.5 fF and hdr 157.6 fF against 213.6 fF with the sizes of "
    "the shared-header study drawn"))
def test_schematic_and_extracted_node_capacitance(tmp_path):
    header = HEADER_NODES[sizes.load(SIZES)["topology.header"]]
    print(f"  {SIZES.name}: header node of half a is {header}")
    names = [f"cap_{node}_ff" for node in ("out_a", header)]
    needed = {"node_cap": names}
    schematic = simulate(CONFIG, ["node_cap"], "tt", tmp_path / "schematic", needed)
    extracted = simulate(CONFIG, ["node_cap"], "tt", tmp_path / "extracted", needed, schematic=False)

    # Print both before judging either
    ratios = {}
    for figure in names:
        drawn, extract = schematic["node_cap"][figure], extracted["node_cap"][figure]
        ratios[figure] = extract / drawn
        print(f"{figure}: schematic {drawn:.1f} fF, extracted {extract:.1f} fF, ratio {ratios[figure]:.2f}")
    for figure, ratio in ratios.items():
        assert 1 / 1.25 <= ratio <= 1.25, f"{figure}: extracted over schematic is {ratio:.2f}, outside 25 %"


def test_cell_without_header_node_fails(tmp_path):
    # Rename the header nodes of the committed netlist, whichever topology it holds
    netlist = tmp_path / "amplifier_pair.spice"
    text = (ROOT / "cells/amplifier_pair.spice").read_text()
    netlist.write_text(re.sub(r"\bhdr(_[ab])?\b", r"hx\1", text))

    # Write a configuration that simulates the renamed netlist with both benches
    lines = ['include = ["signoff/offset_comparator.limits.toml"]', "", "[[cell]]", 'name = "amplifier_pair"',
             'ports = "in_a out_a in_b out_b vdd vss"', f'schematic = "{netlist}"', 'layout = ""']
    for bench in BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"', 'cell = "amplifier_pair"']
    config = tmp_path / "renamed.toml"
    config.write_text("\n".join(lines) + "\n")

    # Expect each bench to stop with its own error rather than measure a node of the deck alone
    for bench in BENCHES:
        print(f"  {bench} on a cell with neither hdr nor hdr_a and hdr_b")
        with pytest.raises(SimulationError, match=f"{bench} tt: ngspice: error: the cell must have either"):
            run(config, [bench], ["tt"], tmp_path / bench)
