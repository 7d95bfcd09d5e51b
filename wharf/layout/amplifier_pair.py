"""amplifier_pair layout"""

import dataclasses
from pathlib import Path

import klayout.db as db

from wharf import sizes as sizes_module
from wharf.layout import primitives, tech
from wharf.layout.primitives import nm, snap

CELL = "amplifier_pair"
HALF_CELL = "amplifier_pair_half"
PORTS = ("in_a", "out_a", "in_b", "out_b", "vdd", "vss")

# Floorplan distances in nm
RING = nm(0.41)
TRACK = nm(0.3)
TRACK_PITCH = nm(0.5)
SD_OFFSET = nm(0.45)
GATE_OFFSET = nm(0.8)
ISLAND_BREAK = nm(tech.DIFFTAP_3)
GROUP_GAP = nm(1.0)
WELL_TAP_CLEAR = nm(0.6)
TAP_TRACK_CLEAR = nm(0.6)
RESISTOR_CLEAR = nm(1.0)
RESISTOR_TRACK = nm(0.8)
OUTER_CLEAR = nm(0.6)
TRUNK = primitives.MET3_AT_VIA2
TRUNK_PITCH = nm(0.7)
TRUNK_CLEAR = nm(0.7)
TRACK_END = nm(0.25)
VIA_REACH = primitives.VIA // 2 + nm(tech.VIA_5A)
RING_WELL = nm(tech.DIFFTAP_10)


def mirror_net(net):
    """The net of the other half that a net maps to under the mirror."""
    for this, other in (("_a", "_b"), ("_b", "_a")):
        if net.endswith(this):
            return net[: -len(this)] + other
    return net


@dataclasses.dataclass
class IslandPlan:
    strips: list
    gates: list
    devices: list
    dummy_left: bool = False
    dummy_right: bool = False

    @property
    def fingers(self):
        return len(self.gates) + self.dummy_left + self.dummy_right


@dataclasses.dataclass
class Group:
    """Islands of one device, or of an interdigitated pair, side by side."""
    mos: sizes_module.Mos
    islands: list

    @property
    def width(self):
        widths = [primitives.island_width(plan.fingers, nm(self.mos.l)) for plan in self.islands]
        return sum(widths) + ISLAND_BREAK * (len(widths) - 1)

    @property
    def finger_width(self):
        return nm(self.mos.finger_width)


def single(name, mos, source, drain, gate):
    """One device in one island: sources and drains alternate, a dummy at each end."""
    strips = [source if k % 2 == 0 else drain for k in range(mos.fingers + 1)]
    plan = IslandPlan(strips, [gate] * mos.fingers, [name] * mos.fingers, True, True)
    return Group(mos, [plan])


def _abba(units):
    return ("abba" * units)[: 2 * units]


def interdigitated(names, mos, sources, drains, gates):
    """Two equal devices in units of two fingers sharing a drain, in ABBA order.

    Units whose outer stripes differ in net get their own island; an odd finger count leaves a
    single-finger unit, which is turned round when that lets it share a stripe.
    """
    units = {half: [2] * (mos.fingers // 2) + [1] * (mos.fingers % 2) for half in "ab"}
    islands = []
    for half in _abba(len(units["a"])):
        count = units[half].pop(0)
        source, drain = sources[half], drains[half]
        strips = [source, drain, source] if count == 2 else [source, drain]
        if islands and islands[-1].strips[-1] != strips[0] and strips[-1] == islands[-1].strips[-1]:
            strips.reverse()
        unit_gates = [gates[half]] * count
        devices = [names[half]] * count
        if islands and islands[-1].strips[-1] == strips[0]:
            islands[-1].strips.extend(strips[1:])
            islands[-1].gates.extend(unit_gates)
            islands[-1].devices.extend(devices)
        else:
            islands.append(IslandPlan(strips, unit_gates, devices))
    islands[0].dummy_left = True
    islands[-1].dummy_right = True
    return Group(mos, islands)


def draw_group(canvas, group, x, y, flip):
    """Draw a group from its left edge x; y is the gate-side diffusion edge."""
    drawn = []
    for plan in group.islands:
        island = primitives.mos_island(canvas, group.finger_width, nm(group.mos.l), plan.strips, plan.gates,
                                       plan.dummy_left, plan.dummy_right, x, y, flip)
        real = iter(plan.devices)
        for channel in island.channels:
            if not channel.dummy:
                channel.device = next(real)
        drawn.append(island)
        x += primitives.island_width(plan.fingers, nm(group.mos.l)) + ISLAND_BREAK
    return drawn


@dataclasses.dataclass
class Track:
    """A horizontal met2 wire of a zone; a split track carries one net on each side of the axis."""
    left: str
    right: str
    y: int = 0
    xs: list = dataclasses.field(default_factory=list)

    @property
    def split(self):
        return self.left != self.right


class Zone:
    """Tracks stacked away from a row's gate side or source and drain side."""

    def __init__(self, name, direction):
        self.name = name
        self.direction = direction
        self.tracks = []

    def want(self, net, half):
        split = half and mirror_net(net) != net
        for track in self.tracks:
            if (track.split, track.left) == (split, net):
                return track
        track = Track(net, mirror_net(net) if split else net)
        self.tracks.append(track)
        return track

    def find(self, net, half):
        split = half and mirror_net(net) != net
        for track in self.tracks:
            if track.split == split and track.left == net:
                return track
        raise KeyError(f"zone {self.name} has no track for {net}")

    def place(self, base, offset):
        for k, track in enumerate(self.tracks):
            track.y = base + self.direction * (offset + k * TRACK_PITCH)

    @property
    def span(self):
        return TRACK // 2 + (len(self.tracks) - 1) * TRACK_PITCH


@dataclasses.dataclass
class Row:
    name: str
    centre: Group
    half: Group
    flip: bool
    gate_zone: Zone = None
    sd_zone: Zone = None

    @property
    def finger_width(self):
        return max(self.centre.finger_width, self.half.finger_width)


@dataclasses.dataclass
class Build:
    """A drawn layout and where each device's gates lie in the top cell."""
    layout: db.Layout
    top: db.Cell
    devices: dict
    dummies: list
    size: tuple


def _plan(sizes):
    mos = sizes.mos
    amp_n = interdigitated({"a": "xa_n", "b": "xb_n"}, mos["amplifier.nmos"], {"a": "vss", "b": "vss"},
                           {"a": "out_a", "b": "out_b"}, {"a": "in_a", "b": "in_b"})
    amp_p = interdigitated({"a": "xa_p", "b": "xb_p"}, mos["amplifier.pmos"], {"a": "hdr_a", "b": "hdr_b"},
                           {"a": "out_a", "b": "out_b"}, {"a": "in_a", "b": "in_b"})
    load_source = "vdd" if sizes.load_source == "vdd" else "hdr_a"
    rows = [
        Row("n", amp_n, single("xa_ln", mos["load.nmos"], "vss", "out_a", "out_a"), flip=False),
        Row("p", amp_p, single("xa_lp", mos["load.pmos"], load_source, "out_a", "out_a"), flip=True),
        Row("h", single("xbias_p", mos["bias.pmos"], "vdd", "bias", "bias"),
            single("xa_h", mos["header.pmos"], "vdd", "hdr_a", "bias"), flip=False),
    ]

    # Give each row its two zones of tracks
    for row in rows:
        away = -1 if row.flip else 1
        row.gate_zone = Zone(f"{row.name}_gate", away)
        row.sd_zone = Zone(f"{row.name}_sd", -away)
        for group, half in ((row.centre, False), (row.half, True)):
            for plan in group.islands:
                for net in plan.strips:
                    row.sd_zone.want(net, half)
        for group, half in ((row.centre, False), (row.half, True)):
            for plan in group.islands:
                for net in plan.gates:
                    row.gate_zone.want(net, half)
    return rows


def build(sizes, layers=None):
    """Draw amplifier_pair for a sizes table."""
    layers = layers or tech.load()
    rows = _plan(sizes)
    row_n, row_p, row_h = rows
    resistor = sizes.resistor
    res_width = nm(resistor.w)
    res_length = nm(resistor.segment_length)
    res_pitch = primitives.resistor_pitch(res_width)

    layout = db.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell(CELL)
    half_cell = layout.create_cell(HALF_CELL)
    main = primitives.Canvas(layout, top, layers)
    half = primitives.Canvas(layout, half_cell, layers)

    # Stack the rows and zones from the bottom up
    ptap_inner_bottom = RING
    res_bottom = ptap_inner_bottom + RESISTOR_CLEAR + res_width // 2
    res_top_edge = res_bottom + (resistor.segments - 1) * res_pitch + res_width // 2
    res_track = Track("bias", "bias", res_top_edge + RESISTOR_TRACK)

    n_sd_low = res_track.y + TRACK_PITCH
    n_sd_edge = n_sd_low + row_n.sd_zone.span - TRACK // 2 + SD_OFFSET
    n_gate_edge = n_sd_edge + row_n.finger_width
    row_n.sd_zone.place(n_sd_edge, SD_OFFSET)
    row_n.gate_zone.place(n_gate_edge, GATE_OFFSET)

    # Keep a substrate tie above the nmos and a well tie between the pmos rows, so that no diffusion
    # lies far from a tap (latch-up rules LU.2 and LU.3) whatever the finger widths grow to.
    substrate_tie = n_gate_edge + GATE_OFFSET + row_n.gate_zone.span + TAP_TRACK_CLEAR
    ntap_bottom = substrate_tie + RING + OUTER_CLEAR + RING_WELL
    p_gate_edge = ntap_bottom + RING + TAP_TRACK_CLEAR + row_p.gate_zone.span + GATE_OFFSET
    p_sd_edge = p_gate_edge + row_p.finger_width
    row_p.gate_zone.place(p_gate_edge, GATE_OFFSET)
    row_p.sd_zone.place(p_sd_edge, SD_OFFSET)

    well_tie = p_sd_edge + SD_OFFSET + row_p.sd_zone.span + TAP_TRACK_CLEAR
    h_sd_edge = well_tie + RING + TAP_TRACK_CLEAR + row_h.sd_zone.span + SD_OFFSET
    h_gate_edge = h_sd_edge + row_h.finger_width
    row_h.sd_zone.place(h_sd_edge, SD_OFFSET)
    row_h.gate_zone.place(h_gate_edge, GATE_OFFSET)
    ntap_top = h_gate_edge + GATE_OFFSET + row_h.gate_zone.span + TAP_TRACK_CLEAR + RING

    # Place the groups of each row about the axis
    gate_edges = {"n": n_gate_edge, "p": p_gate_edge, "h": h_gate_edge}
    centre_islands, half_islands = [], []
    device_left = 0
    for row in rows:
        left = -snap(row.centre.width // 2)
        centre = draw_group(main, row.centre, left, gate_edges[row.name], row.flip)
        half_left = left - GROUP_GAP - row.half.width
        halves = draw_group(half, row.half, half_left, gate_edges[row.name], row.flip)
        centre_islands.append(centre)
        half_islands.append(halves)
        device_left = min(device_left, half_left)

    # Cover each row with its implants
    mirror = db.Trans(db.Trans.M90, 0, 0)
    for row, centre, halves in zip(rows, centre_islands, half_islands):
        boxes = [island.diff for island in centre]
        boxes += [island.diff for island in halves] + [island.diff.transformed(mirror) for island in halves]
        primitives.mos_implants(main, "n" if row.name == "n" else "p", boxes)

    # Join the stripes and gate pads to their tracks
    for row, centre, halves in zip(rows, centre_islands, half_islands):
        for islands, canvas, is_half in ((centre, main, False), (halves, half, True)):
            for island in islands:
                for terminal in island.strips:
                    _reach(canvas, terminal, row.sd_zone.find(terminal.net, is_half), is_half)
                for terminal in island.gates:
                    _reach(canvas, terminal, row.gate_zone.find(terminal.net, is_half), is_half)

    # Run a met3 trunk for each net of a half that lies on more than one track
    zones = [zone for row in rows for zone in (row.sd_zone, row.gate_zone)]
    trunk_x = device_left - TRUNK_CLEAR
    for net in ("out_a", "in_a", "hdr_a"):
        other = mirror_net(net)
        tracks = [track for zone in zones for track in zone.tracks if track.left == net]
        if len(tracks) < 2:
            continue
        _trunk(main, trunk_x, tracks)
        _trunk(main, -trunk_x, [track for zone in zones for track in zone.tracks
                                if track.left == other or (track.split and track.right == other)])
        trunk_x -= TRUNK_PITCH
    trunk_left = trunk_x + TRUNK_PITCH - TRUNK // 2

    # Draw the n-well with its tap ring
    well_left = min(min(island.extent.left for island in islands) for islands in half_islands[1:])
    ntap = db.Box(well_left - WELL_TAP_CLEAR - RING, ntap_bottom, -(well_left - WELL_TAP_CLEAR - RING), ntap_top)
    ntap_sides = primitives.tap_ring(main, "n", ntap, RING)
    primitives.tap(main, "n", db.Box(ntap_sides["left"].right, well_tie, ntap_sides["right"].left, well_tie + RING))
    nwell = ntap.enlarged(RING_WELL, RING_WELL)
    main.box("nwell", nwell)

    # Size the p-tap ring round everything
    res_left = -snap(res_length // 2)
    res_outer = res_left - nm(tech.RESISTOR_HEAD)
    inner_left = min(nwell.left - OUTER_CLEAR, res_outer - RESISTOR_CLEAR, trunk_left - OUTER_CLEAR,
                     device_left - GROUP_GAP)
    inner_top = nwell.top + OUTER_CLEAR
    ptap = db.Box(inner_left - RING, 0, -(inner_left - RING), inner_top + RING)
    ptap_sides = primitives.tap_ring(main, "p", ptap, RING)
    primitives.tap(main, "p", db.Box(ptap_sides["left"].right, substrate_tie, ptap_sides["right"].left,
                                     substrate_tie + RING))

    # Draw the bias resistor and its ends
    drawn = primitives.res_xhigh_po(main, res_width, res_length, resistor.segments, res_left, res_bottom)
    ground_end, bias_end = drawn.nodes[0], drawn.nodes[-1]
    bias_x = bias_end.center().x
    primitives.via1(main, bias_x, bias_end.center().y)
    main.rect("met2", bias_x - TRACK // 2, bias_end.center().y, bias_x + TRACK // 2, res_track.y)
    res_track.xs += [bias_x, 0]
    side = ptap_sides["left"] if ground_end.center().x < 0 else ptap_sides["right"]
    main.rect("met1", min(ground_end.left, side.right), ground_end.bottom, max(ground_end.right, side.left),
              ground_end.top)

    # Run the bias trunk up the axis
    bias_tracks = [res_track] + [track for zone in zones for track in zone.tracks if track.left == "bias"]
    _trunk(main, 0, bias_tracks)

    # Tie the supply tracks to their rings
    for zone in zones:
        for track in zone.tracks:
            for net, sides in (("vdd", ntap_sides), ("vss", ptap_sides)):
                if track.left == net:
                    for x in (sides["left"].center().x, sides["right"].center().x):
                        primitives.via1(main, x, track.y)
                        track.xs.append(x)

    # Draw the tracks: whole ones here, the split ones in the half cell
    for track in [res_track] + [track for zone in zones for track in zone.tracks]:
        if not track.xs:
            continue
        canvas = half if track.split else main
        canvas.rect("met2", min(track.xs) - TRACK_END, track.y - TRACK // 2, max(track.xs) + TRACK_END,
                    track.y + TRACK // 2)

    # Place the two halves, b mirrored about the axis
    top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half_cell.cell_index(), mirror))

    # Label the ports on metal
    labels = {"vdd": ("met1.label", ntap_sides["top"].center()),
              "vss": ("met1.label", ptap_sides["bottom"].center())}
    for zone in (row_n.gate_zone, row_n.sd_zone):
        for track in zone.tracks:
            if not track.split and track.left not in labels:
                labels[track.left] = ("met2.label", db.Point(snap((min(track.xs) + max(track.xs)) // 2), track.y))
    for port in PORTS:
        layer, point = labels[port]
        main.label(layer, port, point.x, point.y)

    # Record the gates of each device for read-back
    devices, dummies = {}, []
    for centre, halves in zip(centre_islands, half_islands):
        for island in centre:
            _collect(island.channels, db.Trans(), devices, dummies)
        for island in halves:
            _collect(island.channels, db.Trans(), devices, dummies)
            _collect(island.channels, mirror, devices, dummies, rename=True)

    bound = top.bbox()
    return Build(layout, top, devices, dummies, (bound.width() * primitives.DBU, bound.height() * primitives.DBU))


def _collect(channels, trans, devices, dummies, rename=False):
    for channel in channels:
        box = channel.box.transformed(trans)
        if channel.dummy:
            dummies.append(box)
        else:
            name = channel.device.replace("xa_", "xb_") if rename else channel.device
            devices.setdefault(name, []).append(box)


def _reach(canvas, terminal, track, is_half):
    """Extend a terminal's met1 to a track and drop a via there."""
    box = terminal.box
    x = box.center().x
    canvas.rect("met1", box.left, min(box.bottom, track.y - VIA_REACH), box.right,
                max(box.top, track.y + VIA_REACH))
    primitives.via1(canvas, x, track.y)
    track.xs.append(x)
    if is_half and not track.split:
        track.xs.append(-x)


def _trunk(canvas, x, tracks):
    """Run a met3 trunk at x over tracks and land it on each with a via2."""
    ys = [track.y for track in tracks]
    for track in tracks:
        primitives.via2(canvas, x, track.y)
        if not track.split or x < 0:
            track.xs.append(x)
    reach = primitives.VIA2 // 2 + nm(tech.VIA2_5)
    canvas.rect("met3", x - TRUNK // 2, min(ys) - reach, x + TRUNK // 2, max(ys) + reach)


def write(sizes_path, folder, layers=None):
    """Build amplifier_pair from a sizes file and write folder/amplifier_pair.gds."""
    drawn = build(sizes_module.load(sizes_path), layers)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.gds"
    drawn.layout.write(str(path))
    return path, drawn
