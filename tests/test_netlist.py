"""Cell register, netlists and junction geometry"""

import math
from pathlib import Path

import pytest

from wharf import cells, cli, netlist, sizes, tables
from wharf.cells import amplifier_pair
from wharf.layout import placer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"

# Diffusion beside a gate, from a contact and its clearances, in um
STRIPE = 0.29


def test_register_lists_the_cells():
    print("registered:", cells.names())
    assert cells.names() == ["amplifier_pair"]
    assert cells.module("amplifier_pair") is amplifier_pair


@pytest.mark.parametrize("case, words", [
    ("absent.txt", "no such cell register"),
    ("twice.txt", "listed twice"),
    ("garbled.txt", "'amplifier pair' is not a cell name"),
    ("empty.txt", "no cells listed"),
])
def test_bad_register(case, words):
    with pytest.raises(cells.CellError) as error:
        cells.names(CASES / "register" / case)
    print(error.value)
    assert str(CASES / "register" / case) in str(error.value) and words in str(error.value)


def test_unknown_cell():
    with pytest.raises(cells.CellError, match="no cell 'nokit_latch'"):
        cells.module("nokit_latch")


def test_every_cell_is_signed_off():
    names = set()
    for path in (ROOT / "signoff").glob("*.toml"):
        names |= {cell["name"] for cell in tables.read(path, ValueError, "configuration").get("cell", [])}
    print("cells in the sign-off configuration:", sorted(names))
    assert set(cells.names()) <= names


def _device(name, drain="d", source="s"):
    return placer.Device(name, "slot", drain, "g", source, "b")


def _mos(fingers, width=1.0, length=0.5):
    return sizes.Mos("nfet_01v8_lvt", width * fingers, length, fingers)


def test_single_device_junctions_by_hand():
    # Two fingers on 1 um between shorted dummies: the inner stripes are the device's, the outer ones the supply's
    device = _device("x1")
    found = placer.junctions(placer.single(device, _mos(2), "s"), {"x1": device})["x1"]
    print(found)
    assert math.isclose(found.source_area, 2 * STRIPE)
    assert math.isclose(found.drain_area, STRIPE)
    assert math.isclose(found.source_perimeter, 2 * 2 * (STRIPE + 1))
    assert math.isclose(found.drain_perimeter, 2 * (STRIPE + 1))


def test_dummy_beside_a_node_is_a_schematic_device():
    # One finger: the dummy beside the drain shares it and sits on vss; the one beside the source is shorted
    device = placer.Device("x1", "slot", "d", "g", "vss", "vss")
    group = placer.single(device, _mos(1), "vss")
    dummies = placer.dummies(group, {"x1": device})
    print(dummies)
    assert dummies == [placer.Device("x1_d1", "slot", "d", "vss", "vss", "vss", dummy=True)]
    found = placer.junctions(group, {"x1": device, "x1_d1": dummies[0]})
    print(found)
    assert math.isclose(found["x1"].source_area, STRIPE)
    assert math.isclose(found["x1"].drain_area, STRIPE / 2)
    assert math.isclose(found["x1_d1"].drain_area, STRIPE / 2)
    assert math.isclose(found["x1_d1"].source_area, STRIPE)


def test_stripe_on_a_foreign_net_fails():
    group = placer.single(_device("x1"), _mos(2), "s")
    with pytest.raises(ValueError, match="x1: stripe on s is neither its drain nor its source"):
        placer.junctions(group, {"x1": _device("x1", source="vss")})


def test_every_mos_has_its_junctions(tmp_path):
    text = netlist.write_cells(SIZES, tmp_path)[0].read_text()
    lines = [line for line in text.splitlines() if line.startswith("x") and "fet" in line]
    print(f"{len(lines)} MOS lines")

    # Each half: amplifier NMOS and PMOS, four stacked load NMOS, the load PMOS, the header and four dummies;
    # then the bias PMOS and its dummy
    assert len(lines) == 2 * (2 + 4 + 1 + 1 + 4) + 2
    for line in lines:
        assert all(f" {word}=" in line for word in ("as", "ad", "ps", "pd")), line


def test_dummies_sit_on_supplies():
    table = amplifier_pair.schematic_devices(sizes.load(SIZES))
    dummies = [device for device in table.values() if device.dummy]
    print("dummies in the schematic:", [device.name for device in dummies])
    assert len(dummies) == 9
    for device in dummies:
        assert device.gate == device.source == device.bulk in amplifier_pair.SUPPLIES.values(), device


def test_halves_mirror_their_own_devices():
    found = amplifier_pair.junctions(sizes.load(SIZES))
    names = [name for name in found if name.startswith("xa_")]
    print("half a:", names)
    assert len(names) == 12
    for name in names:
        assert found[name] == found[name.replace("xa_", "xb_")]


def test_device_without_diffusion_fails():
    chosen = sizes.load(SIZES)
    with pytest.raises(netlist.NetlistError, match="xq: the floorplan draws no diffusion"):
        netlist.mos_line(placer.Device("xq", "load.nmos", "d", "g", "s", "b"), chosen.mos, {})


def test_netlist_command(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["netlist", "targets/comparator_1v2.sizes.toml", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed, end="")
    assert (tmp_path / "amplifier_pair.spice").read_text() == (ROOT / "cells/amplifier_pair.spice").read_text()



def _instances(case, folder):
    """The netlist of a sizes file with its instances by name, each as its list of words."""
    path = netlist.write_cells(case, folder)[0]
    text = path.read_text()
    found = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    print(f"{case.name}: {len(found)} instances")
    return text, found


def test_shared_header(tmp_path):
    text, found = _instances(CASES / "sizes/shared_header.toml", tmp_path)
    headers = [name for name, words in found.items() if words[2] == "bias" and name != "xbias_p"]
    print("header devices:", headers)
    assert headers == ["xh"]
    assert found["xh"][1:5] == ["hdr", "bias", "vdd", "vdd"]

    # Check that both halves' amplifier and load PMOS sources sit on the one header node
    for half in amplifier_pair.HALVES:
        print(f"half {half}: xp source {found[f'x{half}_p'][3]}, xlp source {found[f'x{half}_lp'][3]}")
        assert found[f"x{half}_p"][3] == found[f"x{half}_lp"][3] == "hdr"
    assert not any(f"hdr_{half}" in text for half in amplifier_pair.HALVES)
    assert not any(name.endswith(("_d1", "_d2")) for name in found)
    assert "simulation studies only" in text


def test_series_load_resistor(tmp_path):
    _, found = _instances(CASES / "sizes/series_load.toml", tmp_path)
    for half in amplifier_pair.HALVES:
        chain = [found[f"x{half}_rl{number}"][1:4] for number in (1, 2)]
        print(f"half {half}: resistor segments {chain}")
        assert chain == [[f"out_{half}", f"rl1_{half}", "vss"], [f"rl1_{half}", f"ld_{half}", "vss"]]
        assert found[f"x{half}_rl1"][4] == "sky130_fd_pr__res_xhigh_po_0p69" and found[f"x{half}_rl1"][5] == "l=4"

        # Check that the loads hang on ld and the amplifier on out
        for name in (f"x{half}_ln", f"x{half}_lp"):
            assert found[name][1] == found[name][2] == f"ld_{half}", found[name]
        assert found[f"x{half}_n"][1] == found[f"x{half}_p"][1] == f"out_{half}"


def test_stack_of_three(tmp_path):
    _, found = _instances(CASES / "sizes/stack_of_three.toml", tmp_path)
    for half in amplifier_pair.HALVES:
        for name, supply in (("ln", "vss"), ("lp", "vdd")):
            stack = [found[f"x{half}_{name}{number}"] for number in (1, 2, 3)]
            print(f"half {half}: {name} stack {[words[1:5] for words in stack]}")
            assert f"x{half}_{name}" not in found and f"x{half}_{name}4" not in found
            assert [words[1] for words in stack] == [f"out_{half}", f"{name}1_{half}", f"{name}2_{half}"]
            assert [words[3] for words in stack] == [f"{name}1_{half}", f"{name}2_{half}", supply]
            assert all(words[2] == f"out_{half}" and words[4] == supply for words in stack)


def test_estimated_junctions_of_one_finger(tmp_path):
    # A one-finger device drawn alone owns both of its inner stripes whole
    _, found = _instances(CASES / "sizes/shared_header.toml", tmp_path)
    words = dict(word.split("=") for word in found["xa_ln"][6:])
    print("xa_ln:", words)
    assert math.isclose(float(words["as"]), STRIPE * 0.42) and words["as"] == words["ad"]
    assert math.isclose(float(words["ps"]), 2 * (STRIPE + 0.42)) and words["ps"] == words["pd"]


def test_shared_header_study_netlist(tmp_path):
    _, found = _instances(ROOT / "study/amplifier/shared_header.sizes.toml", tmp_path)
    print("header:", found["xh"][6:9], "resistor:", found["xa_rl1"][1:])
    assert found["xh"][6:9] == ["w=68", "l=1", "nf=8"]
    assert found["xa_rl1"][1:] == ["out_a", "ld_a", "vss", "sky130_fd_pr__res_xhigh_po_1p41", "l=12"]
    assert found["xa_ln"][1:9] == ["ld_a", "ld_a", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt", "w=1.86", "l=1.14", "nf=1"]
    assert found["xa_lp"][1:9] == ["ld_a", "ld_a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_lvt", "w=7.83", "l=0.9", "nf=1"]
