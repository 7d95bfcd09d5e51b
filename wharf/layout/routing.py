"""Tracks and trunks"""

import dataclasses

from wharf.layout import primitives, tech
from wharf.layout.primitives import nm

TRACK = nm(0.3)
TRACK_PITCH = nm(0.5)
TRACK_END = nm(0.25)
TRUNK = primitives.MET3_AT_VIA2
TRUNK_PITCH = nm(0.7)
VIA_REACH = primitives.VIA // 2 + nm(tech.VIA_5A)


@dataclasses.dataclass
class Track:
    """A horizontal met2 wire of half a, drawn once and mirrored for half b."""
    net: str
    y: int = 0
    xs: list = dataclasses.field(default_factory=list)


class Zone:
    """Tracks stacked away from a row's gate side or source and drain side."""

    def __init__(self, name, direction):
        self.name = name
        self.direction = direction
        self.tracks = []

    def want(self, net):
        for track in self.tracks:
            if track.net == net:
                return track
        track = Track(net)
        self.tracks.append(track)
        return track

    def find(self, net):
        for track in self.tracks:
            if track.net == net:
                return track
        raise KeyError(f"zone {self.name} has no track for {net}")

    def place(self, base, offset):
        for k, track in enumerate(self.tracks):
            track.y = base + self.direction * (offset + k * TRACK_PITCH)

    @property
    def span(self):
        return TRACK // 2 + (len(self.tracks) - 1) * TRACK_PITCH


def reach(canvas, terminal, track):
    """Extend a terminal's met1 to a track and drop a via there.

    A terminal right of the axis lands on the mirror image of half a's track, so the track is made to
    reach the terminal's mirror position.
    """
    box = terminal.box
    x = box.center().x
    canvas.rect("met1", box.left, min(box.bottom, track.y - VIA_REACH), box.right,
                max(box.top, track.y + VIA_REACH))
    primitives.via1(canvas, x, track.y)
    track.xs.append(-abs(x))


def join(canvas, gate, drains):
    """Join a gate pad in met1 to the nearest of its own drain stripes, on the gate side of the row."""
    pad = gate.box
    stripe = min(drains, key=lambda drain: abs(drain.box.center().x - pad.center().x)).box
    canvas.rect("met1", stripe.left, min(stripe.bottom, pad.bottom), stripe.right, max(stripe.top, pad.top))
    canvas.rect("met1", min(stripe.left, pad.left), pad.bottom, max(stripe.right, pad.right), pad.top)


def trunk(canvas, x, tracks):
    """Run a met3 trunk at x over tracks and land it on each with a via2."""
    ys = [track.y for track in tracks]
    for track in tracks:
        primitives.via2(canvas, x, track.y)
        track.xs.append(x)
    extent = primitives.VIA2 // 2 + nm(tech.VIA2_5)
    canvas.rect("met3", x - TRUNK // 2, min(ys) - extent, x + TRUNK // 2, max(ys) + extent)


def shield(canvas, x, low, high):
    """Run a met3 supply line at x from y low to y high, as long as a trunk over tracks there."""
    extent = primitives.VIA2 // 2 + nm(tech.VIA2_5)
    canvas.rect("met3", x - TRUNK // 2, low - extent, x + TRUNK // 2, high + extent)


def draw_tracks(canvas, tracks):
    """Draw the met2 of every track that something lands on."""
    for track in tracks:
        if track.xs:
            canvas.rect("met2", min(track.xs) - TRACK_END, track.y - TRACK // 2, max(track.xs) + TRACK_END,
                        track.y + TRACK // 2)
