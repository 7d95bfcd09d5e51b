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
    assert len(lines) == 20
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
    assert len(names) == 9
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

