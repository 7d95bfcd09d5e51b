"""Layouts of the shared header, the series load resistor and stacked loads"""

from pathlib import Path

import klayout.db as db
import pytest

from wharf import netlist, sizes
from wharf.cells import amplifier_pair
from wharf.layout import LayoutError, check, placer, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = {
    "shared header": ROOT / "study/amplifier/shared_header.sizes.toml",
    "third study": ROOT / "tests/cases/third_study.sizes.toml",
    "shared header, stacked": ROOT / "tests/cases/shared_header_stacked.sizes.toml",
    "shared header, odd split": ROOT / "tests/cases/shared_header_odd_split.sizes.toml",
    "series load": ROOT / "tests/cases/sizes/series_load.toml",
    "stack of three": ROOT / "tests/cases/sizes/stack_of_three.toml",
}


@pytest.fixture(scope="module")
def layers():
    return tech.load()


def _draw(path, folder, layers):
    chosen = sizes.load(path)
    built = amplifier_pair.layout(chosen, layers)
    gds = folder / f"{amplifier_pair.NAME}.gds"
    built.layout.write(str(gds))
    print(f"{path.name}: wrote {gds}, {built.size[0]:.2f} x {built.size[1]:.2f} um")
    return chosen, built, gds


def _region(layout, cell, layers, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()


def _um(value):
    return round(value * 0.001, 3)


def _copy(tmp_path, source, old, new, *more):
    """A copy of a sizes file with lines replaced, given as old and new pairs."""
    text = source.read_text()
    changes = (old, new) + more
    for old, new in zip(changes[::2], changes[1::2]):
        assert text.count(old) == 1, f"{source} has no single line {old!r}"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", sorted(CASES))
def test_topology_passes_layout_check(case, layers, tmp_path):
    _, _, gds = _draw(CASES[case], tmp_path, layers)
    result = check.check(gds, amplifier_pair.NAME)
    for line in result.lines():
        print(f"  {line}")
    assert result.findings == []


@pytest.mark.parametrize("header", ["each_half", "shared"])
@pytest.mark.parametrize("resistor", ["none", "series"])
@pytest.mark.parametrize("stacks", [(1, 1), (4, 3)])
def test_every_combination_passes_layout_check(layers, tmp_path, header, resistor, stacks):
    print(f"header {header}, load resistor {resistor}, load stacks {stacks}")
    path = _copy(tmp_path, CASES["shared header, stacked"], 'header = "shared"', f'header = "{header}"',
                 'load_resistor = "series"', f'load_resistor = "{resistor}"',
                 "stack = 4", f"stack = {stacks[0]}", "stack = 3", f"stack = {stacks[1]}")
    _, _, gds = _draw(path, tmp_path, layers)
    result = check.check(gds, amplifier_pair.NAME)
    for line in result.lines():
        print(f"  {line}")
    assert result.findings == []


@pytest.mark.parametrize("case", sorted(CASES))
def test_drawn_devices_match_sizes(case, layers, tmp_path):
    chosen, built, gds = _draw(CASES[case], tmp_path, layers)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(amplifier_pair.NAME)
    gates = _region(layout, top, layers, "diff") & _region(layout, top, layers, "poly")
    gate_boxes = [polygon.bbox() for polygon in gates.each()]

    # Measure each device's fingers, in both halves and on the axis
    table = amplifier_pair.devices(chosen)
    for name, device in table.items():
        mos = chosen.mos[device.slot]
        fingers = []
        for marker in built.devices[name]:
            found = [box for box in gate_boxes if box.contains(marker.center())]
            assert len(found) == 1, f"{case}: {name} has no drawn gate at {marker.center()}"
            fingers.append(found[0])
        widths = sorted({_um(box.height()) for box in fingers})
        lengths = sorted({_um(box.width()) for box in fingers})
        print(f"{case}: {name} {len(fingers)} fingers, w {widths} l {lengths}")
        assert len(fingers) == mos.fingers
        assert widths == [round(mos.finger_width, 3)]
        assert lengths == [round(mos.l, 3)]
    expected = sum(chosen.mos[device.slot].fingers for device in table.values()) + len(built.dummies)
    print(f"{case}: {len(gate_boxes)} gates drawn, {len(built.dummies)} of them dummies")
    assert len(gate_boxes) == expected

    # Measure the resistor bodies, the bias resistor's and a load resistor in each half
    resistors = [chosen["bias.resistor"]]
    if chosen["topology.load_resistor"] == "series":
        resistors += [chosen["load.resistor"]] * 2
    wanted = sorted((round(each.segment_length, 3), round(each.w, 3)) for each in resistors
                    for _ in range(each.segments))
    bodies = sorted((_um(polygon.bbox().width()), _um(polygon.bbox().height()))
                    for polygon in _region(layout, top, layers, "poly.res").each())
    print(f"{case}: resistor segments {bodies}")
    assert bodies == wanted


@pytest.mark.parametrize("case", sorted(CASES))
def test_netlist_carries_dummies_and_drawn_junctions(case, tmp_path):
    chosen = sizes.load(CASES[case])
    assert amplifier_pair.undrawn(chosen) == []
    text = netlist.write_cells(CASES[case], tmp_path)[0].read_text()
    assert "simulation studies only" not in text

    # Every device and dummy of the floorplan has a line with its junctions
    table = amplifier_pair.schematic_devices(chosen)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("x") and "fet" in line}
    dummies = sorted(name for name, device in table.items() if device.dummy)
    print(f"{case}: {len(lines)} MOS lines, dummies {dummies}")
    assert set(lines) == set(table)
    for line in lines.values():
        assert all(f" {word}=" in line for word in ("as", "ad", "ps", "pd")), line
    for name in dummies:
        device = table[name]
        assert device.gate == device.source == device.bulk in amplifier_pair.SUPPLIES.values(), device

    # Half b mirrors half a
    found = amplifier_pair.junctions(chosen)
    for name in found:
        if name.startswith("xa_"):
            assert found[name] == found[name.replace("xa_", "xb_", 1)], name


def test_shared_header_is_split_across_the_axis(layers, tmp_path):
    chosen, built, _ = _draw(CASES["shared header"], tmp_path, layers)
    header = built.devices[amplifier_pair.HEADER_DEVICE.name]
    left = [box for box in header if box.right <= 0]
    right = sorted(db.Box(-box.right, box.bottom, -box.left, box.top) for box in header if box.left >= 0)
    print(f"header fingers: {len(left)} left of the axis, {len(right)} right of it")
    assert len(left) == len(right) == chosen.mos["header.pmos"].fingers // 2
    assert sorted(left) == right

    # The header's junctions are those of both halves
    half = placer.single(placer.Part(amplifier_pair.HEADER_DEVICE), chosen.mos["header.pmos"], "vdd")
    alone = placer.junctions(half, {"xh": amplifier_pair.HEADER_DEVICE})["xh"]
    whole = amplifier_pair.junctions(chosen)["xh"]
    print(f"header drain area: {alone.drain_area:.4f} um2 a half, {whole.drain_area:.4f} um2 in the netlist")
    assert whole.drain_area == pytest.approx(2 * alone.drain_area)
    assert whole.source_perimeter == pytest.approx(2 * alone.source_perimeter)


def test_odd_split_header_dummies_mirror(tmp_path):
    # Three fingers a half put a dummy beside hdr at the axis end of each half
    chosen = sizes.load(CASES["shared header, odd split"])
    table = amplifier_pair.schematic_devices(chosen)
    header_dummies = sorted(name for name in table if name.startswith("xh_d"))
    print(f"header dummies: {header_dummies}")
    assert header_dummies == ["xh_d1", "xh_d2"]
    assert table["xh_d1"].drain == table["xh_d2"].drain == "hdr"
    found = amplifier_pair.junctions(chosen)
    assert found["xh_d1"] == found["xh_d2"]


def test_stack_is_one_island():
    chosen = sizes.load(CASES["shared header, stacked"])
    rows = amplifier_pair.floorplan(chosen)
    for row, name, supply, count in ((rows[0], "ln", "vss", 4), (rows[1], "lp", "vdd", 3)):
        island = row.groups[0].islands[0]
        inner = [f"{name}{number}_a" for number in range(count - 1, 0, -1)]
        print(f"row {row.name}: stripes {island.strips}, tracks {[track.net for track in row.sd_zone.tracks]}")
        assert island.strips == [supply] + inner + ["ld_a"]
        assert island.devices == [f"xa_{name}{number}" for number in range(count, 0, -1)]
        assert set(island.gates) == {"ld_a"}
        assert island.inner == frozenset(inner)
        assert not {track.net for track in row.sd_zone.tracks} & set(inner)


def test_stack_of_two_fingers_runs_back_and_forth():
    # A stack whose devices have two fingers passes its inner node twice, so the routing joins it
    top = placer.Device("x1", "load.nmos", "ld", "ld", "n1", "vss")
    bottom = placer.Device("x2", "load.nmos", "n1", "ld", "vss", "vss")
    group = placer.stack((top, bottom), sizes.Mos("nfet_01v8_lvt", 1.0, 0.35, 2), "vss")
    island = group.islands[0]
    print(f"stripes {island.strips}, fingers {island.devices}, inner {sorted(island.inner)}")
    assert island.strips == ["vss", "n1", "ld", "n1", "vss"]
    assert island.devices == ["x2", "x1", "x1", "x2"]
    assert island.inner == frozenset()
    found = placer.junctions(group, {"x1": top, "x2": bottom})
    print(found)
    stripe = 0.29 * 0.5
    assert found["x1"].drain_area == found["x1"].source_area == found["x2"].drain_area == pytest.approx(stripe)
    assert found["x2"].source_area == pytest.approx(2 * stripe)


def test_one_sided_header_shape_is_found(layers, tmp_path):
    # hdr is drawn on the axis, yet a shape on it away from the axis must still mirror
    _, _, gds = _draw(CASES["shared header"], tmp_path, layers)
    layout, cell = check.read(gds, amplifier_pair.NAME)
    labels = cell.shapes(layout.layer(*layers["met2.label"]))
    y = next(shape.text.y for shape in labels.each() if shape.is_text() and shape.text.string == "hdr")
    print(f"hdr is labelled on its track at y = {_um(y)} um")
    extra = db.Box(-6000, y + 150, -5800, y + 450)
    cell.shapes(layout.layer(*layers["met2"])).insert(extra)
    path = tmp_path / "perturbed.gds"
    layout.write(str(path))
    result = check.check(path, amplifier_pair.NAME)
    for line in result.lines():
        print(f"  {line}")
    assert [(finding.kind, finding.layer) for finding in result.findings] == [("mirror", "met2")] * 2
    assert result.findings[0].text == "shape on hdr has no mirror image about x = 0 um"


@pytest.mark.parametrize("fingers, drawn", [(8, True), (7, False)])
def test_shared_header_needs_even_fingers(layers, tmp_path, fingers, drawn):
    source = CASES["shared header"]
    path = _copy(tmp_path, source, "w = 68.0\nl = 1.0\nfingers = 8",
                 f"w = {fingers * 10}.0\nl = 1.0\nfingers = {fingers}")
    chosen = sizes.load(path)
    text = netlist.write_cells(path, tmp_path / "netlist")[0].read_text()
    if drawn:
        print(f"{fingers} fingers: {amplifier_pair.layout(chosen, layers).size}")
        assert "simulation studies only" not in text
        return
    with pytest.raises(LayoutError) as caught:
        amplifier_pair.layout(chosen, layers)
    print(f"error: {caught.value}")
    assert str(caught.value).startswith(f"{path}: header.pmos.fingers = 7 with topology.header = 'shared': ")
    assert "each half draws half of it" in str(caught.value)
    assert "For simulation studies only: the layout does not draw header.pmos.fingers = 7" in text


def test_loads_on_the_header_are_drawn_only_in_the_first_topology(layers, tmp_path):
    path = _copy(tmp_path, ROOT / "tests/cases/sizes/stack_of_three.toml", 'source = "vdd"', 'source = "header"')
    with pytest.raises(LayoutError) as caught:
        amplifier_pair.layout(sizes.load(path), layers)
    print(f"error: {caught.value}")
    assert str(caught.value).startswith(f"{path}: load.source = 'header', load.nmos.stack = 3, load.pmos.stack = 3: "
                                        "the layout draws loads on the header only with")
