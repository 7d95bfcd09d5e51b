"""Tracks, trunks and the mirror"""

import dataclasses

from wharf.layout import primitives, tech
from wharf.layout.primitives import nm

TRACK = nm(0.3)
TRACK_PITCH = nm(0.5)
TRACK_END = nm(0.25)
TRUNK = primitives.MET3_AT_VIA2
TRUNK_PITCH = nm(0.7)
VIA_REACH = primitives.VIA // 2 + nm(tech.VIA_5A)


def mirror_net(net):
    """The net of the other half that a net maps to under the mirror."""
    for this, other in (("_a", "_b"), ("_b", "_a")):
        if net.endswith(this):
            return net[: -len(this)] + other
    return net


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


def reach(canvas, terminal, track, is_half):
    """Extend a terminal's met1 to a track and drop a via there."""
    box = terminal.box
    x = box.center().x
    canvas.rect("met1", box.left, min(box.bottom, track.y - VIA_REACH), box.right,
                max(box.top, track.y + VIA_REACH))
    primitives.via1(canvas, x, track.y)
    track.xs.append(x)
    if is_half and not track.split:
        track.xs.append(-x)


def trunk(canvas, x, tracks):
    """Run a met3 trunk at x over tracks and land it on each with a via2."""
    ys = [track.y for track in tracks]
    for track in tracks:
        primitives.via2(canvas, x, track.y)
        if not track.split or x < 0:
            track.xs.append(x)
    extent = primitives.VIA2 // 2 + nm(tech.VIA2_5)
    canvas.rect("met3", x - TRUNK // 2, min(ys) - extent, x + TRUNK // 2, max(ys) + extent)


def draw_tracks(main, half, tracks):
    """Draw the met2 of every track that something lands on: whole ones in main, split ones in half."""
    for track in tracks:
        if not track.xs:
            continue
        canvas = half if track.split else main
        canvas.rect("met2", min(track.xs) - TRACK_END, track.y - TRACK // 2, max(track.xs) + TRACK_END,
                    track.y + TRACK // 2)
