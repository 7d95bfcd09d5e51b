"""Layout generator tests"""

import fnmatch
from pathlib import Path

import klayout.db as db
import pytest

from wharf import cli
from wharf import sizes as sizes_module
from wharf.cells import amplifier_pair
from wharf.layout import LayoutError, tech

ROOT = Path(__file__).resolve().parent.parent
SIZES_FILES = {
    "before the resize": ROOT / "tests" / "cases" / "before_resize.sizes.toml",
    "small": ROOT / "tests" / "cases" / "small.sizes.toml",
}
SLOTS = {
    "xa_n": "amplifier.nmos", "xb_n": "amplifier.nmos",
    "xa_p": "amplifier.pmos", "xb_p": "amplifier.pmos",
    "xa_ln": "load.nmos", "xb_ln": "load.nmos",
    "xa_lp": "load.pmos", "xb_lp": "load.pmos",
    "xa_h": "header.pmos", "xb_h": "header.pmos",
    "xbias_p": "bias.pmos",
}


def _region(layout, cell, layers, name):
    layer, datatype = layers[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def _um(value):
    return round(value * 0.001, 3)


def _write(sizes, folder, layers):
    drawn = amplifier_pair.layout(sizes, layers)
    path = folder / f"{amplifier_pair.NAME}.gds"
    drawn.layout.write(str(path))
    return path, drawn


@pytest.fixture(scope="module")
def layers():
    return tech.load()


@pytest.mark.parametrize("case", sorted(SIZES_FILES))
def test_drawn_devices_match_sizes(case, layers, tmp_path):
    sizes = sizes_module.load(SIZES_FILES[case])
    path, drawn = _write(sizes, tmp_path, layers)
    print(f"{case}: wrote {path.name}, {drawn.size[0]:.2f} x {drawn.size[1]:.2f} um")

    # Read the gates back from the written GDS
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(amplifier_pair.NAME)
    assert top is not None, f"{path} has no cell {amplifier_pair.NAME}"
    gates = _region(layout, top, layers, "diff") & _region(layout, top, layers, "poly")
    gate_boxes = [polygon.bbox() for polygon in gates.each()]

    # Measure each device's fingers
    for name, slot in SLOTS.items():
        mos = sizes.mos[slot]
        fingers = []
        for marker in drawn.devices[name]:
            found = [box for box in gate_boxes if box.contains(marker.center())]
            assert len(found) == 1, f"{case}: {name} has no drawn gate at {marker.center()}"
            fingers.append(found[0])
        widths = sorted({_um(box.height()) for box in fingers})
        lengths = sorted({_um(box.width()) for box in fingers})
        total = _um(sum(box.height() for box in fingers))
        print(f"{case}: {name} {len(fingers)} fingers, w {widths} l {lengths}, total w {total}")
        assert len(fingers) == mos.fingers
        assert widths == [round(mos.finger_width, 3)]
        assert lengths == [round(mos.l, 3)]
        assert total == pytest.approx(mos.w, abs=1e-6)

    # Count every gate as a device finger or a dummy
    expected = sum(sizes.mos[slot].fingers for slot in SLOTS.values()) + len(drawn.dummies)
    print(f"{case}: {len(gate_boxes)} gates drawn, {len(drawn.dummies)} of them dummies")
    assert len(gate_boxes) == expected

    # Measure the resistor bodies
    bodies = [polygon.bbox() for polygon in _region(layout, top, layers, "poly.res").each()]
    print(f"{case}: {len(bodies)} resistor segments of {[_um(box.width()) for box in bodies]} um")
    resistor = sizes["bias.resistor"]
    assert len(bodies) == resistor.segments
    for body in bodies:
        assert _um(body.width()) == pytest.approx(resistor.segment_length, abs=1e-6)
        assert _um(body.height()) == pytest.approx(resistor.w, abs=1e-6)


def test_ports_and_bias_nodes_labelled_in_top_cell(layers, tmp_path):
    committed = sizes_module.load(ROOT / "targets" / "comparator_1v2.sizes.toml")
    path, _ = _write(committed, tmp_path, layers)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [amplifier_pair.NAME]
    top = layout.cell(amplifier_pair.NAME)
    texts = set()
    for name in ("met1.label", "met2.label"):
        layer, datatype = layers[name]
        texts |= {shape.text.string for shape in top.shapes(layout.layer(layer, datatype)).each() if shape.is_text()}
    print(f"labels: {sorted(texts)}")
    assert set(amplifier_pair.PORTS) <= texts
    others = texts - set(amplifier_pair.PORTS)

    # Name the bias resistor's inner nodes, shared on the axis, and each load resistor's joints in both halves
    shared = {"bias"} | {f"r{number}" for number in range(1, committed["bias.resistor"].segments)}
    joints = {f"rl{number}_{half}" for number in range(1, committed["load.resistor"].segments) for half in "ab"}
    assert others == shared | joints
    assert all(any(fnmatch.fnmatch(text, pattern) for pattern in amplifier_pair.SHARED_NETS) for text in shared)


def test_missing_technology_file(tmp_path):
    with pytest.raises(tech.TechError) as caught:
        tech.load("nokit", pdk_root=tmp_path)
    print(f"error: {caught.value}")
    assert str(tmp_path / "nokit" / "libs.tech" / "klayout" / "tech" / "nokit.lyp") in str(caught.value)


def test_missing_layer(tmp_path):
    path = tmp_path / "nokit" / "libs.tech" / "klayout" / "tech" / "nokit.lyp"
    path.parent.mkdir(parents=True)
    path.write_text("<layer-properties>\n"
                    " <properties><name>diff.drawing - 65/20</name><source>65/20@1</source></properties>\n"
                    " <properties><name>tap.drawing - 65/44</name><source>65/44@1</source></properties>\n"
                    "</layer-properties>\n")
    with pytest.raises(tech.TechError) as caught:
        tech.load("nokit", pdk_root=tmp_path)
    print(f"error: {caught.value}")
    assert str(path) in str(caught.value)
    assert "nwell.drawing" in str(caught.value)


def test_command_prints_what_it_writes(tmp_path, capsys):
    assert cli.main(["layout", str(SIZES_FILES["small"]), str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed, end="")
    assert str(tmp_path / "amplifier_pair.gds") in printed
    assert (tmp_path / "amplifier_pair.gds").is_file()


def test_axis_device_off_grid_fails(layers):
    # The bias PMOS sits on the axis, so an island an odd number of grid steps wide can't be mirror symmetric
    chosen = sizes_module.load(ROOT / "tests" / "cases" / "sizes" / "bias_odd_length.toml")
    with pytest.raises(LayoutError) as caught:
        amplifier_pair.layout(chosen, layers)
    print(f"error: {caught.value}")
    assert "xbias_p" in str(caught.value) and "can't be centred on the axis" in str(caught.value)


def test_axis_resistor_off_grid_fails(layers):
    # The bias resistor lies across the axis, so its segments need an even count of grid steps
    chosen = sizes_module.load(ROOT / "tests" / "cases" / "sizes" / "bias_resistor_odd_segments.toml")
    with pytest.raises(LayoutError) as caught:
        amplifier_pair.layout(chosen, layers)
    print(f"error: {caught.value}")
    assert "bias.resistor.l: segments of 31.455 um" in str(caught.value)


def test_half_nets_meeting_at_the_axis_fail(layers, monkeypatch):
    # Without the inner dummies and the gap at the axis, out_a's track would run into its mirror image out_b
    single = amplifier_pair.placer.single

    def bare(device, mos, supply):
        group = single(device, mos, supply)
        group.islands[0].dummy_left = group.islands[0].dummy_right = False
        return group

    monkeypatch.setattr(amplifier_pair.placer, "single", bare)
    monkeypatch.setattr(amplifier_pair, "CENTRE_GAP", 0)
    with pytest.raises(LayoutError) as caught:
        amplifier_pair.layout(sizes_module.load(SIZES_FILES["before the resize"]), layers)
    print(f"error: {caught.value}")
    assert "reaches its mirror image at the axis" in str(caught.value)


@pytest.mark.parametrize("case, words", [
    ("shared_header.toml", "load.source = 'header', topology.header = 'shared'"),
])
def test_undrawn_topology_fails(layers, case, words):
    # Loads on the header are drawn only under a header for each half, without a load resistor or stacks
    path = ROOT / "tests" / "cases" / "sizes" / case
    with pytest.raises(LayoutError) as caught:
        amplifier_pair.layout(sizes_module.load(path), layers)
    print(f"error: {caught.value}")
    assert str(caught.value).startswith(f"{path}: {words}: the layout draws loads on the header only with")


def test_output_track_among_gate_inputs_is_refused():
    rows = amplifier_pair.floorplan(sizes_module.load(SIZES_FILES["before the resize"]))
    for row in rows:
        amplifier_pair.inputs_only(row)
        print(f"row {row.name}: gate zone holds {', '.join(track.net for track in row.gate_zone.tracks)}")

    # Give the nmos row's load its gate track back, as the cell was routed before
    rows[0].gate_zone.want("out_a")
    with pytest.raises(LayoutError, match="row n: out_a would need a track among the gate inputs"):
        amplifier_pair.inputs_only(rows[0])
