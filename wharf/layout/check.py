"""Layout check"""

import dataclasses
import fnmatch
import itertools
import math
import re
from pathlib import Path

import klayout.db as db

from wharf import cells
from wharf.layout import tech

GDS_HEADER = b"\x00\x06\x00\x02"

# Net extraction
CONDUCTORS = ("tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
LABELS = {"li1": "li1.label", "met1": "met1.label", "met2": "met2.label", "met3": "met3.label"}
CONNECTIONS = (
    ("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
    ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
)
# Drawn layers whose nets live on a derived region
NET_REGIONS = {"diff": "sd"}

# Wiring layers that a known asymmetry may hold, and those compared for crossings
WIRING = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
CROSSING_LAYERS = ("li1", "met1", "met2", "met3")

RULE_NAMES = ("AXIS", "SHARED_NETS", "SHARED_BAND", "SUPPLIES", "ASYMMETRIES", "CROSSINGS")


class CheckError(RuntimeError):
    """A layout that can't be checked: no readable GDS, no such cell, or no rules for it."""


@dataclasses.dataclass(frozen=True)
class Asymmetry:
    """Shapes of some nets that may lack a mirror image where they overlap an anchor, with the reason."""
    nets: tuple
    anchor: str
    reason: str


@dataclasses.dataclass(frozen=True)
class Rules:
    axis: float
    shared_nets: tuple
    supplies: dict
    band: float
    asymmetries: tuple
    crossings: tuple


@dataclasses.dataclass(frozen=True)
class Finding:
    kind: str
    layer: str
    box: db.DBox
    text: str

    def line(self):
        centre = self.box.center()
        return (f"{self.kind:<8}  {self.layer:<9}  at ({centre.x:.3f}, {centre.y:.3f}) um, "
                f"{self.box.width():.3f} x {self.box.height():.3f} um  {self.text}")


def _count(number, singular, plural):
    return f"{number} {singular if number == 1 else plural}"


@dataclasses.dataclass
class Result:
    cell: str
    findings: list
    checked: list

    def lines(self):
        last = _count(len(self.findings), "finding", "findings") if self.findings else "no findings"
        return [finding.line() for finding in self.findings] + self.checked + [f"{self.cell}: {last}"]


def _resistor_heads(drawn, axis):
    """Poly of each resistor beyond its body, under the contacts of its ends."""
    return (drawn["poly"] - drawn["poly.res"]).interacting(drawn["poly.res"])


def _axis_island(drawn, axis):
    """Source and drain diffusion of the islands that cross the axis."""
    islands = [island for island in drawn["diff"].each() if island.bbox().left < axis < island.bbox().right]
    return db.Region(islands) - drawn["poly"]


# Anchors of a known asymmetry, by the name that a cell module gives
ANCHORS = {"resistor heads": _resistor_heads, "axis island": _axis_island}


def _patterns(value):
    return isinstance(value, (tuple, list)) and all(isinstance(pattern, str) and pattern for pattern in value)


def _asymmetries(where, entries):
    if not isinstance(entries, (tuple, list)):
        raise CheckError(f"{where}: ASYMMETRIES must be a tuple of (net patterns, anchor, reason), not {entries!r}")
    found = []
    for number, entry in enumerate(entries, start=1):
        if not (isinstance(entry, (tuple, list)) and len(entry) == 3 and _patterns(entry[0]) and entry[0]
                and entry[1] in ANCHORS and isinstance(entry[2], str) and entry[2].strip()):
            anchors = " or ".join(repr(name) for name in ANCHORS)
            raise CheckError(f"{where}: ASYMMETRIES entry {number} must be (net patterns, anchor, reason) with "
                             f"an anchor of {anchors} and a reason, not {entry!r}")
        found.append(Asymmetry(tuple(entry[0]), entry[1], entry[2]))
    return tuple(found)


def rules_of(module):
    """The check rules that a cell's module gives."""
    where = getattr(module, "__file__", None) or module.__name__
    missing = [name for name in RULE_NAMES if not hasattr(module, name)]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)} for the layout check")
    axis, shared, supplies = module.AXIS, module.SHARED_NETS, module.SUPPLIES
    band, crossings = module.SHARED_BAND, module.CROSSINGS
    if isinstance(axis, bool) or not isinstance(axis, (int, float)):
        raise CheckError(f"{where}: AXIS must be a number in um, not {axis!r}")
    if not _patterns(shared):
        raise CheckError(f"{where}: SHARED_NETS must be a tuple of net name patterns, not {shared!r}")
    if isinstance(band, bool) or not isinstance(band, (int, float)) or not (math.isfinite(band) and band > 0):
        raise CheckError(f"{where}: SHARED_BAND must be a positive number in um, not {band!r}")
    if not isinstance(supplies, dict) or not all(isinstance(supplies.get(key), str) for key in ("n", "p")):
        raise CheckError(f"{where}: SUPPLIES must name the net of both \"n\" and \"p\", not {supplies!r}")
    if not isinstance(crossings, (tuple, list)) or not all(
            isinstance(pair, (tuple, list)) and len(pair) == 2 and _patterns(pair) for pair in crossings):
        raise CheckError(f"{where}: CROSSINGS must be a tuple of (input pattern, output pattern) pairs, "
                         f"not {crossings!r}")
    return Rules(float(axis), tuple(shared), dict(supplies), float(band), _asymmetries(where, module.ASYMMETRIES),
                 tuple(tuple(pair) for pair in crossings))


def read(path, name):
    """Read a GDS and flatten one cell of it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CheckError(f"{path}: empty file, not a GDS")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file (it does not start with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: garbled GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        held = ", ".join(sorted(each.name for each in layout.each_cell())) or "no cells"
        raise CheckError(f"{path}: no cell {name!r}; the file holds {held}")
    cell.flatten(True)
    return layout, cell


class Nets:
    """Nets of a flat cell, joined through contacts and vias and named by their labels."""

    def __init__(self, layout, cell, layers):
        self.extractor = extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        regions = {}
        for name in ("diff", "poly", "poly.res") + CONDUCTORS:
            regions[name] = extractor.make_polygon_layer(layout.layer(*layers[name]), name)

        # Leave resistor bodies out of the poly wiring, because a body that conducts shorts the
        # resistor's ends and gives its nets each other's names.
        regions["sd"] = regions["diff"] - regions["poly"]
        extractor.register(regions["sd"], "sd")
        regions["poly"] = regions["poly"] - regions["poly.res"]
        extractor.register(regions["poly"], "poly wiring")
        self.regions = regions

        # Connect and extract
        for name in ("sd", "poly") + CONDUCTORS:
            extractor.connect(regions[name])
        for metal, label in LABELS.items():
            extractor.connect(regions[metal], extractor.make_text_layer(layout.layer(*layers[label]), label))
        for lower, upper in CONNECTIONS:
            extractor.connect(regions[lower], regions[upper])
        extractor.extract_netlist()
        self.circuit = extractor.netlist().circuit_by_name(cell.name)
        self.every = list(self.circuit.each_net()) if self.circuit is not None else []
        self.cache = {}

    def name_at(self, layer, point):
        """The label name of the net at a point of a layer, or None when the net has none."""
        net = self.extractor.probe_net(self.regions[NET_REGIONS.get(layer, layer)], point)
        if net is None or not net.name:
            return None
        return net.name

    def of(self, net, layer):
        """Shapes of one net on one drawn layer."""
        key = (net.cluster_id, layer)
        if key not in self.cache:
            region = self.regions.get(NET_REGIONS.get(layer, layer))
            self.cache[key] = db.Region() if region is None else self.extractor.shapes_of_net(net, region, True)
        return self.cache[key]

    def shapes(self, layer, accept):
        """Shapes on one drawn layer of every named net whose names, split at the commas of a merge, pass accept."""
        found = db.Region()
        for net in self.every:
            if net.name and accept(net.name.split(",")):
                found += self.of(net, layer)
        return found

    def names_over(self, layer, area):
        """Names of the nets with shapes in an area of a layer, None for an unnamed one."""
        if NET_REGIONS.get(layer, layer) not in self.regions:
            return []
        return sorted({net.name or None for net in self.every if not (self.of(net, layer) & area).is_empty()},
                      key=lambda name: name or "")


def _matches(name, patterns):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)


def _only(patterns):
    """Accept a net whose every name matches a pattern."""
    return lambda names: all(_matches(name, patterns) for name in names)


def _holding(patterns):
    """Accept a net with any name that matches a pattern, merged or not."""
    return lambda names: any(_matches(name, patterns) for name in names)


def _box(polygon, dbu):
    return polygon.bbox().to_dtype(dbu)


def _point_inside(polygon):
    """A point inside a polygon, from its largest convex piece."""
    piece = max(polygon.decompose_convex(), key=lambda each: each.area())
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def _layer_names(layers):
    names = {entry: name.split(".drawing")[0] for name, entry in tech.read_layer_properties(layers.path).items()}
    names.update({entry: name for name, entry in layers.numbers.items()})
    return names


def _on(names):
    if not names:
        return ""
    return " on " + " and ".join(name or "an unnamed net" for name in names)


def _outline(layout, cell, layers, nets, asymmetry, anchor):
    """The drawn wiring of an asymmetry's nets that overlaps its anchor, one shape at a time."""
    found = db.Region()
    for name in WIRING:
        # Slice merged polygons into bands, so that a strap drawn as one polygon with its ring excepts
        # only the band of the strap
        drawn = db.Region(cell.shapes(layout.layer(*layers[name])))
        drawn.merged_semantics = False
        drawn = drawn.decompose_trapezoids_to_region(db.Polygon.TD_simple)
        drawn.merged_semantics = False
        on_nets = drawn.overlapping(nets.shapes(name, _holding(asymmetry.nets)))
        on_nets.merged_semantics = False
        found += on_nets.overlapping(anchor)
    return found.merged()


def known_outlines(layout, cell, layers, nets, rules, drawn):
    """Each known asymmetry of the rules with the outline of the shapes that it excepts."""
    axis = round(rules.axis / layout.dbu)
    return [(asymmetry, _outline(layout, cell, layers, nets, asymmetry, ANCHORS[asymmetry.anchor](drawn, axis)))
            for asymmetry in rules.asymmetries]


def mirror_findings(layout, cell, layers, nets, rules, drawn):
    """Shapes without a mirror image about the axis, apart from shared nets near it and known asymmetries.

    A shape excepted near the axis must lie on shared nets alone, so that a short of a half net to a
    supply there is found. A known asymmetry stays excepted on a net merged with a half net, so that a
    short elsewhere is reported at the shape that makes it, not at the asymmetry.
    """
    axis = round(rules.axis / layout.dbu)
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    names = _layer_names(layers)
    bound = cell.bbox()
    width = round(rules.band / layout.dbu)
    band = db.Region(db.Box(axis - width, bound.bottom, axis + width, bound.top))

    known = known_outlines(layout, cell, layers, nets, rules, drawn)
    findings, count = [], 0
    for index in sorted(layout.layer_indexes(), key=lambda each: (layout.get_info(each).layer,
                                                                  layout.get_info(each).datatype)):
        # Take polygons only, so that labels drop out
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            continue
        count += 1
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")

        # Keep the shapes whose mirror image is missing, less the excepted ones
        extra = shapes - shapes.transformed(mirror)
        if extra.is_empty():
            continue
        excepted = extra & band & nets.shapes(name, _only(rules.shared_nets))
        for asymmetry, outline in known:
            excepted += extra & outline & nets.shapes(name, _holding(asymmetry.nets))

        # Report each piece and the empty place of its mirror image
        for polygon in (extra - excepted).merged().each():
            box = _box(polygon, layout.dbu)
            on = _on(nets.names_over(name, db.Region(polygon)))
            findings.append(Finding("mirror", name, box,
                                    f"shape{on} has no mirror image about x = {rules.axis:g} um"))
            centre = box.center()
            findings.append(Finding("mirror", name, _box(polygon.transformed(mirror), layout.dbu),
                                    f"no shape mirrors the one{on} at ({centre.x:.3f}, {centre.y:.3f}) um"))

    patterns = ", ".join(rules.shared_nets) or "none"
    listed = "; ".join(f"{asymmetry.anchor} on {', '.join(asymmetry.nets)}" for asymmetry in rules.asymmetries)
    checked = (f"mirror: {_count(count, 'layer', 'layers')} XORed about x = {rules.axis:g} um, labels excepted, "
               f"and the nets {patterns} within {rules.band:g} um of the axis; known asymmetries: {listed or 'none'}")
    return findings, checked


def _wildcards(pattern):
    """A regular expression for a net name pattern that captures what each wildcard stands for."""
    parts = []
    for token in re.split(r"(\*|\?|\[[^\]]+\])", pattern):
        if token == "*":
            parts.append("(.*)")
        elif token == "?":
            parts.append("(.)")
        elif token.startswith("[") and token.endswith("]") and len(token) > 2:
            parts.append("(" + ("[^" + token[2:] if token.startswith("[!") else token) + ")")
        elif token:
            parts.append(re.escape(token))
    return re.compile("".join(parts) + r"\Z")


def _same_half(source, target, input_names, output_names):
    """Whether every name of one net matches the source pattern and every name of another the target's,
    each wildcard standing for the same text throughout.

    A net merged with any other name is left out, because the short is the mirror check's to report.
    """
    inputs = [_wildcards(source).match(name) for name in input_names]
    outputs = [_wildcards(target).match(name) for name in output_names]
    if not all(inputs) or not all(outputs):
        return False
    return len({found.groups() for found in inputs + outputs}) == 1


def crossing_findings(layout, nets, rules):
    """Wiring of a half's input over or under wiring of the same half's output."""
    named = [(net, net.name.split(",")) for net in nets.every if net.name]
    findings, pairs = [], 0
    for source, target in rules.crossings:
        for input_net, input_names in named:
            for output_net, output_names in named:
                if input_net.cluster_id == output_net.cluster_id:
                    continue
                if not _same_half(source, target, input_names, output_names):
                    continue
                pairs += 1

                # Compare every layer of the input with every other layer of the output
                for own, other in itertools.permutations(CROSSING_LAYERS, 2):
                    overlap = nets.of(input_net, own) & nets.of(output_net, other)
                    for polygon in overlap.merged().each():
                        findings.append(Finding("crossing", f"{own}/{other}", _box(polygon, layout.dbu),
                                                f"{input_net.name} on {own} crosses {output_net.name} on {other}"))
    listed = ", ".join(f"{source} against {target}" for source, target in rules.crossings) or "none"
    checked = (f"crossings: {listed} on {', '.join(CROSSING_LAYERS)}, "
               f"{_count(pairs, 'pair of nets', 'pairs of nets')} compared")
    return findings, checked


def ring_findings(layout, islands, gates, drawn):
    """Islands and resistor bodies outside the holes of their guard rings."""
    p_holes = (drawn["tap"] & drawn["psdm"]).holes()
    n_holes = (drawn["tap"] & drawn["nsdm"]).holes()
    findings = []
    for island in islands:
        island_gates = gates.interacting(db.Region(island))
        missing = []
        if not island_gates.not_inside(p_holes).is_empty():
            missing.append("a p-tap ring")
        if not island_gates.overlapping(drawn["nwell"]).not_inside(n_holes).is_empty():
            missing.append("an n-tap ring")
        if missing:
            findings.append(Finding("ring", "diff", _box(island, layout.dbu),
                                    f"island has gates outside {' and '.join(missing)}"))
    bodies = list(drawn["poly.res"].each())
    for body in bodies:
        if db.Region(body).not_inside(p_holes).count():
            findings.append(Finding("ring", "poly.res", _box(body, layout.dbu),
                                    "resistor body outside a p-tap ring"))
    checked = (f"rings: {_count(len(islands), 'island', 'islands')} and "
               f"{_count(len(bodies), 'resistor body', 'resistor bodies')} tested")
    return findings, checked


def _describe(net):
    return f"on {net}" if net else "on an unnamed net"


def dummy_findings(layout, islands, gates, drawn, nets, rules):
    """Island ends whose outer finger is not a dummy on the row's supply."""
    sd = drawn["diff"] - drawn["poly"]
    findings = []
    for island in islands:
        row = sorted(gates.interacting(db.Region(island)).each(), key=lambda gate: gate.bbox().center().x)
        channel = "p" if db.Region(island).overlapping(drawn["nwell"]).count() else "n"
        supply = rules.supplies[channel]
        bound = island.bbox()
        ends = (("left", row[0], db.Box(bound.left, bound.bottom, row[0].bbox().left, bound.top)),
                ("right", row[-1], db.Box(row[-1].bbox().right, bound.bottom, bound.right, bound.top)))
        for end, finger, outside in ends:
            gate_net = nets.name_at("poly", _point_inside(finger))
            stripes = sd & db.Region(island) & db.Region(outside)
            stripe_nets = {nets.name_at("diff", _point_inside(stripe)) for stripe in stripes.each()}
            if gate_net == supply and stripe_nets == {supply}:
                continue

            # Say what the end finger and its outer diffusion are on
            if not stripe_nets:
                outer = "no diffusion outside it"
            elif len(stripe_nets) == 1:
                outer = f"outer diffusion {_describe(next(iter(stripe_nets)))}"
            else:
                outer = "outer diffusion on " + ", ".join(sorted(net or "unnamed" for net in stripe_nets))
            findings.append(Finding("dummy", "poly", _box(finger, layout.dbu),
                                    f"{end} end of {channel}-channel island: gate {_describe(gate_net)}, "
                                    f"{outer}; both must be on {supply}"))
    return findings, f"dummies: {_count(len(islands), 'island', 'islands')} tested"


def drawn_layers(layout, cell, layers):
    """The merged shapes of the device and tap layers, by name."""
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()
            for name in ("diff", "poly", "poly.res", "tap", "psdm", "nsdm", "nwell")}


def check_cell(layout, cell, layers, rules, source="layout"):
    """Check a flat cell for mirror symmetry, guard rings, end dummies and crossings of input and output."""
    drawn = drawn_layers(layout, cell, layers)
    gates = drawn["diff"] & drawn["poly"]
    if gates.is_empty():
        raise CheckError(f"{source}: cell {cell.name!r} has no gates (poly over diff), so it can't be checked")
    islands = [island for island in drawn["diff"].each() if gates.interacting(db.Region(island)).count()]

    nets = Nets(layout, cell, layers)
    findings, checked = [], []
    for found, line in (mirror_findings(layout, cell, layers, nets, rules, drawn),
                        ring_findings(layout, islands, gates, drawn),
                        dummy_findings(layout, islands, gates, drawn, nets, rules),
                        crossing_findings(layout, nets, rules)):
        findings += found
        checked.append(line)
    return Result(cell.name, findings, checked)


def check(path, name, kit=tech.DEFAULT_KIT):
    """Check one registered cell of a GDS with the rules of its own module."""
    rules = rules_of(cells.module(name))
    layers = tech.load(kit)
    layout, cell = read(path, name)
    return check_cell(layout, cell, layers, rules, source=str(path))
