"""Layout check tests"""

import struct
import types
from pathlib import Path

import klayout.db as db
import pytest

from wharf import cells, cli, sizes
from wharf.cells import amplifier_pair
from wharf.layout import check, tech

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
STEP = 5
TOY_RULES = check.Rules(0.0, ("vss", "vdd"), {"n": "vss", "p": "vdd"})


@pytest.fixture(scope="module")
def layers():
    return tech.load()


@pytest.fixture(scope="module")
def drawn(layers, tmp_path_factory):
    path = tmp_path_factory.mktemp("drawn") / f"{amplifier_pair.NAME}.gds"
    built = cells.module(amplifier_pair.NAME).layout(sizes.load(SIZES), layers)
    built.layout.write(str(path))
    print(f"drew {path}")
    return path


def _mirror(box, axis=0):
    return db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def _show(result):
    for line in result.lines():
        print(f"  {line}")


def _new(before, after):
    found = [finding for finding in after.findings if finding not in before.findings]
    print(f"{len(found)} new findings:")
    for finding in found:
        print(f"  {finding.line()}")
    return found


def _replace(layout, cell, name, region, layers):
    shapes = cell.shapes(layout.layer(*layers[name]))
    shapes.clear()
    shapes.insert(region)


def _region(layout, cell, layers, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))


class Toy:
    """A small cell symmetric about x = 0, in nm.

    An nmos island lies in the p-tap ring, a pmos island in an n-well with its own n-tap ring, and a
    resistor body under them. Each island has three fingers, the outer two dummies tied in li1 to their
    outer diffusion and labelled with the supply.
    """

    def __init__(self, layers, supplies=TOY_RULES.supplies):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("toy")

        # Draw the rings and the well
        self.ring("p", db.Box(-6000, -6000, 6000, 6000), 500)
        self.box("nwell", db.Box(-3000, 1000, 3000, 5000))
        self.ring("n", db.Box(-2800, 1200, 2800, 4800), 400)

        # Draw the islands and the resistor
        self.island("n", -2000, supplies["n"], "in_n")
        self.island("p", 2500, supplies["p"], "in_p")
        self.box("poly", db.Box(-2000, -4500, 2000, -4150))
        self.box("poly.res", db.Box(-1000, -4500, 1000, -4150))

    def box(self, name, box):
        self.cell.shapes(self.layout.layer(*self.layers[name])).insert(box)

    def pair(self, name, box):
        self.box(name, box)
        self.box(name, _mirror(box))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layout.layer(*self.layers[name])).insert(db.Text(text, db.Trans(x, y)))

    def cut(self, name, box):
        region = _region(self.layout, self.cell, self.layers, name) - db.Region(box)
        _replace(self.layout, self.cell, name, region, self.layers)

    def ring(self, kind, outer, width):
        inner = outer.enlarged(-width, -width)
        select = "psdm" if kind == "p" else "nsdm"
        for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                     db.Box(outer.left, inner.top, outer.right, outer.top),
                     db.Box(outer.left, inner.bottom, inner.left, inner.top),
                     db.Box(inner.right, inner.bottom, outer.right, inner.top)):
            self.box("tap", side)
            self.box(select, side.enlarged(125, 125))

    def island(self, channel, bottom, supply, gate_net):
        diff = db.Box(-1500, bottom, 1500, bottom + 1000)
        self.box("diff", diff)
        self.box("nsdm" if channel == "n" else "psdm", diff.enlarged(125, 125))
        for centre in (-1000, 0, 1000):
            self.box("poly", db.Box(centre - 100, bottom - 130, centre + 100, bottom + 1500))

        # Tie each dummy to its outer diffusion
        self.pair("licon1", db.Box(-1385, bottom + 415, -1215, bottom + 585))
        self.pair("licon1", db.Box(-1085, bottom + 1200, -915, bottom + 1370))
        self.pair("li1", db.Box(-1465, bottom + 335, -835, bottom + 1450))
        self.label("li1.label", supply, -1150, bottom + 1300)
        self.label("li1.label", supply, 1150, bottom + 1300)

        # Contact the middle gate
        self.box("licon1", db.Box(-85, bottom + 1200, 85, bottom + 1370))
        self.box("li1", db.Box(-165, bottom + 1120, 165, bottom + 1450))
        self.label("li1.label", gate_net, 0, bottom + 1300)

    def check(self, rules=TOY_RULES):
        result = check.check_cell(self.layout, self.cell, self.layers, rules, source="toy")
        _show(result)
        return result


def _um(box):
    return box.to_dtype(0.001)


# Toy cell

def test_symmetric_toy_passes(layers):
    print("checking the symmetric toy")
    result = Toy(layers).check()
    assert result.findings == []
    assert "rings: 2 islands and 1 resistor body tested" in result.checked
    assert "dummies: 2 islands tested" in result.checked
    assert result.lines()[-1] == "toy: no findings"


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("fault", ["extra shape", "wider shape"])
def test_toy_asymmetry_is_found(layers, side, fault):
    print(f"checking the toy with a {fault} on the {side}")
    toy = Toy(layers)
    box = db.Box(-4000, -1000, -3500, -500)
    if fault == "wider shape":
        toy.pair("met1", box)
        box = db.Box(box.left - STEP, box.bottom, box.left, box.top)
    if side == "right":
        box = _mirror(box)
    toy.box("met1", box)

    # Expect the fault and its mirror image, nothing else
    result = toy.check()
    assert {finding.kind for finding in result.findings} == {"mirror"}
    assert {finding.layer for finding in result.findings} == {"met1"}
    assert sorted(str(finding.box) for finding in result.findings) == sorted(str(_um(each))
                                                                             for each in (box, _mirror(box)))


def test_toy_shared_net_and_labels_are_excepted(layers):
    print("checking the toy with a longer vss tie and a label on one side")
    toy = Toy(layers)
    toy.box("li1", db.Box(-1700, -1665, -1465, -1500))
    toy.label("met1.label", "vss", -4000, 0)
    assert toy.check().findings == []

    print("checking the toy with a longer gate pad, which is not on a shared net")
    toy = Toy(layers)
    toy.box("li1", db.Box(-400, -880, -165, -550))
    result = toy.check()
    assert [(finding.kind, finding.layer) for finding in result.findings] == [("mirror", "li1")] * 2


@pytest.mark.parametrize("cut, expected", [
    ("p-tap", [("diff", "p-tap"), ("diff", "p-tap"), ("poly.res", "p-tap")]),
    ("n-tap", [("diff", "n-tap")]),
    ("both", [("diff", "p-tap ring and an n-tap ring"), ("diff", "p-tap"), ("poly.res", "p-tap")]),
])
def test_toy_ring_gaps_are_found(layers, cut, expected):
    print(f"checking the toy with a gap in the {cut} ring")
    toy = Toy(layers)
    y = {"p-tap": -3000, "n-tap": 3000, "both": 3000}[cut]
    if cut == "n-tap":
        toy.cut("tap", db.Box(-2800, y, 2800, y + STEP))
    else:
        toy.cut("tap", db.Box(-6000, y, 6000, y + STEP))

    result = toy.check()
    found = sorted((finding.layer, finding.text) for finding in result.findings)
    assert [finding.kind for finding in result.findings] == ["ring"] * len(expected)
    for (layer, words), (found_layer, text) in zip(sorted(expected), found):
        assert layer == found_layer and words in text


def _dummies(result):
    return [finding for finding in result.findings if finding.kind == "dummy"]


def test_toy_untied_dummy_is_found(layers):
    print("checking the toy with the left nmos dummy untied")
    toy = Toy(layers)
    toy.cut("li1", db.Box(-1465, -1665, -835, -550))
    found = _dummies(toy.check())
    assert len(found) == 1
    assert found[0].text.startswith("left end of n-channel island: gate on an unnamed net")
    assert found[0].box == _um(db.Box(-1100, -2000, -900, -1000))


def test_toy_dummy_diffusion_off_supply_is_found(layers):
    print("checking the toy with the outer diffusion of the left pmos dummy uncontacted")
    toy = Toy(layers)
    toy.cut("licon1", db.Box(-1385, 2915, -1215, 3085))
    found = _dummies(toy.check())
    assert len(found) == 1
    assert "left end of p-channel island: gate on vdd, outer diffusion on an unnamed net" in found[0].text


def test_toy_dummy_on_wrong_supply_is_found(layers):
    print("checking the toy with the pmos dummies tied to vss")
    result = Toy(layers, supplies={"n": "vss", "p": "vss"}).check()
    assert result.findings == _dummies(result)
    assert [finding.text.split(":")[0] for finding in result.findings] == ["left end of p-channel island",
                                                                          "right end of p-channel island"]
    assert all("must be on vdd" in finding.text for finding in result.findings)


def test_toy_missing_dummies_are_found(layers):
    print("checking the toy with the nmos dummy fingers removed")
    toy = Toy(layers)
    toy.cut("poly", db.Box(-1100, -2130, -900, -500))
    toy.cut("poly", db.Box(900, -2130, 1100, -500))
    found = _dummies(toy.check())
    assert [finding.box for finding in found] == [_um(db.Box(-100, -2000, 100, -1000))] * 2
    assert all("gate on in_n" in finding.text for finding in found)


def test_toy_without_gates_is_an_error(layers):
    print("checking the toy with its poly removed")
    toy = Toy(layers)
    toy.cut("poly", db.Box(-7000, -7000, 7000, 7000))
    with pytest.raises(check.CheckError) as caught:
        toy.check()
    print(f"error: {caught.value}")
    assert "toy: cell 'toy' has no gates" in str(caught.value)


# Input errors

def _toy_gds(layers, folder):
    path = folder / "toy.gds"
    Toy(layers).layout.write(str(path))
    return path


def _record(kind, datatype, payload):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def _garbled_gds():
    """A valid HEADER and BGNLIB, then a LIBNAME record that claims more bytes than follow."""
    data = _record(0x00, 0x02, struct.pack(">h", 600))
    data += _record(0x01, 0x02, struct.pack(">12h", *([2000, 1, 1, 0, 0, 0] * 2)))
    return data + struct.pack(">HBB", 400, 0x02, 0x06) + b"garbled"


@pytest.mark.parametrize("case, words", [
    ("absent", "no such GDS file"),
    ("empty", "empty file, not a GDS"),
    ("text", "not a GDS file"),
    ("garbled", "garbled GDS"),
])
def test_unreadable_gds(case, words, tmp_path):
    path = tmp_path / f"{case}.gds"
    if case == "empty":
        path.write_bytes(b"")
    elif case == "text":
        path.write_text("amplifier_pair\n")
    elif case == "garbled":
        path.write_bytes(_garbled_gds())
    with pytest.raises(check.CheckError) as caught:
        check.check(path, amplifier_pair.NAME)
    print(f"{case}: {caught.value}")
    assert str(caught.value).startswith(f"{path}: {words}")


def test_cell_not_in_gds(layers, tmp_path):
    path = _toy_gds(layers, tmp_path)
    with pytest.raises(check.CheckError) as caught:
        check.check(path, amplifier_pair.NAME)
    print(f"error: {caught.value}")
    assert str(caught.value) == f"{path}: no cell 'amplifier_pair'; the file holds toy"


def test_cell_not_registered(layers, tmp_path):
    path = _toy_gds(layers, tmp_path)
    with pytest.raises(cells.CellError) as caught:
        check.check(path, "nokit_latch")
    print(f"error: {caught.value}")
    assert str(cells.REGISTER) in str(caught.value) and "no cell 'nokit_latch'" in str(caught.value)


def test_cell_module_without_rules():
    module = types.SimpleNamespace(__name__="wharf.cells.nokit_latch", __file__="nokit_latch.py", AXIS=0.0)
    with pytest.raises(check.CheckError) as caught:
        check.rules_of(module)
    print(f"error: {caught.value}")
    assert str(caught.value) == "nokit_latch.py: no SHARED_NETS, SUPPLIES for the layout check"


def test_cell_module_with_bad_supplies():
    module = types.SimpleNamespace(__name__="wharf.cells.nokit_latch", __file__="nokit_latch.py", AXIS=0.0,
                                   SHARED_NETS=("vss",), SUPPLIES={"n": "vss"})
    with pytest.raises(check.CheckError) as caught:
        check.rules_of(module)
    print(f"error: {caught.value}")
    assert str(caught.value).startswith("nokit_latch.py: SUPPLIES must name the net of both")


# Drawn cell

def test_committed_cell_passes(drawn):
    print(f"checking {drawn}")
    result = check.check(drawn, amplifier_pair.NAME)
    _show(result)
    assert result.findings == []


def test_other_sizes_pass(layers, tmp_path):
    # Odd finger counts, a load on the header and a three-segment resistor
    path = tmp_path / f"{amplifier_pair.NAME}.gds"
    built = cells.module(amplifier_pair.NAME).layout(sizes.load(ROOT / "tests/cases/small.sizes.toml"), layers)
    built.layout.write(str(path))
    print(f"checking {path}")
    result = check.check(path, amplifier_pair.NAME)
    _show(result)
    assert result.findings == []


def _perturb(drawn, folder, edit):
    """Check the drawn cell after an edit of its flattened shapes."""
    layout, cell = check.read(drawn, amplifier_pair.NAME)
    edit(layout, cell)
    path = folder / "perturbed.gds"
    layout.write(str(path))
    return check.check(path, amplifier_pair.NAME)


def _axis(layout):
    return round(amplifier_pair.AXIS / layout.dbu)


def _movable_shape(layout, cell, layers, before):
    """A wire of half a, clear of the findings before, whose move by one step shows in the merged layer."""
    nets = check.Nets(layout, cell, layers)
    axis = _axis(layout)
    for name in ("met2", "met1"):
        index = layout.layer(*layers[name])
        shapes = list(cell.shapes(index).each())
        busy = [finding.box for finding in before.findings if finding.layer == name]
        for shape in shapes:
            box = shape.bbox()
            if box.right >= axis or not (nets.name_at(name, box.center()) or "").endswith("_a"):
                continue
            if any(_um(box.enlarged(STEP, STEP)).overlaps(each) for each in busy):
                continue
            others = db.Region([other.polygon for other in shapes if other != shape])
            if not (db.Region(db.Box(box.left, box.bottom, box.left + STEP, box.top)) - others).is_empty():
                return name, shape, box
    pytest.fail("no wire of half a can be moved by one step without touching a present finding")


def test_moved_wire_breaks_mirror(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    chosen = {}

    def edit(layout, cell):
        name, shape, box = _movable_shape(layout, cell, layers, before)
        print(f"moving the {name} shape at {_um(box)} right by {STEP} nm")
        shape.transform(db.Trans(STEP, 0))
        chosen.update(name=name, box=shape.bbox(), axis=_axis(layout))

    found = _new(before, _perturb(drawn, tmp_path, edit))
    moved = chosen["box"]
    for place in (moved, _mirror(moved, chosen["axis"])):
        near = [finding for finding in found if finding.kind == "mirror" and finding.layer == chosen["name"]
                and finding.box.touches(_um(place))]
        assert near, f"no new mirror finding at {_um(place)}"
    assert {finding.kind for finding in found} == {"mirror"}


def test_ring_gap_is_found(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    chosen = {}

    def edit(layout, cell):
        # Cut the tap across the whole cell at the height of the lowest island
        diff = _region(layout, cell, layers, "diff").merged()
        gates = diff & _region(layout, cell, layers, "poly")
        island = min((each for each in diff.each() if gates.interacting(db.Region(each)).count()),
                     key=lambda each: each.bbox().center().y)
        y = island.bbox().center().y
        bound = cell.bbox()
        print(f"cutting a {STEP} nm gap through the tap at y = {y * layout.dbu:.3f} um")
        tap = _region(layout, cell, layers, "tap") - db.Region(db.Box(bound.left, y, bound.right, y + STEP))
        _replace(layout, cell, "tap", tap, layers)
        chosen["island"] = _um(island.bbox())

    found = _new(before, _perturb(drawn, tmp_path, edit))
    assert found and {finding.kind for finding in found} == {"ring"}
    assert any(finding.box == chosen["island"] and "p-tap" in finding.text for finding in found)
    assert any(finding.layer == "poly.res" for finding in found)


def test_missing_end_dummy_is_found(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    failing = [finding.box for finding in before.findings if finding.kind == "dummy"]
    chosen = {}

    def edit(layout, cell):
        # Take the first island of half a whose left end passes
        axis = _axis(layout)
        poly = _region(layout, cell, layers, "poly")
        gates = _region(layout, cell, layers, "diff").merged() & poly
        for island in sorted(_region(layout, cell, layers, "diff").merged().each(), key=lambda each: each.bbox().left):
            row = sorted((gate.bbox() for gate in gates.interacting(db.Region(island)).each()), key=lambda box: box.left)
            if len(row) >= 2 and row[0].right < axis and _um(row[0]) not in failing:
                break
        else:
            pytest.fail("no island of half a has a passing left end dummy")

        # Remove its poly finger and the mirror one
        print(f"removing the dummy finger at {_um(row[0])} and its mirror")
        fingers = poly.interacting(db.Region(row[0]) + db.Region(_mirror(row[0], axis)))
        _replace(layout, cell, "poly", poly - fingers, layers)
        chosen.update(next=_um(row[1]), mirror=_um(_mirror(row[1], axis)))

    found = [finding for finding in _new(before, _perturb(drawn, tmp_path, edit)) if finding.kind == "dummy"]
    assert any(finding.box == chosen["next"] and finding.text.startswith("left end") for finding in found)
    assert any(finding.box == chosen["mirror"] and finding.text.startswith("right end") for finding in found)


def test_command_line(drawn, capsys):
    expected = check.check(drawn, amplifier_pair.NAME)
    status = cli.main(["check-layout", str(drawn), amplifier_pair.NAME])
    printed = capsys.readouterr().out.splitlines()
    print(f"exit {status}, last line {printed[-1]!r}")
    assert status == (1 if expected.findings else 0)
    assert printed[-1] == expected.lines()[-1]

    status = cli.main(["check-layout", str(drawn.with_name("absent.gds")), amplifier_pair.NAME])
    error = capsys.readouterr().err
    print(f"exit {status}, {error.strip()}")
    assert status == 1 and error.startswith(f"wharf check-layout: {drawn.with_name('absent.gds')}: no such GDS file")
