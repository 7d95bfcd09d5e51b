"""Layout check tests"""

import dataclasses
import random
import struct
import types
from pathlib import Path

import klayout.db as db
import pytest

from wharf import cells, cli, sizes
from wharf.cells import amplifier_pair
from wharf.layout import check, primitives, tech
from wharf.layout.primitives import nm

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
STEP = 5
TOY_BAND = 500
TOY_RULES = check.Rules(axis=0.0, shared_nets=("vss", "vdd"), supplies={"n": "vss", "p": "vdd"}, band=TOY_BAND / 1000,
                        asymmetries=(), crossings=(("in_*", "out_*"),))


@pytest.fixture(scope="module")
def layers():
    return tech.load()


@pytest.fixture(scope="module")
def built(layers):
    return cells.module(amplifier_pair.NAME).layout(sizes.load(SIZES), layers)


@pytest.fixture(scope="module")
def drawn(built, tmp_path_factory):
    path = tmp_path_factory.mktemp("drawn") / f"{amplifier_pair.NAME}.gds"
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


def test_toy_labels_are_excepted_and_supplies_mirror(layers):
    print("checking the toy with a label on one side")
    toy = Toy(layers)
    toy.label("met1.label", "vss", -4000, 0)
    assert toy.check().findings == []

    # The vss tie lies outside the band, so it must mirror like any other shape
    print("checking the toy with a longer vss tie on one side")
    toy = Toy(layers)
    toy.box("li1", db.Box(-1700, -1665, -1465, -1500))
    result = toy.check()
    assert [(finding.kind, finding.layer) for finding in result.findings] == [("mirror", "li1")] * 2
    assert result.findings[0].box == _um(db.Box(-1700, -1665, -1465, -1500))
    assert result.findings[0].text == "shape on vss has no mirror image about x = 0 um"
    assert result.findings[1].text == "no shape mirrors the one on vss at (-1.583, -1.583) um"

    print("checking the toy with a longer gate pad, which is not on a shared net")
    toy = Toy(layers)
    toy.box("li1", db.Box(-400, -880, -165, -550))
    result = toy.check()
    assert [(finding.kind, finding.layer) for finding in result.findings] == [("mirror", "li1")] * 2


# Shared nets near the axis

def _strips(toy, nets):
    """Symmetric met1 strips across the axis below the nmos island, one for each net, labelled left."""
    for net, bottom in zip(nets, (-3200, -2800)):
        toy.box("met1", db.Box(-3000, bottom, 3000, bottom + 100))
        toy.label("met1.label", net, -2500, bottom + 50)


@pytest.mark.parametrize("left, expected", [
    (-TOY_BAND, []),
    (-TOY_BAND - STEP, [db.Box(-TOY_BAND - STEP, -3100, -TOY_BAND, -3000)]),
])
def test_toy_shared_net_band(layers, left, expected):
    print(f"checking the toy with a vss bump from x = {left} nm, band {TOY_BAND} nm")
    toy = Toy(layers)
    _strips(toy, ["vss"])
    toy.box("met1", db.Box(left, -3100, left + 100, -3000))
    result = toy.check()
    assert sorted(str(finding.box) for finding in result.findings) == sorted(
        str(_um(each)) for box in expected for each in (box, _mirror(box)))


def test_toy_short_in_band_is_found(layers):
    print("checking the toy with in_n shorted to vss inside the band")
    toy = Toy(layers)
    _strips(toy, ["vss", "in_n"])
    short = db.Box(-300, -3100, -200, -2800)
    toy.box("met1", short)
    result = toy.check()
    assert sorted(str(finding.box) for finding in result.findings) == sorted(str(_um(each))
                                                                             for each in (short, _mirror(short)))
    assert "on in_n,vss" in result.findings[0].text


# Known asymmetries

RESISTOR_STRAP = check.Asymmetry(("vss",), "resistor heads", "the toy's resistor is tied to vss on the left")
AXIS_REACH = check.Asymmetry(("vss",), "axis island", "the toy's left nmos dummy reaches down on the left")


def _asymmetric(*asymmetries):
    return dataclasses.replace(TOY_RULES, asymmetries=asymmetries)


@pytest.mark.parametrize("right, net, found", [
    (-2000 + STEP, "vss", False),
    (-2000, "vss", True),
    (-1800, "in_n", True),
])
def test_toy_resistor_strap(layers, right, net, found):
    print(f"checking the toy with a met1 strap on {net} that ends at x = {right} nm, the head beginning at -2000 nm")
    toy = Toy(layers)
    strap = db.Box(-5500, -4400, right, -4250)
    toy.box("met1", strap)
    toy.label("met1.label", net, -5000, -4325)
    result = toy.check(_asymmetric(RESISTOR_STRAP))
    expected = [strap, _mirror(strap)] if found else []
    assert sorted(str(finding.box) for finding in result.findings) == sorted(str(_um(each)) for each in expected)


def test_toy_short_is_reported_at_the_short(layers):
    print("checking the toy with its resistor strap shorted to in_n away from the strap")
    toy = Toy(layers)
    toy.box("met1", db.Box(-5500, -4400, -1800, -4250))
    toy.label("met1.label", "vss", -5000, -4325)
    toy.box("met1", db.Box(-3000, -4000, 3000, -3900))
    toy.label("met1.label", "in_n", 2500, -3950)
    short = db.Box(-2600, -4250, -2500, -4000)
    toy.box("met1", short)
    result = toy.check(_asymmetric(RESISTOR_STRAP))
    assert sorted(str(finding.box) for finding in result.findings) == sorted(str(_um(each))
                                                                             for each in (short, _mirror(short)))
    assert result.findings[0].text == "shape on in_n,vss has no mirror image about x = 0 um"


@pytest.mark.parametrize("top, net, found", [
    (-2000 + STEP, "vss", False),
    (-2000, "vss", True),
    (-2000 + STEP, "in_n", True),
])
def test_toy_axis_island_reach(layers, top, net, found):
    print(f"checking the toy with a met1 reach on {net} up to y = {top} nm, the island beginning at -2000 nm")
    toy = Toy(layers)
    reach = db.Box(-1465, -2600, -1135, top)
    toy.box("met1", reach)
    toy.box("via", db.Box(-1375, -2550, -1225, -2400))
    toy.label("met1.label", net, -1300, -2300)
    result = toy.check(_asymmetric(AXIS_REACH))
    assert {finding.kind for finding in result.findings} <= {"mirror"}
    assert bool(result.findings) == found
    if found:
        assert {finding.layer for finding in result.findings} == {"met1", "via"}


def test_toy_asymmetry_needs_its_anchor(layers):
    print("checking the toy with a vss strap clear of the resistor, listed under the axis island")
    toy = Toy(layers)
    toy.box("met1", db.Box(-5500, -4400, -1800, -4250))
    toy.label("met1.label", "vss", -5000, -4325)
    result = toy.check(_asymmetric(AXIS_REACH))
    assert [finding.layer for finding in result.findings] == ["met1"] * 2


# Crossings

@pytest.mark.parametrize("bottom, net, found", [
    (-550 - STEP, "out_n", True),
    (-550, "out_n", False),
    (-550 - STEP, "out_p", False),
    (-550 - STEP, "in_n", False),
])
def test_toy_crossing(layers, bottom, net, found):
    print(f"checking the toy with a met1 {net} strip from y = {bottom} nm over the in_n gate pad, whose top is -550 nm")
    toy = Toy(layers)
    toy.pair("met1", db.Box(-1000, bottom, 0, bottom + 100))
    toy.label("met1.label", net, -600, bottom + 50)
    result = toy.check()
    crossings = [finding for finding in result.findings if finding.kind == "crossing"]
    assert [finding.kind for finding in result.findings] == ["crossing"] * len(crossings)
    if found:
        assert [(finding.layer, finding.box, finding.text) for finding in crossings] == [
            ("li1/met1", _um(db.Box(-165, -550 - STEP, 165, -550)), f"in_n on li1 crosses {net} on met1")]
    else:
        assert crossings == []


def test_toy_crossing_of_poly_is_the_device(layers):
    print("checking the toy with an out_n met1 strip over the in_n gate finger, below its li1 pad")
    toy = Toy(layers)
    toy.pair("met1", db.Box(-300, -960, 0, -900))
    toy.label("met1.label", "out_n", -200, -930)
    assert toy.check().findings == []


@pytest.mark.parametrize("inputs, outputs, same", [
    (["in_a"], ["out_a"], True),
    (["in_a"], ["out_b"], False),
    (["in_b"], ["out_b", "vss"], False),
    (["in_a"], ["out_a", "out_b"], False),
    (["vss"], ["out_a"], False),
])
def test_crossing_pairs_halves(inputs, outputs, same):
    print(f"pairing {inputs} with {outputs}")
    assert check._same_half("in_*", "out_*", inputs, outputs) == same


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


def test_toy_gap_in_one_ring_side_is_found(layers):
    print("checking the toy with a piece of the left side of its p-tap ring removed")
    toy = Toy(layers)
    gap = db.Box(-6000, -3000, -5500, -3000 + STEP)
    toy.cut("tap", gap)
    result = toy.check()
    rings = [finding for finding in result.findings if finding.kind == "ring"]
    assert sorted(finding.layer for finding in rings) == ["diff", "diff", "poly.res"]
    assert all("p-tap" in finding.text for finding in rings)
    assert any(finding.kind == "mirror" and finding.box == _um(gap) for finding in result.findings)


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


def _module(**changes):
    """A cell module with valid check rules, changed or deleted (None) as given."""
    rules = dict(AXIS=0.0, SHARED_NETS=("vss",), SHARED_BAND=0.2, SUPPLIES={"n": "vss", "p": "vdd"},
                 ASYMMETRIES=((("vss",), "resistor heads", "tied on one side"),), CROSSINGS=(("in_*", "out_*"),))
    rules.update(changes)
    return types.SimpleNamespace(__name__="wharf.cells.nokit_latch", __file__="nokit_latch.py",
                                 **{name: value for name, value in rules.items() if value is not None})


def _rules_error(module):
    with pytest.raises(check.CheckError) as caught:
        check.rules_of(module)
    print(f"error: {caught.value}")
    return str(caught.value)


def test_cell_module_rules_are_read():
    rules = check.rules_of(_module())
    assert rules.band == 0.2 and rules.crossings == (("in_*", "out_*"),)
    assert rules.asymmetries == (check.Asymmetry(("vss",), "resistor heads", "tied on one side"),)
    drawn = check.rules_of(amplifier_pair)
    print(f"amplifier_pair: band {drawn.band} um, {len(drawn.asymmetries)} known asymmetries, "
          f"crossings {drawn.crossings}")
    assert all(asymmetry.reason for asymmetry in drawn.asymmetries)


def test_cell_module_without_rules():
    module = types.SimpleNamespace(__name__="wharf.cells.nokit_latch", __file__="nokit_latch.py", AXIS=0.0)
    assert _rules_error(module) == ("nokit_latch.py: no SHARED_NETS, SHARED_BAND, SUPPLIES, ASYMMETRIES, CROSSINGS "
                                    "for the layout check")


@pytest.mark.parametrize("name", check.RULE_NAMES)
def test_cell_module_without_one_rule(name):
    assert _rules_error(_module(**{name: None})) == f"nokit_latch.py: no {name} for the layout check"


@pytest.mark.parametrize("name, value, words", [
    ("SUPPLIES", {"n": "vss"}, "SUPPLIES must name the net of both"),
    ("SHARED_BAND", 0, "SHARED_BAND must be a positive number in um"),
    ("SHARED_BAND", -0.2, "SHARED_BAND must be a positive number in um"),
    ("SHARED_BAND", "0.2", "SHARED_BAND must be a positive number in um"),
    ("SHARED_BAND", True, "SHARED_BAND must be a positive number in um"),
    ("SHARED_BAND", float("nan"), "SHARED_BAND must be a positive number in um"),
    ("ASYMMETRIES", "vss", "ASYMMETRIES must be a tuple of (net patterns, anchor, reason)"),
    ("ASYMMETRIES", (("vss", "resistor heads", "tied on one side"),), "ASYMMETRIES entry 1 must be"),
    ("ASYMMETRIES", ((("vss",), "nokit heads", "tied on one side"),), "ASYMMETRIES entry 1 must be"),
    ("ASYMMETRIES", ((("vss",), "resistor heads", ""),), "ASYMMETRIES entry 1 must be"),
    ("ASYMMETRIES", ((("vss",), "axis island"),), "ASYMMETRIES entry 1 must be"),
    ("CROSSINGS", ("in_*", "out_*"), "CROSSINGS must be a tuple of (input pattern, output pattern) pairs"),
    ("CROSSINGS", (("in_*",),), "CROSSINGS must be a tuple of (input pattern, output pattern) pairs"),
    ("CROSSINGS", (("in_*", 3),), "CROSSINGS must be a tuple of (input pattern, output pattern) pairs"),
])
def test_cell_module_with_garbled_rule(name, value, words):
    assert _rules_error(_module(**{name: value})).startswith(f"nokit_latch.py: {words}")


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
        busy = [finding.box for finding in before.findings if name in finding.layer.split("/")]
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


def _drawn_shapes(layout, cell, layers, name):
    return [shape.bbox() for shape in cell.shapes(layout.layer(*layers[name])).each()]


def _delete(layout, cell, layers, name, boxes):
    shapes = cell.shapes(layout.layer(*layers[name]))
    doomed = [shape for shape in shapes.each() if shape.bbox() in boxes]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def _found_at(found, layer, box, axis):
    """Whether new mirror findings lie at a box and at its mirror image."""
    return all(any(finding.kind == "mirror" and finding.layer == layer and finding.box.overlaps(_um(place))
                   for finding in found) for place in (box, _mirror(box, axis)))


def test_supply_open_in_one_half_is_found(built, drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    chosen = {}

    def edit(layout, cell):
        # Find the met1 over the source stripe of half a's load pmos, the vdd column nearest its gate
        gate = built.devices["xa_lp"][0]
        island = _region(layout, cell, layers, "diff").merged().interacting(db.Region(gate))
        nets = check.Nets(layout, cell, layers)
        column = [box for box in _drawn_shapes(layout, cell, layers, "met1")
                  if not (db.Region(box) & island).is_empty() and nets.name_at("met1", box.center()) == "vdd"]
        x = min((box.center().x for box in column), key=lambda each: abs(each - gate.center().x))
        column = db.Region([box for box in column if box.center().x == x])

        # Take out the vias that join it to the vdd track
        vias = [box for box in _drawn_shapes(layout, cell, layers, "via") if not (db.Region(box) & column).is_empty()]
        print(f"removing {len(vias)} vias of the load pmos source stripe at x = {x * layout.dbu:.3f} um")
        assert vias and _delete(layout, cell, layers, "via", vias) == len(vias)
        stripe = max(column.each(), key=lambda polygon: polygon.bbox().height()).bbox()
        chosen.update(vias=vias, stripe=stripe, axis=_axis(layout))

    result = _perturb(drawn, tmp_path, edit)
    layout, cell = check.read(tmp_path / "perturbed.gds", amplifier_pair.NAME)
    left_on = check.Nets(layout, cell, layers).name_at("met1", chosen["stripe"].center())
    print(f"the source stripe is now on {left_on or 'an unnamed net'}")
    assert left_on != "vdd"
    found = _new(before, result)
    assert all(_found_at(found, "via", via, chosen["axis"]) for via in chosen["vias"])


def test_deleted_met1_shapes_of_half_a_are_found(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    layout, cell = check.read(drawn, amplifier_pair.NAME)
    axis = _axis(layout)
    nets = check.Nets(layout, cell, layers)
    known = db.Region()
    for asymmetry, outline in check.known_outlines(layout, cell, layers, nets, check.rules_of(amplifier_pair),
                                                   check.drawn_layers(layout, cell, layers)):
        known += outline

    # Draw single met1 shapes of half a whose removal shows, clear of the known asymmetries
    every = db.Region(_drawn_shapes(layout, cell, layers, "met1"))
    every.merged_semantics = False
    shapes = sorted(box for box in _drawn_shapes(layout, cell, layers, "met1") if box.right < axis)
    random.Random(14).shuffle(shapes)
    chosen = []
    for box in shapes:
        others = every.interacting(db.Region(box))
        others.merged_semantics = False
        bare = db.Region(box) - db.Region([polygon for polygon in others.each() if polygon.bbox() != box])
        if not bare.is_empty() and (bare & known).is_empty():
            chosen.append((box, bare))
        if len(chosen) == 20:
            break
    print(f"deleting {len(chosen)} of {len(shapes)} met1 shapes of half a, one at a time")

    missed = []
    for number, (box, bare) in enumerate(chosen, start=1):
        def edit(layout, cell, box=box):
            assert _delete(layout, cell, layers, "met1", [box]) == 1

        found = [finding for finding in _perturb(drawn, tmp_path, edit).findings if finding not in before.findings]
        hit = _found_at(found, "met1", bare.bbox(), axis)
        print(f"  {number:2}: met1 at {_um(box)}: {'found' if hit else 'MISSED'}")
        if not hit:
            missed.append(box)
    assert missed == []


def _bridge(layout, cell, layers, nets, one, other):
    """The shortest straight bridge of one stripe width, in met2 or met1, that joins two nets and no other."""
    found = []
    for name in ("met2", "met1"):
        ends = [nets.shapes(name, lambda names, net=net: names == [net]).merged() for net in (one, other)]
        others = _region(layout, cell, layers, name).merged() - ends[0] - ends[1]
        for first in ends[0].each():
            for second in ends[1].each():
                low, high = sorted((first.bbox(), second.bbox()), key=lambda box: box.bottom)
                left = max(low.left, high.left)
                if min(low.right, high.right) - left < primitives.STRIPE or low.top >= high.bottom:
                    continue
                bridge = db.Box(left, low.top - STEP, left + primitives.STRIPE, high.bottom + STEP)
                if bridge.right < _axis(layout) and others.interacting(db.Region(bridge)).is_empty():
                    found.append((bridge.height(), name, bridge))
    if not found:
        pytest.fail(f"no straight met1 or met2 bridge joins {one} to {other} alone")
    return min(found)[1:]


def test_short_to_supply_is_reported_at_the_short(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    chosen = {}

    def edit(layout, cell):
        name, bridge = _bridge(layout, cell, layers, check.Nets(layout, cell, layers), "out_a", "vss")
        print(f"shorting out_a to vss with {name} at {_um(bridge)}")
        cell.shapes(layout.layer(*layers[name])).insert(bridge)
        chosen.update(name=name, bridge=bridge, axis=_axis(layout))

    found = [finding for finding in _new(before, _perturb(drawn, tmp_path, edit)) if finding.kind == "mirror"]
    name, bridge, axis = chosen["name"], chosen["bridge"], chosen["axis"]
    assert _found_at(found, name, bridge, axis)
    assert all(finding.box.overlaps(_um(bridge)) or finding.box.overlaps(_um(_mirror(bridge, axis)))
               for finding in found)
    assert "on out_a,vss" in found[0].text


def _input_strap_across_output(layout, cell, layers):
    """Drop a met1 strap from half a's lowest input track across its lowest output track, left of the devices."""
    nets = check.Nets(layout, cell, layers)
    half = db.Region(db.Box(-10 ** 7, -10 ** 7, _axis(layout), 10 ** 7))
    tracks = {}
    for net in ("in_a", "out_a"):
        found = nets.shapes("met2", lambda names, net=net: names == [net]) & half
        tracks[net] = min(found.each(), key=lambda polygon: polygon.bbox().center().y).bbox()
    top, bottom = tracks["in_a"], tracks["out_a"]
    x = max(top.left, bottom.left) + 500
    y = top.center().y
    cell.shapes(layout.layer(*layers["met1"])).insert(db.Box(x - 130, bottom.bottom - 300, x + 130, y + 130))
    cell.shapes(layout.layer(*layers["via"])).insert(db.Box(x - 75, y - 75, x + 75, y + 75))
    print(f"  in_a strap at x = {x * layout.dbu:.3f} um from y = {y * layout.dbu:.3f} um across out_a at "
          f"y = {bottom.center().y * layout.dbu:.3f} um")


def test_input_strap_across_output_track_is_found(drawn, layers, tmp_path):
    result = _perturb(drawn, tmp_path, lambda layout, cell: _input_strap_across_output(layout, cell, layers))
    _show(result)
    crossings = [finding for finding in result.findings if finding.kind == "crossing"]
    assert crossings, "an input strap across an output track gave no crossing finding"
    assert all("in_a" in finding.text and "out_a" in finding.text for finding in crossings)


@pytest.mark.xfail(strict=True, reason="the resistor's ground strap is a known asymmetry of the bias branch, so the "
                                       "mirror check excepts it; LVS sees the open resistor")
def test_deleted_resistor_strap_is_found(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)

    def edit(layout, cell):
        heads = check.ANCHORS["resistor heads"](check.drawn_layers(layout, cell, layers), _axis(layout))
        straps = [box for box in _drawn_shapes(layout, cell, layers, "met1")
                  if not (db.Region(box) & heads).is_empty()]
        strap = max(straps, key=lambda box: box.width())
        print(f"deleting the resistor's ground strap at {_um(strap)}")
        assert _delete(layout, cell, layers, "met1", [strap]) == 1

    assert _new(before, _perturb(drawn, tmp_path, edit))


def _tie(layout, cell, layers, select):
    """The tap strap that runs across the inside of a guard ring, as the drawn box on the tap layer."""
    implant = _region(layout, cell, layers, select)
    taps = [box for box in _drawn_shapes(layout, cell, layers, "tap") if implant.interacting(db.Region(box)).count()]
    low, high = min(box.bottom for box in taps), max(box.top for box in taps)
    straps = [box for box in taps if box.width() > box.height() and box.bottom > low and box.top < high]
    return max(straps, key=lambda box: box.width())


def _cut_across(layout, cell, layers, gap):
    for name in ("tap", "licon1", "li1", "mcon", "met1"):
        _replace(layout, cell, name, _region(layout, cell, layers, name) - db.Region(gap), layers)


def test_gap_in_one_ring_side_is_found(drawn, layers, tmp_path):
    before = check.check(drawn, amplifier_pair.NAME)
    chosen = {}

    def edit(layout, cell):
        # Cut the left side of the p-tap ring at the height of the lowest island
        tie = _tie(layout, cell, layers, "psdm")
        island = min(_region(layout, cell, layers, "diff").merged().each(), key=lambda each: each.bbox().bottom)
        y = island.bbox().center().y
        gap = db.Box(cell.bbox().left, y, tie.left, y + 2 * STEP)
        print(f"cutting the left side of the p-tap ring at y = {y * layout.dbu:.3f} um")
        _cut_across(layout, cell, layers, gap)

    found = _new(before, _perturb(drawn, tmp_path, edit))
    assert any(finding.kind == "ring" and "p-tap" in finding.text for finding in found)
    assert any(finding.kind == "mirror" and finding.layer == "met1" for finding in found)


def _cut_tie(drawn, layers, tmp_path, where):
    """Check the drawn cell after a 2 um gap is cut through the tap strap above the nmos row."""
    def edit(layout, cell):
        tie = _tie(layout, cell, layers, "psdm")
        centre = _axis(layout) if where == "on the axis" else (tie.left + _axis(layout)) // 2
        gap = db.Box(centre - nm(1.0), tie.bottom, centre + nm(1.0), tie.top)
        print(f"cutting a gap {where} through the tap strap at {_um(tie)}, at x = {centre * layout.dbu:.3f} um")
        _cut_across(layout, cell, layers, gap)

    return _new(check.check(drawn, amplifier_pair.NAME), _perturb(drawn, tmp_path, edit))


GAP_MISSED = ("the ring check asks only that every island lies inside a closed ring, and a gap in a tap strap across "
              "the ring leaves every island inside one")


@pytest.mark.parametrize("where", [
    "in half a",
    pytest.param("on the axis", marks=pytest.mark.xfail(strict=True, reason=GAP_MISSED + "; a gap on the axis is "
                                                        "its own mirror image, so no check of wharf sees it")),
])
def test_gap_in_tap_strap_is_found(drawn, layers, tmp_path, where):
    assert _cut_tie(drawn, layers, tmp_path, where)


@pytest.mark.xfail(strict=True, reason=GAP_MISSED + "; only the mirror check sees a gap on one side")
def test_ring_check_sees_gap_in_tap_strap(drawn, layers, tmp_path):
    assert any(finding.kind == "ring" for finding in _cut_tie(drawn, layers, tmp_path, "in half a"))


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
