"""Layout check"""

import dataclasses
import fnmatch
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


class CheckError(RuntimeError):
    """A layout that can't be checked: no readable GDS, no such cell, or no rules for it."""


@dataclasses.dataclass(frozen=True)
class Rules:
    axis: float
    shared_nets: tuple
    supplies: dict


@dataclasses.dataclass(frozen=True)
class Finding:
    kind: str
    layer: str
    box: db.DBox
    text: str

    def line(self):
        centre = self.box.center()
        return (f"{self.kind:<6}  {self.layer:<8}  at ({centre.x:.3f}, {centre.y:.3f}) um, "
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


def rules_of(module):
    """The check rules that a cell's module gives."""
    where = getattr(module, "__file__", None) or module.__name__
    missing = [name for name in ("AXIS", "SHARED_NETS", "SUPPLIES") if not hasattr(module, name)]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)} for the layout check")
    axis, shared, supplies = module.AXIS, module.SHARED_NETS, module.SUPPLIES
    if isinstance(axis, bool) or not isinstance(axis, (int, float)):
        raise CheckError(f"{where}: AXIS must be a number in um, not {axis!r}")
    if not isinstance(shared, (tuple, list)) or not all(isinstance(pattern, str) for pattern in shared):
        raise CheckError(f"{where}: SHARED_NETS must be a tuple of net name patterns, not {shared!r}")
    if not isinstance(supplies, dict) or not all(isinstance(supplies.get(key), str) for key in ("n", "p")):
        raise CheckError(f"{where}: SUPPLIES must name the net of both \"n\" and \"p\", not {supplies!r}")
    return Rules(float(axis), tuple(shared), dict(supplies))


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

    def name_at(self, layer, point):
        """The label name of the net at a point of a layer, or None when the net has none."""
        net = self.extractor.probe_net(self.regions[NET_REGIONS.get(layer, layer)], point)
        if net is None or not net.name:
            return None
        return net.name

    def shapes(self, patterns, layer):
        """Shapes on one drawn layer of every net whose name matches a pattern."""
        found = db.Region()
        region = self.regions.get(NET_REGIONS.get(layer, layer))
        if region is None or self.circuit is None:
            return found
        for net in self.circuit.each_net():
            if net.name and any(fnmatch.fnmatchcase(net.name, pattern) for pattern in patterns):
                found += self.extractor.shapes_of_net(net, region, True)
        return found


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


def mirror_findings(layout, cell, layers, nets, rules):
    """Shapes without a mirror image about the axis, apart from those of shared nets."""
    mirror = db.Trans(db.Trans.M90, round(2 * rules.axis / layout.dbu), 0)
    names = _layer_names(layers)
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

        shared = nets.shapes(rules.shared_nets, name)
        faults = (shapes ^ shapes.transformed(mirror)) - shared - shared.transformed(mirror)
        for polygon in faults.merged().each():
            findings.append(Finding("mirror", name, _box(polygon, layout.dbu),
                                    f"no mirror image about x = {rules.axis:g} um"))
    patterns = ", ".join(rules.shared_nets) or "none"
    checked = (f"mirror: {_count(count, 'layer', 'layers')} XORed about x = {rules.axis:g} um, "
               f"labels and the nets {patterns} excepted")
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


def check_cell(layout, cell, layers, rules, source="layout"):
    """Check a flat cell for mirror symmetry, guard rings and end dummies."""
    drawn = {name: db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()
             for name in ("diff", "poly", "poly.res", "tap", "psdm", "nsdm", "nwell")}
    gates = drawn["diff"] & drawn["poly"]
    if gates.is_empty():
        raise CheckError(f"{source}: cell {cell.name!r} has no gates (poly over diff), so it can't be checked")
    islands = [island for island in drawn["diff"].each() if gates.interacting(db.Region(island)).count()]

    nets = Nets(layout, cell, layers)
    findings, checked = [], []
    for found, line in (mirror_findings(layout, cell, layers, nets, rules),
                        ring_findings(layout, islands, gates, drawn),
                        dummy_findings(layout, islands, gates, drawn, nets, rules)):
        findings += found
        checked.append(line)
    return Result(cell.name, findings, checked)


def check(path, name, kit=tech.DEFAULT_KIT):
    """Check one registered cell of a GDS with the rules of its own module."""
    rules = rules_of(cells.module(name))
    layers = tech.load(kit)
    layout, cell = read(path, name)
    return check_cell(layout, cell, layers, rules, source=str(path))
