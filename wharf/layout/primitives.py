"""Transistors, taps and resistors"""

import dataclasses

import klayout.db as db

from wharf.layout import tech

DBU = 0.001


def nm(value):
    """Micrometres as whole database units of 1 nm."""
    return int(round(value / DBU))


def snap(value):
    """Round down onto the 5 nm manufacturing grid."""
    step = nm(tech.GRID)
    return (value // step) * step


# Transistor geometry in nm
# Contacts keep 5 nm more than licon.11 from the gate, as the kit's own transistor cells do.
SD_GAP = nm(tech.LICON_1 + 2 * (tech.LICON_11 + tech.GRID))
DIFF_END = nm(tech.LICON_1 + tech.LICON_11 + tech.GRID + tech.LICON_5C)
GATE_CONTACT = nm(tech.LICON_9)
# The gate mcon sits 45 nm above its licon, so that its met1 pad keeps m1.2 from the stripes.
GATE_MCON = GATE_CONTACT + nm(0.045)
CONTACT = nm(tech.LICON_1)
CONTACT_PITCH = nm(tech.LICON_1 + tech.LICON_2)
MCON_PITCH = nm(tech.CT_1 + tech.CT_2)
STRIPE = nm(tech.VIA_1A + 2 * tech.VIA_4A)
GATE_PAD_LI = CONTACT + 2 * nm(tech.LI_5)
SHORT_MCONS = 2

# Via pads in nm
VIA = nm(tech.VIA_1A)
VIA2 = nm(tech.VIA2_1A)
MET3_AT_VIA2 = VIA2 + 2 * nm(tech.M3_4)


@dataclasses.dataclass
class Terminal:
    """A met1 shape where routing joins a device, with the side in y the routing leaves by."""
    net: str
    box: db.Box
    toward: int


@dataclasses.dataclass
class Channel:
    """One drawn gate: the diffusion under a poly finger."""
    net: str
    box: db.Box
    dummy: bool
    device: str = None


@dataclasses.dataclass
class Island:
    """One diffusion island of fingers."""
    strips: list
    gates: list
    channels: list
    diff: db.Box
    extent: db.Box


@dataclasses.dataclass
class Resistor:
    """Series segments of a poly resistor, with the met1 pads at each node."""
    nodes: list
    extent: db.Box


class Canvas:
    """Shapes drawn into one cell through a placement transformation, in nm."""

    def __init__(self, layout, cell, layers, trans=None):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self.trans = trans or db.Trans()

    def moved(self, trans):
        return Canvas(self.layout, self.cell, self.layers, self.trans * trans)

    def index(self, name):
        layer, datatype = self.layers[name]
        return self.layout.layer(layer, datatype)

    def rect(self, name, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(name)).insert(box.transformed(self.trans))
        return box

    def box(self, name, box):
        return self.rect(name, box.left, box.bottom, box.right, box.top)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(text, self.trans * db.Trans(db.Vector(x, y))))


def _spread(low, high, size, pitch):
    """Starts of as many cuts of size at pitch as fit in [low, high], centred."""
    count = max(1, (high - low - size) // pitch + 1)
    span = size + (count - 1) * pitch
    start = low + snap((high - low - span) // 2)
    return [start + i * pitch for i in range(count)]


def _via(canvas, x, y, cut, size, lower, lower_enclosure, upper, upper_enclosure):
    """Draw a square cut centred at x, y with its two metals, each enclosure given as (x, y)."""
    half = size // 2
    canvas.rect(cut, x - half, y - half, x + half, y + half)
    for layer, (side, end) in ((lower, lower_enclosure), (upper, upper_enclosure)):
        canvas.rect(layer, x - half - side, y - half - end, x + half + side, y + half + end)


def via1(canvas, x, y):
    """Draw a met1 to met2 via centred at x, y."""
    _via(canvas, x, y, "via", VIA, "met1", (nm(tech.VIA_4A), nm(tech.VIA_5A)), "met2", (nm(tech.M2_5), nm(tech.M2_4)))


def via2(canvas, x, y):
    """Draw a met2 to met3 via centred at x, y."""
    _via(canvas, x, y, "via2", VIA2, "met2", (nm(tech.VIA2_4A), nm(tech.VIA2_4)), "met3", (nm(tech.M3_4), nm(tech.VIA2_5)))


def finger_pitch(length):
    return length + SD_GAP


def island_width(fingers, length):
    """Diffusion width of an island of fingers, dummies included, in nm."""
    return fingers * finger_pitch(length) - SD_GAP + 2 * DIFF_END


def mos_island(canvas, finger_width, length, strips, gates, dummy_left=False, dummy_right=False,
               x=0, y=0, flip=False, dummy_net=None, short_nets=(), bare_nets=()):
    """Draw one diffusion island of fingers, without implants; sizes in nm.

    strips are the nets of the source and drain stripes, gates those of the fingers between them. A
    dummy gets a new outer stripe on dummy_net (the end stripe's net if None), tied to its gate in li1.
    x is the left diffusion edge, y the diffusion edge on the gate side; gates face +y, or -y with flip.
    A stripe on one of short_nets has met1 only over its first SHORT_MCONS contacts from the far side,
    and one on bare_nets has no met1 and is no terminal.
    """
    if len(strips) != len(gates) + 1:
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} stripes, not {len(strips)}")
    strips = list(strips)
    gates = [(net, False) for net in gates]
    if dummy_left:
        strips.insert(0, dummy_net or strips[0])
        gates.insert(0, (strips[0], True))
    if dummy_right:
        strips.append(dummy_net or strips[-1])
        gates.append((strips[-1], True))

    trans = db.Trans(0, bool(flip), x, y)
    local = canvas.moved(trans)
    pitch = finger_pitch(length)
    fingers = len(gates)
    diff = local.rect("diff", 0, -finger_width, island_width(fingers, length), 0)

    # Draw the stripes
    contact_rows = _spread(-finger_width + nm(tech.LICON_5C), -nm(tech.LICON_5C), CONTACT, CONTACT_PITCH)
    li_low = contact_rows[0] - nm(tech.LI_5)
    li_high = contact_rows[-1] + CONTACT + nm(tech.LI_5)
    mcon_rows = _spread(li_low, li_high, CONTACT, MCON_PITCH)
    stripe_low = mcon_rows[0] - nm(tech.M1_5)
    centres = [DIFF_END - SD_GAP // 2 + k * pitch for k in range(fingers + 1)]
    stripe_terminals = []
    for centre, net in zip(centres, strips):
        for row in contact_rows:
            local.rect("licon1", centre - CONTACT // 2, row, centre + CONTACT // 2, row + CONTACT)
        local.rect("li1", centre - CONTACT // 2, li_low, centre + CONTACT // 2, li_high)
        if net in bare_nets:
            continue

        # Keep met1 of a short stripe off the gates, and let its li1 carry the current along the finger
        rows = mcon_rows[:SHORT_MCONS] if net in short_nets else mcon_rows
        for row in rows:
            local.rect("mcon", centre - CONTACT // 2, row, centre + CONTACT // 2, row + CONTACT)
        top = rows[-1] + CONTACT + nm(tech.M1_5)
        stripe = local.rect("met1", centre - STRIPE // 2, stripe_low, centre + STRIPE // 2, top)
        stripe_terminals.append(Terminal(net, stripe.transformed(trans), -1 if not flip else 1))

    # Draw the gates and their contacts
    contact_low = GATE_CONTACT
    poly_high = contact_low + CONTACT + nm(tech.LICON_8A)
    gate_terminals = []
    channels = []
    for k, (net, dummy) in enumerate(gates):
        left = DIFF_END + k * pitch
        centre = left + snap(length // 2)
        local.rect("poly", left, -finger_width - nm(tech.POLY_8), left + length, poly_high)
        local.rect("licon1", centre - CONTACT // 2, contact_low, centre + CONTACT // 2, contact_low + CONTACT)
        pad = local.rect("li1", centre - GATE_PAD_LI // 2, contact_low,
                         centre + GATE_PAD_LI // 2, GATE_MCON + CONTACT)
        channels.append(Channel(net, db.Box(left, -finger_width, left + length, 0).transformed(trans), dummy))
        if dummy:
            outer = centres[0] if k == 0 else centres[-1]
            local.rect("li1", outer - CONTACT // 2, li_low, outer + CONTACT // 2, pad.top)
            local.rect("li1", min(outer - CONTACT // 2, pad.left), pad.bottom,
                       max(outer + CONTACT // 2, pad.right), pad.top)
            continue
        local.rect("mcon", centre - CONTACT // 2, GATE_MCON, centre + CONTACT // 2, GATE_MCON + CONTACT)
        met1 = local.rect("met1", centre - STRIPE // 2, GATE_MCON - nm(tech.M1_5),
                          centre + STRIPE // 2, GATE_MCON + CONTACT + nm(tech.M1_5))
        gate_terminals.append(Terminal(net, met1.transformed(trans), 1 if not flip else -1))

    # Cover the gate contacts with npc
    first = DIFF_END
    last = DIFF_END + (fingers - 1) * pitch + length
    local.rect("npc", first - nm(tech.NPC_5), contact_low - nm(tech.NPC_5),
               last + nm(tech.NPC_5), contact_low + CONTACT + nm(tech.NPC_5))

    extent = db.Box(0, -finger_width - nm(tech.POLY_8), diff.right, GATE_MCON + CONTACT + nm(tech.M1_5))
    return Island(stripe_terminals, gate_terminals, channels, diff.transformed(trans), extent.transformed(trans))


def mos_implants(canvas, channel, diff_boxes):
    """Cover the diffusion of a row with its select implant and the low-Vt implant."""
    bound = db.Box()
    for box in diff_boxes:
        bound += box
    select = "nsdm" if channel == "n" else "psdm"
    canvas.box(select, bound.enlarged(nm(tech.NSD_PSD_5), nm(tech.NSD_PSD_5)))
    canvas.box("lvtn", bound.enlarged(nm(tech.LVTN_4B), nm(tech.LVTN_4B)))
    return bound


def tap(canvas, kind, box):
    """Draw a p+ substrate tap or an n+ well tap filling box, contacted up to met1 along its length."""
    select = "psdm" if kind == "p" else "nsdm"
    margin = nm(tech.NSD_PSD_5)
    canvas.box("tap", box)
    canvas.box("li1", box)
    canvas.box("met1", box)
    canvas.box(select, box.enlarged(margin, margin))

    # Contact along the longer side
    horizontal = box.width() >= box.height()
    across = snap((box.bottom + box.top) // 2 if horizontal else (box.left + box.right) // 2) - CONTACT // 2
    low = (box.left if horizontal else box.bottom) + nm(tech.LICON_7)
    high = (box.right if horizontal else box.top) - nm(tech.LICON_7)
    for cut, pitch in (("licon1", CONTACT_PITCH), ("mcon", MCON_PITCH)):
        for start in _spread(low, high, CONTACT, pitch):
            if horizontal:
                canvas.rect(cut, start, across, start + CONTACT, across + CONTACT)
            else:
                canvas.rect(cut, across, start, across + CONTACT, start + CONTACT)
    return box


def tap_ring(canvas, kind, outer, width):
    """Draw a guard ring of taps inside the box outer; returns its four sides."""
    inner = outer.enlarged(-width, -width)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    for side in sides.values():
        tap(canvas, kind, side)
    return sides


def resistor_pitch(width):
    """Centre to centre distance of stacked resistor segments, in nm."""
    return width + nm(tech.POLY_9)


def res_xhigh_po(canvas, width, length, segments, x=0, y=0):
    """Draw res_xhigh_po segments in series, lying along x and stacked upwards.

    width and length are one segment's body in nm; x is the left end of the bodies and y the centre of
    the lowest. The segments join end to end in a meander; nodes lists the met1 pad of each node, from
    the free end of the lowest segment to the free end of the highest.
    """
    if width not in [nm(w) for w in tech.RESISTOR_WIDTHS]:
        raise ValueError(f"res_xhigh_po has no model {width * DBU:.3f} um wide")
    head = nm(tech.RESISTOR_HEAD)
    pitch = resistor_pitch(width)
    half = width // 2
    slot = nm(tech.LICON_1B)
    slot_pitch = slot + nm(tech.RESISTOR_SLOT_SPACE)
    slot_starts = _spread(-half + nm(tech.LICON_8A), half - nm(tech.LICON_8A), slot, slot_pitch)
    mcon_columns = _spread(-half, half, CONTACT, MCON_PITCH)
    li_overlap = nm(tech.RESISTOR_LI_OVERLAP)

    pads = []
    for segment in range(segments):
        centre = y + segment * pitch
        canvas.rect("poly", x - head, centre - half, x + length + head, centre + half)
        canvas.rect("poly.res", x, centre - half, x + length, centre + half)
        canvas.rect("npc", x - head - nm(tech.RESISTOR_NPC), centre - half - nm(tech.RESISTOR_NPC),
                    x + length + head + nm(tech.RESISTOR_NPC), centre + half + nm(tech.RESISTOR_NPC))
        ends = []
        for body_end, outward in ((x, -1), (x + length, 1)):
            inner, outer = body_end, body_end + outward * nm(tech.LICON_1C)
            for start in slot_starts:
                canvas.rect("licon1", inner, centre + start, outer, centre + start + slot)
            li = canvas.rect("li1", body_end - outward * li_overlap, centre - half,
                             body_end + outward * head, centre + half)
            along = _spread(li.left, li.right, CONTACT, MCON_PITCH)
            for column in mcon_columns:
                for start in along:
                    canvas.rect("mcon", start, centre + column, start + CONTACT, centre + column + CONTACT)
            met1 = canvas.rect("met1", along[0] - nm(tech.M1_5), centre + mcon_columns[0] - nm(tech.M1_5),
                               along[-1] + CONTACT + nm(tech.M1_5), centre + mcon_columns[-1] + CONTACT + nm(tech.M1_5))
            ends.append(met1)
        pads.append(ends)

    # Join the segments end to end
    nodes = [pads[0][0]]
    for segment in range(segments - 1):
        side = 1 if segment % 2 == 0 else 0
        lower, upper = pads[segment][side], pads[segment + 1][side]
        canvas.rect("met1", lower.left, lower.bottom, lower.right, upper.top)
        nodes.append(lower + upper)
    nodes.append(pads[-1][1 if segments % 2 == 1 else 0])

    # Cover the stack with psdm and urpm
    top = y + (segments - 1) * pitch
    psdm = nm(tech.RESISTOR_PSDM)
    canvas.rect("psdm", x - head - psdm, y - half - psdm, x + length + head + psdm, top + half + psdm)
    side = max(nm(tech.RESISTOR_URPM_END), -snap(-(nm(tech.RPM_1A) - width) // 2))
    urpm = canvas.rect("urpm", x - head - nm(tech.RESISTOR_URPM_END), y - half - side,
                       x + length + head + nm(tech.RESISTOR_URPM_END), top + half + side)
    return Resistor(nodes, urpm)
